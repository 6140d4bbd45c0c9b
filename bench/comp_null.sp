loudless-rail nulling resistance against the pass device's transconductance
.include spice/ldo_bias.spice
.include spice/ldo_pass.spice

* supply and bias
vsupply vin 0 {vdd}
venh en_h 0 {vdd}
venl en_l 0 0
xbias vin en_h en_l pbias ok 0 ldo_bias

* 2 mA copy: pass device and compensation block into a held output
* The replicas for the tail and the limit drain into sources at their drain voltages in the loop.
* The compensation block shares the copy's own vq, so gm2 is read through the follower's
* source impedance as in the loop.
xpass_hi vin gate_hi vpass_hi vq_hi nrep_hi nsense_hi byp_hi nrep3_hi nx_hi 0 ldo_pass
vmeas_hi vpass_hi vout_hi 0
vhold_hi vout_hi 0 1.2
xcomp_hi vin vq_hi pbias 0 gate_hi vout_hi nrep_hi byp_hi nrep3_hi 0 ldo_comp
vsense_hi nsense_hi 0 0.7
vnx_hi nx_hi 0 0.1

* 100 uA copy
xpass_lo vin gate_lo vpass_lo vq_lo nrep_lo nsense_lo byp_lo nrep3_lo nx_lo 0 ldo_pass
vmeas_lo vpass_lo vout_lo 0
vhold_lo vout_lo 0 1.2
xcomp_lo vin vq_lo pbias 0 gate_lo vout_lo nrep_lo byp_lo nrep3_lo 0 ldo_comp
vsense_lo nsense_lo 0 0.7
vnx_lo nx_lo 0 0.1

* gate servos, each holding its pass current, closed only below about 0.1 Hz
* The AC drive reaches the gate through cdrive, so the sweeps see the servo open. Each servo
* is limited to the supply, because above it the servo can feed vq through the gate clamp and
* the operating point then settles with the gate near 38 V.
bservo_hi ctl_hi 0 v = max(0, min({vdd}, {vdd} - 2.05 + 1000 * (1000 * i(vmeas_hi) - 2)))
lservo_hi ctl_hi gate_hi 1e6
cdrive_hi drive_hi gate_hi 1
vdrive_hi drive_hi 0 dc 0 ac 0
bservo_lo ctl_lo 0 v = max(0, min({vdd}, {vdd} - 1.65 + 1000 * (1000 * i(vmeas_lo) - 0.1)))
lservo_lo ctl_lo gate_lo 1e6
cdrive_lo drive_lo gate_lo 1
vdrive_lo drive_lo 0 dc 0 ac 0

* test currents into the far side of Mz, with Cc's other plate held by cdrive
inull_hi 0 xcomp_hi.nz dc 0 ac 0
inull_lo 0 xcomp_lo.nz dc 0 ac 0

* starting guesses for the operating point
.nodeset v(vq_hi)={vdd-1.2} v(vq_lo)={vdd-1.05} v(gate_hi)={vdd-2.05} v(gate_lo)={vdd-1.65}
+ v(xpass_hi.vf)={vdd} v(xpass_lo.vf)={vdd} v(pbias)={vdd-1.0}
+ v(xbias.nbias)=0.7 v(xbias.det)={vdd-0.1} v(xbias.pdet)={vdd-0.85} v(xbias.okb)=0
+ v(xbias.kick)=0.02 v(xcomp_hi.nz)=1.2 v(xcomp_lo.nz)=1.2

.control
set wr_singlescale
set wr_vecnames
save i(vmeas_hi) i(vmeas_lo) v(gate_hi) v(gate_lo) v(xcomp_hi.zg) v(xcomp_lo.zg) v(byp_hi) v(byp_lo)
save v(xcomp_hi.nz) v(xcomp_lo.nz) v(vq_hi) v(vq_lo)

op
let ipass_hi = i(vmeas_hi)
let ipass_lo = i(vmeas_lo)
let vgate_hi = v(gate_hi)
let vgate_lo = v(gate_lo)
let vzg_hi = v(xcomp_hi.zg)
let vzg_lo = v(xcomp_lo.zg)
let vbyp_hi = v(byp_hi)
let vbyp_lo = v(byp_lo)
let vnz_hi = v(xcomp_hi.nz)
let vnz_lo = v(xcomp_lo.nz)
let vq_hi = v(vq_hi)
let vq_lo = v(vq_lo)
print ipass_hi ipass_lo vgate_hi vgate_lo vzg_hi vzg_lo vbyp_hi vbyp_lo vnz_hi vnz_lo vq_hi vq_lo > op_null.txt

* pass device transconductance
alter vdrive_hi ac = 1
alter vdrive_lo ac = 1
ac dec 10 10 1k
wrdata null_gm.txt i(vmeas_hi) v(gate_hi) i(vmeas_lo) v(gate_lo)

* Mz resistance, gates held
alter vdrive_hi ac = 0
alter vdrive_lo ac = 0
alter inull_hi ac = 1
alter inull_lo ac = 1
ac dec 10 10 1k
wrdata null_rz.txt v(xcomp_hi.nz) v(xcomp_lo.nz)
.endc
.end
