* loudless_rail operating-point guesses
* Taken from the start-up bench's final state, relative to VIN where the node follows it.
.nodeset v(vout)=1.2 v(x1.xloop.fb)=0.6
+ v(x1.xloop.gate)={vdd-2.1} v(x1.xloop.vq)={vdd-1.25} v(x1.xloop.xpass.vf)={vdd} v(x1.xloop.ss)=1.5 v(x1.xloop.ok)={vdd} v(x1.xloop.en_h)={vdd}
+ v(x1.xloop.en_l)=0 v(x1.xloop.run_h)={vdd} v(x1.xloop.run_l)=0 v(x1.xloop.pbias)={vdd-1.0}
+ v(x1.xloop.xbias.nbias)=0.7 v(x1.xloop.xbias.det)={vdd-0.1} v(x1.xloop.xbias.pdet)={vdd-0.85} v(x1.xloop.xbias.okb)=0
+ v(x1.xloop.xbias.kick)=0.02 v(x1.xloop.xsoftstart.clamp)=0.65 v(x1.xloop.xota.tail)=1.85 v(x1.xloop.xota.nref)=0.8
+ v(x1.xloop.xota.nfb)=0.8 v(x1.xloop.xota.nmir)={vdd-2.15} v(x1.xloop.nsense)=0.7 v(x1.xloop.xota.nfold)={vdd-0.9} v(x1.xloop.xota.nlim)={vdd-0.07} v(x1.xloop.xcomp.zg)=0.37
+ v(x1.xloop.nrep)=0.9 v(x1.xloop.xcomp.nz)=1.2 v(x1.xloop.xpass.n1)={vdd-1.5} v(x1.xloop.xpass.n2)={vdd-1.85}
+ v(x1.xloop.xbias.uvb)=0.02 v(x1.xloop.xbias.uvs)={vdd-1.0} v(x1.xloop.xbias.uvsup)={vdd} v(x1.xloop.xbias.uven)={vdd} v(x1.xloop.xcomp.nhold)=0.7 v(x1.xloop.nrep3)={vdd-1.27}
+ v(x1.xloop.xcomp.nbyp)=1.2
+ v(x1.xloop.xcomp.ctl)=1.05 v(x1.xloop.byp)=0.1
+ v(x1.xloop.nx)=0.1 v(x1.xloop.xlimit.nref)=0.8
