loudless-rail model block run: pass device with replica and nulling device
* supply and bias, no source resistance, so the servo cannot settle with VIN pulled down
vsupply vin 0 {vdd}
venh en_h 0 {vdd}
venl en_l 0 0
xbias vin en_h en_l pbias ok 0 ldo_bias

* pass device and compensation block into a held output
xpass vin gate vpass ldo_pass
vmeas vpass vout 0
vhold vout 0 dc 1.2 ac 0
xcomp vin pbias gate vout 0 ldo_comp

* gate servo, holding the loop's pass current, closed only below about 0.1 Hz
* The AC drive reaches the gate through cdrive, so the sweeps see the servo open.
bservo ctl 0 v = {vdd} - 0.9 + 1e6 * (i(vmeas) - {pass_current})
lservo ctl gate 1e6
cdrive drive gate 1
vdrive drive 0 dc 0 ac 0

* current sense for the noise run
hsense sense 0 vmeas 1

* test current into the far side of Mz
inull 0 xcomp.nz dc 0 ac 0

* starting guesses for the operating point
.nodeset v(gate)={vdd-0.9} v(pbias)={vdd-1.0} v(xbias.nbias)=0.7 v(xbias.det)={vdd-0.1}
+ v(xbias.pdet)={vdd-0.85} v(xbias.okb)=0 v(xbias.kick)=0.02 v(xcomp.nz)=1.2
+ v(xcomp.zg)=0.37 v(xcomp.nrep)=0.9 v(xcomp.ctl)=1.05 v(xcomp.byp)=0.1 v(xcomp.nbyp)=1.2

.control
set wr_singlescale
set wr_vecnames

* lengthen ngspice's transient fallback so that a failed operating point lands after start-up
optran 1 1 1 100n 60u 0

op
let ipass = i(vmeas)
let vgate = v(gate)
let vin = v(vin)
let vzg = v(xcomp.zg)
let vbyp = v(xcomp.byp)
let ibias = @n.xbias.xmbias.nsg13_hv_pmos[ids]
print ipass vgate vin vzg vbyp ibias > pass_op.txt

* gate drive, output held
alter vdrive ac = 1
ac dec 10 1k 100meg
wrdata pass_gate.txt i(vmeas) i(vhold) v(gate)
alter vdrive ac = 0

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
