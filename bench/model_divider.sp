loudless-rail model block run: feedback divider
* output held at 1.2 V, tap loaded by its wire as in ldo_loop
vout vout 0 dc 1.2 ac 0
xdivider vout fb 0 ldo_divider
cwfbdiv fb 0 {cw_fbdiv}

* test current into the tap
itest 0 fb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

op
let vfb = v(fb)
let idiv = -i(vout)
print vfb idiv > divider_op.txt

* tap impedance
alter itest ac = 1
ac dec 10 1k 100meg
wrdata divider_tap.txt v(fb)
alter itest ac = 0

* tap noise with the output held
noise v(fb) vout dec 40 10k 1meg
setplot previous
wrdata divider_noise.txt onoise_spectrum
.endc
.end
