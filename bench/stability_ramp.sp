loudless-rail loop gain at soft-start states, Tian probe at the feedback node
.include spice/loudless_rail.spice

* supply, reference, enable
vsupply vin_src 0 {vdd}
rsupply vin_src vin 0.2
vrefsrc vref_src 0 {vset}
rref vref_src vref 1k
cref vref 0 5p
venable en_src 0 {vdd}
renable en_src en 1k

* loop with the probe between divider tap and OTA input
x1 vin vout vref en 0 fb_div fb ldo_loop
vtian fb fb_div dc 0 ac 0
itian 0 fb_div dc 0 ac 0

* load, a resistor or a current source
.param vset=0.6 rvalue=600 ivalue=0
voutmeas vout vload 0
iload vload 0 {ivalue}
rload vload 0 {rvalue}
cload vload 0 200p

* starting guesses for the operating point at each state
* Without them ngspice falls back to a transient for almost every state, which takes minutes.
.param von={2 * vset > 0.95 ? 1 : 0}
.nodeset v(vout)={2*vset} v(fb)={vset} v(fb_div)={vset}
+ v(x1.gate)={vdd-2.1} v(x1.vq)={vdd-1.25} v(x1.xpass.vf)={vdd} v(x1.ss)=1.5 v(x1.ok)={vdd} v(x1.en_h)={vdd}
+ v(x1.en_l)=0 v(x1.run_h)={vdd} v(x1.run_l)=0 v(x1.pbias)={vdd-1.0}
+ v(x1.xbias.nbias)=0.7 v(x1.xbias.det)={vdd-0.1} v(x1.xbias.pdet)={vdd-0.85} v(x1.xbias.okb)=0
+ v(x1.xbias.kick)=0.02 v(x1.xsoftstart.clamp)=0.65 v(x1.xota.tail)={vset+1.37} v(x1.xota.nref)=0.8
+ v(x1.xota.nfb)=0.8 v(x1.xota.nmir)={vdd-2.15} v(x1.nsense)=0.7 v(x1.xota.nfold)={vdd-0.9} v(x1.xota.nlim)={vdd-0.07}
+ v(x1.xcomp.zg)={von * (2*vset - 0.85)} v(x1.nrep)=0.9 v(x1.xcomp.nz)={2*vset}
+ v(x1.xcomp.ctl)={von * (2 * vset - 0.15)} v(x1.byp)={(1 - von) * (vdd - 1.25) + von * 0.1}
+ v(x1.xpass.n1)={vdd-1.5} v(x1.xpass.n2)={vdd-1.85}
+ v(x1.xbias.uvb)=0.02 v(x1.xbias.uvs)={vdd-1.0} v(x1.xbias.uvsup)={vdd} v(x1.xbias.uven)={vdd} v(x1.xcomp.nhold)=0.7 v(x1.nrep3)={vdd-1.27}
+ v(x1.xcomp.nbyp)={2*vset}
+ v(x1.nx)=0.1 v(x1.xlimit.nref)=0.8

.control
set wr_singlescale
set wr_vecnames

* Step VREF so that VOUT runs from 0.1 to 1.15 V, as the soft-start ramp takes it
let states = 0
foreach load 1 2
  foreach millivolts 0100 0150 0200 0250 0300 0350 0400 0450 0500 0550 0600 0650 0700 0750 0800 0850 0900 0950 1000 1050 1100 1150
    let vset = $millivolts / 2000
    if $load = 1
      set kind = res
      alterparam rvalue = 600
      alterparam ivalue = 0
    else
      set kind = cur
      alterparam rvalue = 1e12
      alterparam ivalue = 2m
    end
    alterparam vset = $&vset
    reset

    * lengthen the transient fallback after each reset
    * Its first step is 50 ns, since 100 ns stalls the extracted core at some states.
    optran 1 1 1 50n 60u 0
    op
    let vout = v(vout)
    let vref = v(vref)
    let ss = v(x1.ss)
    let ipass = @n.x1.xpass.xmpass.nsg13_hv_pmos[ids]
    let iout = i(voutmeas)
    let iload = @iload[dc] + v(vout) / @rload[resistance]
    let ibias = @n.x1.xbias.xmbias.nsg13_hv_pmos[ids]
    print vout vref ss ipass iout iload ibias > op_{$kind}_{$millivolts}.txt
    alter vtian ac = 1
    alter itian ac = 0
    ac dec 40 1 1g
    wrdata tian_{$kind}_{$millivolts}_v.txt v(fb_div) v(fb) i(vtian)
    alter vtian ac = 0
    alter itian ac = 1
    ac dec 40 1 1g
    wrdata tian_{$kind}_{$millivolts}_i.txt v(fb_div) v(fb) i(vtian)
    alter itian ac = 0
    let states = states + 1
  end
end
echo "states = $&states" > states.txt
.endc
.end
