replica currents of known sizes through the sources of the pass replica bench
* ipass 2 mA; xmr 8 uA, xmr2 15.6 uA, xmr3 16.4 uA, xmsense 7.9 uA
* replica_ratio = 1.0, 0.975, 1.025 and 0.9875

vgate gate 0 1.25
vvq vq 0 2.0

ipass_src 0 vpass dc 2m
vmeas vpass vout 0
vhold vout 0 1.2

irep_src 0 nrep dc 8u
vrep nrep 0 1.2
isense_src 0 nsense dc 15.6u
vsense nsense 0 1.2
ibyp_src 0 byp dc 16.4u
vbyp byp 0 1.2
inrep3_src nrep3 0 dc 16.4u
vnrep3 vq nrep3 0
inx_src 0 nx dc 7.9u
vnx nx 0 1.2

.control
op
let ipass = i(vmeas)
let irep = i(vrep)
let isense = i(vsense)
let ibyp = i(vbyp)
let inrep3 = i(vnrep3)
let inx = i(vnx)
let vgate = v(gate)
let vq = v(vq)
print ipass irep isense ibyp inrep3 inx vgate vq > op_replica.txt
.endc
.end
