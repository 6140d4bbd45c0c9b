loudless-rail model block run: pass device with its follower, replica and nulling device
* supply and bias, no source resistance, so the servo cannot settle with VIN pulled down
vsupply vin 0 {vdd}
venh en_h 0 {vdd}
venl en_l 0 0
vrunh run_h vin 0
vrunl run_l 0 0
vbiasmeas vin vin_bias 0
xbias vin_bias en_h en_l pbias ok 0 ldo_bias

* pass device on its own follower, and compensation block, into a held output
xpass vin gate vpass vq nrep nsense byp nrep3 nx 0 ldo_pass
vmeas vpass vout 0
vhold vout 0 dc 1.2 ac 0
xcomp vin vq pbias run_l gate vout nrep byp nrep3 0 ldo_comp
* limit's replica into its drain voltage in the loop
vnx nx 0 0.1
cwvq vq 0 {cw_vq}

* amplifier at balance, for its draw on vq
* Its mirror and replica take 5% of the follower's current at 2 mA and 30% at 50 uA, so vq and
* the follower's conductance would sit off the loop's without it. The gate servo sinks its output.
vrefsrc vref 0 0.6
xsoftstart vin pbias run_l ss 0 ldo_softstart
xota vin vq pbias run_h vref ss vref gate nsense 0 ldo_ota

* gate servo, holding the loop's pass current, closed only below about 0.1 Hz
* The AC drive reaches the gate through cdrive, so the sweeps see the servo open.
bservo ctl 0 v = {vdd} - 2.1 + 1e6 * (i(vmeas) - {pass_current})
lservo ctl gate 1e6
cdrive drive gate 1
vdrive drive 0 dc 0 ac 0

* current sense for the noise run
hsense sense 0 vmeas 1

* test currents into the far side of Mz and into vq
inull 0 xcomp.nz dc 0 ac 0
isource 0 vq dc 0 ac 0

* starting guesses for the operating point
.nodeset v(gate)={vdd-2.1} v(vq)={vdd-1.25} v(xpass.vf)={vdd} v(xpass.n1)={vdd-1.5}
+ v(xpass.n2)={vdd-1.85} v(pbias)={vdd-1.0} v(xbias.nbias)=0.7 v(xbias.det)={vdd-0.1}
+ v(xbias.pdet)={vdd-0.85} v(xbias.okb)=0 v(xbias.kick)=0.02 v(xbias.uvb)=0.02
+ v(xbias.uvs)={vdd-1.0} v(xbias.uvsup)={vdd} v(xbias.uven)={vdd} v(ss)=1.5
+ v(xsoftstart.clamp)=0.65 v(xota.tail)=1.85 v(xota.nref)=0.8 v(xota.nfb)=0.8
+ v(xota.nmir)={vdd-2.15} v(xota.nlim)={vdd-0.07} v(nsense)=0.7 v(xota.nfold)={vdd-0.9}
+ v(xcomp.nz)=1.2 v(xcomp.zg)=0.37 v(nrep)=0.9 v(xcomp.nhold)=0.7 v(nrep3)={vdd-1.27}
+ v(xcomp.ctl)=1.05 v(byp)=0.1 v(xcomp.nbyp)=1.2

.control
set wr_singlescale
set wr_vecnames

* lengthen ngspice's transient fallback so that a failed operating point lands after start-up
optran 1 1 1 100n 60u 0

op
let ipass = i(vmeas)
let vgate = v(gate)
let vin = v(vin)
let vq = v(vq)
let vzg = v(xcomp.zg)
let vbyp = v(byp)
let ibias = i(vbiasmeas)
print ipass vgate vin vq vzg vbyp ibias > pass_op.txt

* gate drive, output held
alter vdrive ac = 1
ac dec 10 1k 100meg
wrdata pass_gate.txt i(vmeas) i(vhold) v(gate) v(vq)
alter vdrive ac = 0

* source drive, gate and output held
alter isource ac = 1
ac dec 10 1k 100meg
wrdata pass_source.txt v(vq) i(vmeas) i(vhold)
alter isource ac = 0

* output drive, gate held
alter vhold ac = 1
ac dec 10 1k 100meg
wrdata pass_output.txt i(vmeas) i(vhold) v(vout)
alter vhold ac = 0

* nulling node, gate and output held
alter inull ac = 1
ac dec 10 1k 100meg
wrdata pass_null.txt v(xcomp.nz) i(vmeas) i(vhold)
alter inull ac = 0

* drain current noise, gate held
noise v(sense) vdrive dec 40 10k 1meg
setplot previous
wrdata pass_noise.txt onoise_spectrum
.endc
.end
