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
* The g parameters hold formula guesses for the DC sweeps of VREF below, and each state then
* takes them from its own sweep point. The bypass switch opens between 0.85 and 1.05 V across
* the corners, and a guess on its wrong side sends ngspice to the fallback.
.param ggate={vdd-2.1} gvq={vdd-1.25} gtail={vset+1.37} gnmir={vdd-2.15} gnsense=0.7
+ gnfold={vdd-0.9} gzg=0 gnrep=0.9 gctl=0 gbyp={vdd-1.25} ghold=0.1 gnrep3={vdd-1.27}
.nodeset v(vout)={2*vset} v(fb)={vset} v(fb_div)={vset}
+ v(x1.gate)={ggate} v(x1.vq)={gvq} v(x1.xpass.vf)={vdd} v(x1.ss)=1.5 v(x1.ok)={vdd} v(x1.en_h)={vdd}
+ v(x1.en_l)=0 v(x1.run_h)={vdd} v(x1.run_l)=0 v(x1.pbias)={vdd-1.0}
+ v(x1.xbias.nbias)=0.7 v(x1.xbias.det)={vdd-0.1} v(x1.xbias.pdet)={vdd-0.85} v(x1.xbias.okb)=0
+ v(x1.xbias.kick)=0.02 v(x1.xsoftstart.clamp)=0.65 v(x1.xota.tail)={gtail} v(x1.xota.nref)=0.8
+ v(x1.xota.nfb)=0.8 v(x1.xota.nmir)={gnmir} v(x1.nsense)={gnsense} v(x1.xota.nfold)={gnfold} v(x1.xota.nlim)={vdd-0.07}
+ v(x1.xcomp.zg)={gzg} v(x1.nrep)={gnrep} v(x1.xcomp.nz)={2*vset}
+ v(x1.xcomp.ctl)={gctl} v(x1.byp)={gbyp} v(x1.xcomp.hold)={ghold}
+ v(x1.xpass.n1)={vdd-1.5} v(x1.xpass.n2)={vdd-1.85}
+ v(x1.xbias.uvb)=0.02 v(x1.xbias.uvs)={vdd-1.0} v(x1.xbias.uvsup)={vdd} v(x1.xbias.uven)={vdd} v(x1.xcomp.nhold)=0.7 v(x1.nrep3)={gnrep3}
+ v(x1.xcomp.nbyp)={2*vset}
+ v(x1.nx)=0.1 v(x1.xlimit.nref)=0.8

.control
set wr_singlescale
set wr_vecnames
let states = 0
set guessed = ( gate vq tail nmir nsense nfold zg nrep ctl byp hold nrep3 )

* Sweep VREF up through the states of each load, as the soft-start ramp takes them
foreach load 1 2
  if $load = 1
    set kind = res
    alterparam rvalue = 600
    alterparam ivalue = 0
  else
    set kind = cur
    alterparam rvalue = 1e12
    alterparam ivalue = 2m
  end
  alterparam vset = 0.05
  reset
  save v(x1.gate) v(x1.vq) v(x1.xota.tail) v(x1.xota.nmir) v(x1.nsense) v(x1.xota.nfold)
  save v(x1.xcomp.zg) v(x1.nrep) v(x1.xcomp.ctl) v(x1.byp) v(x1.xcomp.hold) v(x1.nrep3)
  optran 1 1 1 50n 60u 0

  * mark the sweep in the log, so that its fallbacks count for no state
  echo sweep $kind
  dc vrefsrc 0.05 0.575 0.025
  let sweep_gate = v(x1.gate)
  let sweep_vq = v(x1.vq)
  let sweep_tail = v(x1.xota.tail)
  let sweep_nmir = v(x1.xota.nmir)
  let sweep_nsense = v(x1.nsense)
  let sweep_nfold = v(x1.xota.nfold)
  let sweep_zg = v(x1.xcomp.zg)
  let sweep_nrep = v(x1.nrep)
  let sweep_ctl = v(x1.xcomp.ctl)
  let sweep_byp = v(x1.byp)
  let sweep_hold = v(x1.xcomp.hold)
  let sweep_nrep3 = v(x1.nrep3)
  if $load = 1
    set sweep_res = $curplot
  else
    set sweep_cur = $curplot
  end
end

* Run each state from its sweep point, VOUT from 0.1 to 1.15 V
foreach load 1 2
  if $load = 1
    set kind = res
    set sweep = $sweep_res
    alterparam rvalue = 600
    alterparam ivalue = 0
  else
    set kind = cur
    set sweep = $sweep_cur
    alterparam rvalue = 1e12
    alterparam ivalue = 2m
  end
  foreach millivolts 0100 0150 0200 0250 0300 0350 0400 0450 0500 0550 0600 0650 0700 0750 0800 0850 0900 0950 1000 1050 1100 1150
    setplot $sweep
    let point = ($millivolts - 100) / 50
    foreach node $guessed
      let guess = sweep_{$node}[point]
      alterparam g{$node} = $&guess
    end
    let vset = $millivolts / 2000
    alterparam vset = $&vset
    reset
    save v(vout) v(vref) v(x1.ss) i(vsupply) i(voutmeas) v(fb_div) v(fb) i(vtian)
    save v(x1.run_h) v(x1.ok) v(x1.pbias)

    * lengthen the transient fallback after each reset
    * Its first step is 50 ns, since 100 ns stalls the extracted core at some states.
    optran 1 1 1 50n 60u 0

    * mark the state in the log for the post's count of fallbacks
    echo state {$kind}_{$millivolts}
    op
    let vout = v(vout)
    let vref = v(vref)
    let ss = v(x1.ss)
    let iin = -i(vsupply)
    let iout = i(voutmeas)
    let iload = @iload[dc] + v(vout) / @rload[resistance]
    let run = v(x1.run_h)
    let ok = v(x1.ok)
    let bias = v(x1.pbias)
    print vout vref ss iin iout iload run ok bias > op_{$kind}_{$millivolts}.txt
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
