loudless-rail model comparison run: whole loop at one load
* supply, reference, enable; noiseless outside the IP
vsupply vin_src 0 {vdd}
rsupply vin_src vin 0.2 noisy=0
vrefsrc vref_src 0 0.6
rref vref_src vref 1k noisy=0
cref vref 0 5p
venable en_src 0 {vdd}
renable en_src en 1k noisy=0

* loop with the Tian probe between divider tap and OTA input
x1 vin vout vref en 0 fb_div fb ldo_loop
vtian fb fb_div dc 0 ac 0
itian 0 fb_div dc 0 ac 0

* load
voutmeas vout vload 0
iload vload 0 {load_current}
cload vload 0 200p

* starting guesses for the operating point
.nodeset v(vout)=1.2 v(fb)=0.6 v(fb_div)=0.6
+ v(x1.gate)={vdd-2.1} v(x1.vq)={vdd-1.25} v(x1.xpass.vf)={vdd} v(x1.ss)=1.5 v(x1.ok)={vdd} v(x1.en_h)={vdd}
+ v(x1.en_l)=0 v(x1.run_h)={vdd} v(x1.run_l)=0 v(x1.pbias)={vdd-1.0}
+ v(x1.xbias.nbias)=0.7 v(x1.xbias.det)={vdd-0.1} v(x1.xbias.pdet)={vdd-0.85} v(x1.xbias.okb)=0
+ v(x1.xbias.kick)=0.02 v(x1.xsoftstart.clamp)=0.65 v(x1.xota.tail)=1.85 v(x1.xota.nref)=0.8
+ v(x1.xota.nfb)=0.8 v(x1.xota.nmir)={vdd-2.15} v(x1.xota.nlim)={vdd-0.07}
+ v(x1.nsense)=0.7 v(x1.xota.nfold)={vdd-0.9} v(x1.xcomp.zg)=0.37
+ v(x1.nrep)=0.9 v(x1.xcomp.nz)=1.2 v(x1.xpass.n1)={vdd-1.5} v(x1.xpass.n2)={vdd-1.85}
+ v(x1.xbias.uvb)=0.02 v(x1.xbias.uvs)={vdd-1.0} v(x1.xbias.uvsup)={vdd} v(x1.xbias.uven)={vdd}
+ v(x1.xcomp.nhold)=0.7 v(x1.nrep3)={vdd-1.27} v(x1.xcomp.nbyp)=1.2
+ v(x1.nx)=0.1 v(x1.xlimit.nref)=0.8
+ v(x1.xcomp.ctl)=1.05 v(x1.byp)=0.1

.control
set wr_singlescale
set wr_vecnames

* lengthen ngspice's transient fallback so that a failed operating point lands after start-up
optran 1 1 1 100n 60u 0

* A save list would drop the noise outputs too, so every vector is kept

op
let vout = v(vout)
let vref = v(vref)
let ss = v(x1.ss)
let iin = -i(vsupply)
let iout = i(voutmeas)
let iload = @iload[dc]
print vout vref ss iin iout iload > op_load.txt

* loop gain, voltage and current injection
alter vtian ac = 1
ac dec 40 1 1g
wrdata tian_load_v.txt v(fb_div) v(fb) i(vtian)
alter vtian ac = 0
alter itian ac = 1
ac dec 40 1 1g
wrdata tian_load_i.txt v(fb_div) v(fb) i(vtian)
alter itian ac = 0

* output noise; the input source only needs an AC value
alter vsupply ac = 1
noise v(vout) vsupply dec 40 10k 1meg
setplot previous
wrdata loop_noise.txt onoise_spectrum
.endc
.end
