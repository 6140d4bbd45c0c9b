amplifier of one known pole
* v(gate)/v(fb) = gm R / (1 + j f / fp), gm = 1 mS, R = 1 Meg, C = 15.9155 pF
* A0 = 1000 (60 dB), fp = 1 / (2 pi R C) = 10.000 kHz, unity gain at fp sqrt(A0^2 - 1) = 9.99999 MHz
vdrive fb 0 dc 0 ac 1
gamp 0 gate fb 0 1m
rout gate 0 1meg
cout gate 0 15.9155p
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1 1g
wrdata ota_gain.txt v(gate) v(fb)
.endc
.end
