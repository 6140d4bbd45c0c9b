loudless-rail output noise at 2 mA and 50 uA
.include spice/loudless_rail.spice

* supply, reference, enable
* The reference path is noiseless, because the reference is outside the IP.
vsupply vin_src 0 dc {vdd} ac 1
rsupply vin_src vin 0.2 noisy=0
vrefsrc vref_src 0 0.6
rref vref_src vref 1k noisy=0
cref vref 0 5p
venable en_src 0 {vdd}
renable en_src en 1k noisy=0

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

* A save list would drop the noise outputs too, so every vector is kept

op
let vout = v(vout)
let vref = v(vref)
let ss = v(x1.xloop.ss)
let iin = -i(vsupply)
let iout = i(voutmeas)
let iload = @iload[dc]
print vout vref ss iin iout iload > op_noise.txt
noise v(vout) vsupply dec 40 10k 1meg 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all > noise_contrib.txt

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
print vout vref ss iin iout iload > op_noise_light.txt
noise v(vout) vsupply dec 40 10k 1meg 1
setplot noise3
wrdata noise_spectrum_light.txt onoise_spectrum
setplot noise4
print all > noise_contrib_light.txt
.endc
.end
