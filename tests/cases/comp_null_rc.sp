nulling resistance of known transconductances and resistors
* i(vmeas)/v(gate) = -16 mS and -2 mS, Rz = 1125 ohm and 7 kohm, each with 15 pF of Cc to ground
* Rz gm2 = 18.0 at hi and 14.0 at lo
.subckt null tie rz=1k
rz nz tie {rz}
cc nz tie 15p
.ends null

vdrive_hi gate_hi 0 dc 0 ac 1
gpass_hi vpass_hi 0 gate_hi 0 16m
vmeas_hi vpass_hi 0 0
xcomp_hi 0 null rz=1125
inull_hi 0 xcomp_hi.nz dc 0 ac 0

vdrive_lo gate_lo 0 dc 0 ac 1
gpass_lo vpass_lo 0 gate_lo 0 2m
vmeas_lo vpass_lo 0 0
xcomp_lo 0 null rz=7k
inull_lo 0 xcomp_lo.nz dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 10 10 1k
wrdata null_gm.txt i(vmeas_hi) v(gate_hi) i(vmeas_lo) v(gate_lo)
alter vdrive_hi ac = 0
alter vdrive_lo ac = 0
alter inull_hi ac = 1
alter inull_lo ac = 1
ac dec 10 10 1k
wrdata null_rz.txt v(xcomp_hi.nz) v(xcomp_lo.nz)
.endc
.end
