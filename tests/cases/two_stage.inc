* two-stage Miller loop of ideal parts, values near the regulator's at 2 mA
* The parasitic capacitors are larger than the regulator's, so that each one moves the loop gain.
.param gm1=0.6m r1=1.3meg c1=2p p_ota=94meg
.param gm2=16m g_q=20m c_q=10p r2=9.2k c2=200p cc=14.5p rz=1.1k c_null=1p cz=1p cgd=0.6p
.param beta=0.5 r_fb=5.7k c_fb=1p rn=20k

* OTA: transconductance with its own pole, into the pass gate
gota 0 na inp 0 {gm1}
ra na 0 1 noisy=0
ca na 0 {1/p_ota}
gbuf 0 gate na 0 1

* pass gate
r1 gate 0 {r1} noisy=0
c1 gate 0 {c1}
cgd gate out {cgd}

* Miller capacitor and nulling resistor
cc gate nz {cc}
rz nz out {rz} noisy=0
cnull nz out {c_null}
cz nz 0 {cz}

* pass device from its source vq into the output
gpass vq out vq gate {gm2}
r2 out 0 {r2}
c2 out 0 {c2}

* follower holding vq
rq vq 0 {1/g_q}
cq vq 0 {c_q}

* divider as its Thevenin source
ediv th 0 out 0 {beta}
rfb th tap {r_fb}
cfb tap 0 {c_fb}
