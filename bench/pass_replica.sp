loudless-rail pass replica ratios, 2 mA into a held output
.include spice/ldo_pass.spice

* supply, pass block and the held output
vsupply vin 0 {vdd}
xpass vin gate vpass vq nrep nsense byp nrep3 nx 0 ldo_pass
vmeas vpass vout 0
vhold vout 0 1.2

* replica drains at the output's voltage, and xmr3's source on vq
vrep nrep 0 1.2
vsense nsense 0 1.2
vbyp byp 0 1.2
vnx nx 0 1.2
vnrep3 vq nrep3 0

* ideal gate servo holding the pass current at 2 mA, about 1 uA of error per volt
bservo gate 0 v = max(0, min({vdd}, {vdd} - 2.05 + 1e6 * (i(vmeas) - 2e-3)))

* starting guesses for the operating point
.nodeset v(gate)={vdd-2.05} v(vq)={vdd-1.2}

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
