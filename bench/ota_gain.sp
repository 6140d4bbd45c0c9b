loudless-rail error amplifier gain into the pass gate, 2 mA
.include spice/ldo_bias.spice
.include spice/ldo_pass.spice

* supply, reference, soft-start level, enables
vsupply vin_src 0 {vdd}
rsupply vin_src vin 0.2
vrefsrc vref_src 0 0.6
rref vref_src vref 1k
cref vref 0 5p
vsssrc ss_src 0 1.5
rss ss_src ss 10k
vrunsrc run_src 0 {vdd}
rrun run_src run_h 1k
venh en_h 0 {vdd}
venl en_l 0 0

* bias block and amplifier
xbias vin en_h en_l pbias ok 0 ldo_bias
xota vin vq pbias run_h vref ss fb gate nsense 0 ldo_ota

* load on gate: pass device and Cc, both to an output held at AC by chold
xpass vin gate vpass vq nrep nsense vq vq nx 0 ldo_pass
* replicas of the nulling mirror and the limit into their drain voltages in the loop, and the
* bypass pull-up idle
vnrep nrep 0 0.9
vnx nx 0 0.1
voutmeas vpass vout 0
cc gate vout 15p
iload vout 0 2m
chold vout 0 1

* DC loop through half of vout and lservo, closed only below about 1 mHz
* The drive reaches fb through cdrive, so the sweep sees the amplifier open.
ehalf half 0 vout 0 0.5
lservo half fb 1e6
cdrive drive fb 1
vdrive drive 0 dc 0 ac 1

* starting guesses for the operating point
* The gate sits a pass VSG below vq, itself a follower VGS below VIN.
.nodeset v(vout)=1.2 v(fb)=0.6 v(half)=0.6 v(gate)={vdd-2.1} v(vq)={vdd-1.25} v(pbias)={vdd-1.0}
+ v(xbias.nbias)=0.7 v(xbias.det)={vdd-0.1} v(xbias.pdet)={vdd-0.85} v(xbias.okb)=0
+ v(xbias.kick)=0.02 v(xpass.vf)={vdd} v(xpass.n1)={vdd-1.5} v(xpass.n2)={vdd-1.85}
+ v(xota.tail)=1.85 v(xota.nref)=0.8 v(xota.nfb)=0.8 v(xota.nmir)={vdd-2.15} v(xota.nlim)={vdd-0.07}
+ v(nsense)=0.7 v(xota.nfold)={vdd-0.9}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vref) v(ss) i(vsupply) i(voutmeas) v(gate) v(vin) v(vq) v(fb)

op
let vout = v(vout)
let vref = v(vref)
let ss = v(ss)
let iin = -i(vsupply)
let iout = i(voutmeas)
let iload = @iload[dc]
let vgate = v(gate)
let vin = v(vin)
print vout vref ss iin iout iload > op_ota.txt
let vq = v(vq)
print vgate vq vin
ac dec 40 1 1g
wrdata ota_gain.txt v(gate) v(fb)
.endc
.end
