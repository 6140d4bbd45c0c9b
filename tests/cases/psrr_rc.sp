supply ripple through two known RC networks
* full: vout/vin = R2 / (R1 + R2) / (1 + j f / fp), R1 = 9k, R2 = 1k, C1 = 1n on vout
* fp = 1 / (2 pi (R1 || R2) C1) = 176.84 kHz; at 100 kHz the rejection is 20 dB + 1.1906 dB,
* and it only rises above, so the lowest in 100 kHz to 10 MHz is that value at 100 kHz
* light: R1 open, C1 gone, C2 = 1.5915p from vin to vout with R2 = 1k to ground
* fh = 100 MHz; the rejection falls with frequency to 20.0432 dB at 10 MHz
vsupply vin 0 dc 3.3 ac 1
r1 vin vout 9k
r2 vout 0 1k
c1 vout 0 1n
c2 vin vout 1e-21
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1k 100meg
wrdata psrr_full.txt v(vout) v(vin)
alter r1 1e18
alter c1 1e-21
alter c2 1.5915494p
ac dec 40 1k 100meg
wrdata psrr_light.txt v(vout) v(vin)
.endc
.end
