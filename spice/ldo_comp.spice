* ldo_comp: Miller capacitor with tracking nulling device
.subckt ldo_comp vin vq pbias run_l gate vout nrep byp nrep3 vss

* Miller capacitor, 15 pF
xcc1 gate nz cap_cmim w=70u l=70u ; 7.5 pF, under the 8 pF limit of one cell
xcc2 gate nz cap_cmim w=70u l=70u ; second half of Cc

* nulling device
* Triode with no DC current. Its VSG is M10's, so Rz gm2 stays near Wpass/(n Wz) in weak inversion.
xmz nz zg vout vout sg13_hv_pmos w=32u l=0.5u ng=8 ; 1.5 times narrower than Wpass/(18 n), since vq degenerates gm2 by 1.4 to 1.7

* NMOS mirror 1:1
* nrep carries the current of Mr, a Wpass/250 finger of the pass array.
xmn1 nrep nrep vss vss sg13_hv_nmos w=4u l=2u ; long enough for matching, weak inversion at light load
xmn2 zg nrep vss vss sg13_hv_nmos w=4u l=2u ; keeps saturation with 0.27 V at ss, 3.0 V, -40 C

* diode at the pass device's current density
xm10 zg zg vout vout sg13_hv_pmos w=5u l=0.5u ; the pass finger's W and L, so its VSG copies the pass device's

* bypass detector
* xm11 copies M10 and xmn3 asks for half the replica current, so ctl rises to VOUT once M10
* carries most of its current, and Mz then has its gate drive. At light load both pairs run in
* weak inversion, where mismatch spreads their ratio by about 17%. With 3/4 some samples kept
* ctl low, the bypass stayed closed in regulation, and the margin at 50 uA fell to 38 deg.
xm11 ctl zg vout vout sg13_hv_pmos w=5u l=0.5u ; copy of xm10
xmn3 ctl nrep vss vss sg13_hv_nmos w=2u l=2u ; half of xmn2, threshold at 50% of the replica current

* bypass switch drive
* byp swings from VSS to vq. Near the top of the ramp that leaves the switch only vq less VOUT,
* about 0.8 V, with its body at VSS, so it adds a few kohm to xrbyp there.
* The pull-up is xmr3, two fingers of the pass array (drain byp, source nrep3), so the switch
* closes as the pass device starts to conduct. Its current cap is a bias mirror on vq, so the
* switch stays open while VIN ramps up before the bias, and xminv holds it open at heavy load.
xmbcapd pcap pcap vq vq sg13_hv_pmos w=1u l=2u ; 1 uA reference on vq
xmbcapn pcap nhold vss vss sg13_hv_nmos w=4u l=4u ; four times xmbdiode, 1 uA
xmbcap nrep3 pcap vq vq sg13_hv_pmos w=4u l=2u ; four times xmbcapd, caps the pull-up and blocks it until the bias runs
xminv byp ctl vss vss sg13_hv_nmos w=2u l=1u ; sinks the capped pull-up with VOUT on its gate

* bypass hold
* Once the switch has closed, the hold keeps it closed until ctl rises, even where the pass
* current falls back under the 30 uA of the hold-off. Without it a light-load climb toggles the
* bypass at about 5 MHz and VOUT rises in a staircase. run_l clears it through xmbhold.
* The hold trips on byp against VOUT, like the switch itself. Tripped against VSS it closed the
* switch at once while nz still sat 0.5 V below VOUT, and VOUT fell by 19 mV at tt.
xmhsense hold byp vout vss sg13_hv_nmos w=1u l=4u ; long, trips only once the switch conducts
xmhload hold pcap vq vq sg13_hv_pmos w=1u l=2u ; copy of xmbcapd, 1 uA, and nothing while the hold is open
xmhpull byp hold nrep3 vq sg13_hv_pmos w=1u l=2u ; shares the 4 uA cap with xmr3; long, so the release is no snap that stalls the timestep

* byp hold-off
* A small bias-derived sink keeps the switch open until the pass device conducts. Otherwise the
* pass gate's first fall from vq pulls VOUT below ground through Cc and the bypass.
xmbsrc nhold pbias vin vin sg13_hv_pmos w=1u l=8u ; 1/16 of a bias unit, about 0.25 uA
xmbdiode nhold nhold vss vss sg13_hv_nmos w=1u l=4u ; mirror input
xmbsink byp nhold vss vss sg13_hv_nmos w=1u l=4u ; 0.25 uA, which xmr3 outruns at 30 uA, under the 36 uA that the slowest ramp puts into 200 pF

* stopped loop
* vq steps down by about 0.3 V when EN rises and the bias starts to draw on it, and the gate
* follows. Cc is held at ground and the switch open meanwhile, so that step misses VOUT.
xmnzhold nz run_l vss vss sg13_hv_nmos w=1u l=0.6u ; holds Cc at ground while the loop is stopped
xmbhold byp run_l vss vss sg13_hv_nmos w=1u l=0.6u ; keeps the switch open

* bypass
* Ties Cc to VOUT while Mz has no gate drive, during the soft-start ramp and after an overload.
xmsw nz byp nbyp vss sg13_hv_nmos w=10u l=0.6u ; about 0.3 kohm early in the ramp, a few kohm near its top
xrbyp nbyp vout vss rppd w=2u l=14u b=0 ; about 1.9 kohm, near 0.8/(2 pi fc Cc) on the ramp

.ends ldo_comp
