loudless-rail start-up from EN
.include spice/loudless_rail.spice

* supply, reference, enable
vsupply vin_src 0 {vdd}
rsupply vin_src vin 0.2
vrefsrc vref_src 0 0.6
rref vref_src vref 1k
cref vref 0 5p
venable en_src 0 pulse(0 {vdd} 2u 100n 100n 1 2)
renable en_src en 1k

* regulator and load, 2 mA at 1.2 V
x1 vin vout vref en 0 loudless_rail
rload vout 0 600
cload vout 0 200p

.control
set wr_singlescale
set wr_vecnames

* save VOUT, EN, and the nets of every MOS device for the largest VGS
* Extraction may swap a device's source and drain, so drains are kept too. A net that is
* missing here makes the post fail, so a new device needs its nets added.
save v(en) v(vin) v(vout) v(vref) v(x1.fb)
save v(x1.xloop.byp) v(x1.xloop.en_h) v(x1.xloop.en_l) v(x1.xloop.gate) v(x1.xloop.nrep)
save v(x1.xloop.nrep3) v(x1.xloop.nsense) v(x1.xloop.nx) v(x1.xloop.ok) v(x1.xloop.pbias)
save v(x1.xloop.run_h) v(x1.xloop.run_l) v(x1.xloop.ss) v(x1.xloop.vq)
save v(x1.xloop.xbias.degen) v(x1.xloop.xbias.det) v(x1.xloop.xbias.detsrc) v(x1.xloop.xbias.kick)
save v(x1.xloop.xbias.kicksrc) v(x1.xloop.xbias.nbias) v(x1.xloop.xbias.okb) v(x1.xloop.xbias.pdet)
save v(x1.xloop.xbias.uvb) v(x1.xloop.xbias.uven) v(x1.xloop.xbias.uvs) v(x1.xloop.xbias.uvsup)
save v(x1.xloop.xcomp.ctl) v(x1.xloop.xcomp.hold) v(x1.xloop.xcomp.nbyp) v(x1.xloop.xcomp.nhold)
save v(x1.xloop.xcomp.nz) v(x1.xloop.xcomp.pcap) v(x1.xloop.xcomp.zg)
save v(x1.xloop.xenable.en_in) v(x1.xloop.xenable.nand)
save v(x1.xloop.xlimit.np) v(x1.xloop.xlimit.nref)
save v(x1.xloop.xota.nfb) v(x1.xloop.xota.nfold) v(x1.xloop.xota.nlim) v(x1.xloop.xota.nmir)
save v(x1.xloop.xota.nref) v(x1.xloop.xota.tail)
save v(x1.xloop.xpass.n1) v(x1.xloop.xpass.n2) v(x1.xloop.xpass.vf)
save v(x1.xloop.xsoftstart.clamp)
tran 10n 42u 0 50n
wrdata startup.txt v(vout) v(en)
write startup_nodes.raw
.endc
.end
