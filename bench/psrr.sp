loudless-rail supply rejection at 2 mA and 50 uA
.include spice/loudless_rail.spice

* supply with the ripple source, reference, enable
vsupply vin_src 0 dc {vdd} ac 1
rsupply vin_src vin 0.2
vrefsrc vref_src 0 0.6
rref vref_src vref 1k
cref vref 0 5p
venable en_src 0 {vdd}
renable en_src en 1k

* regulator and load
x1 vin vout vref en 0 loudless_rail
voutmeas vout vload 0
iload vload 0 2m
cload vload 0 200p

* starting guesses for the operating point
.include bench/rail_nodeset.inc

.control
set wr_singlescale
set wr_vecnames

* lengthen ngspice's transient fallback so that a failed operating point lands after start-up
optran 1 1 1 100n 60u 0
save v(vout) v(vref) v(x1.xloop.ss) v(vin) v(x1.xloop.vq) i(vsupply) i(voutmeas)

* full load
op
let vout = v(vout)
let vref = v(vref)
let ss = v(x1.xloop.ss)
let iin = -i(vsupply)
let iout = i(voutmeas)
let iload = @iload[dc]
let vq = v(x1.xloop.vq)
print vout vref ss iin iout iload vq > op_psrr_full.txt
ac dec 40 1k 100meg
wrdata psrr_full.txt v(vout) v(vin) v(x1.xloop.vq)

* light load
alter iload dc = 50u
setplot const
op
let vout = v(vout)
let vref = v(vref)
let ss = v(x1.xloop.ss)
let iin = -i(vsupply)
let iout = i(voutmeas)
let iload = @iload[dc]
let vq = v(x1.xloop.vq)
print vout vref ss iin iout iload vq > op_psrr_light.txt
ac dec 40 1k 100meg
wrdata psrr_light.txt v(vout) v(vin) v(x1.xloop.vq)
.endc
.end
