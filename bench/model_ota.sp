loudless-rail model block run: error amplifier into its real load
* supply, reference, enables; the reference path is noiseless
vsupply vin 0 {vdd}
vrefsrc vref_src 0 0.6
rref vref_src vref 1k noisy=0
cref vref 0 5p
venh en_h 0 {vdd}
venl en_l 0 0
vrun run_h vin 0
vrunl run_l 0 0

* bias, soft-start at its clamp, amplifier
vbiasmeas vin vin_bias 0
xbias vin_bias en_h en_l pbias ok 0 ldo_bias
xsoftstart vin pbias run_l ss 0 ldo_softstart
xota vin vq pbias run_h vref ss fb gate nsense 0 ldo_ota

* real load on gate and vq: pass device on its follower and compensation block into a held output
xpass vin gate vpass vq nrep nsense byp nrep3 nx 0 ldo_pass
vmeas vpass vout 0
vhold vout 0 1.2
xcomp vin vq pbias run_l gate vout nrep byp nrep3 0 ldo_comp
* limit's replica into its drain voltage in the loop
vnx nx 0 0.1

* wire loads of ldo_loop
cwgate gate 0 {cw_gate}
cwvq vq 0 {cw_vq}
cwfb fb 0 {cw_fb}
cwpbias pbias 0 {cw_pbias}
cwss ss 0 {cw_ss}
cwvref vref 0 {cw_vref}

* input servo, closed only below about 1 mHz
* It sets fb so that the gate sits at the pass device's voltage plus vtarget, which the DC sweep
* moves across the mirror's balance. The drive reaches fb through cdrive.
vtarget target 0 dc 0
bservo ctl 0 v = 0.6 - 100 * (v(gate) - {gate_voltage} - v(target))
lservo ctl fb 1e6
cdrive drive fb 1
vdrive drive 0 dc 0 ac 0

* test current into the gate
itest 0 gate dc 0 ac 0

* starting guesses for the operating point
.nodeset v(fb)=0.6 v(gate)={gate_voltage} v(vq)={vdd-1.25} v(xpass.vf)={vdd} v(ss)=1.5
+ v(pbias)={vdd-1.0} v(xbias.nbias)=0.7 v(xbias.det)={vdd-0.1} v(xbias.pdet)={vdd-0.85}
+ v(xbias.okb)=0 v(xbias.kick)=0.02 v(xsoftstart.clamp)=0.65 v(xota.tail)=1.85 v(xota.nref)=0.8
+ v(xota.nfb)=0.8 v(xota.nmir)={vdd-2.15} v(xota.nlim)={vdd-0.07} v(nsense)=0.7
+ v(xota.nfold)={vdd-0.9} v(xcomp.zg)=0.37 v(nrep)=0.9 v(xcomp.nz)=1.2 v(xpass.n1)={vdd-1.5}
+ v(xpass.n2)={vdd-1.85} v(xbias.uvb)=0.02 v(xbias.uvs)={vdd-1.0} v(xbias.uvsup)={vdd}
+ v(xbias.uven)={vdd} v(xcomp.nhold)=0.7 v(nrep3)={vdd-1.27} v(xcomp.nbyp)=1.2
+ v(xcomp.ctl)=1.05 v(byp)=0.1

.control
set wr_singlescale
set wr_vecnames

* lengthen ngspice's transient fallback so that a failed operating point lands after start-up
optran 1 1 1 100n 60u 0

op
let vfb = v(fb)
let vref = v(vref)
let vgate = v(gate)
let vmirror = v(xota.nmir)
let ipass = i(vmeas)
let vq = v(vq)
let vss = v(ss)
let ibias = i(vbiasmeas)
print vfb vref vgate vmirror vq ipass vss ibias > ota_op.txt

* input drive, gate loaded
alter vdrive ac = 1
ac dec 20 1k 1g
wrdata ota_drive.txt v(gate) v(fb) i(vdrive)
alter vdrive ac = 0

* gate impedance, input held
alter itest ac = 1
ac dec 20 1k 1g
wrdata ota_output.txt v(gate) v(fb)
alter itest ac = 0

* noise referred to the input
noise v(gate) vdrive dec 40 10k 1meg
setplot previous
wrdata ota_noise.txt inoise_spectrum

* gate swept across the mirror's balance, each point starting from the last
* At 50 uA the balance lies 0.65 V below the load's gate, where the pass device carries 5 mA.
dc vtarget -1.2 0.6 2m
wrdata ota_transfer.txt v(gate) v(fb) v(xota.nmir) v(vref)
.endc
.end
