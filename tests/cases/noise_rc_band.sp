RC noise over the band alone, coarse points
.include noise_rc.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ss = 1.5
let iin = 2.16e-3
let iout = 2e-3
let iload = 2e-3
print vout vref ss iin iout iload > op_noise.txt
noise v(out) vin dec 5 10k 1meg 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
print all > noise_contrib.txt

* light load: r1 four times larger, pole at 25 kHz
alter r1 40k
setplot const
op
let ss = 1.5
let iin = 1.6e-4
let iout = 5e-5
let iload = 5e-5
print vout vref ss iin iout iload > op_noise_light.txt
noise v(out) vin dec 5 10k 1meg 1
setplot noise3
wrdata noise_spectrum_light.txt onoise_spectrum
setplot noise4
print all > noise_contrib_light.txt
.endc
.end
