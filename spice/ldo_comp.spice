* ldo_comp: Miller capacitor with tracking nulling device
.subckt ldo_comp vin pbias gate vout vss

* Miller capacitor, 15 pF
xcc1 gate nz cap_cmim w=70u l=70u ; 7.5 pF, under the 8 pF limit of one cell
xcc2 gate nz cap_cmim w=70u l=70u ; second half of Cc

* nulling device
* Triode with no DC current. Its VSG is M10's, so Rz gm2 stays near Wpass/(n Wz) in weak inversion.
xmz nz zg vout vout sg13_hv_pmos w=48u l=0.5u ng=8 ; Wpass/(18 n), n near 1.45, puts Rz gm2 near 1 + C2 (C1 + Cc)/Cc^2

* replica of the pass device
xmr nrep gate vin vin sg13_hv_pmos w=5u l=0.5u ; Wpass/250, 8 uA at 2 mA

* NMOS mirror 1:1
xmn1 nrep nrep vss vss sg13_hv_nmos w=4u l=2u ; long enough for matching, weak inversion at light load
xmn2 zg nrep vss vss sg13_hv_nmos w=4u l=2u ; keeps saturation with 0.27 V at ss, 3.0 V, -40 C

* diode at the pass device's current density
xm10 zg zg vout vout sg13_hv_pmos w=5u l=0.5u ; same W/N and L as xmr, so its VSG copies the pass device's

* bypass detector
* xm11 copies M10 and xmn3 asks for 3/4 of the replica current, so ctl rises to VOUT only
* once M10 carries most of its current, and Mz then has its full gate drive.
xm11 ctl zg vout vout sg13_hv_pmos w=5u l=0.5u ; copy of xm10
xmn3 ctl nrep vss vss sg13_hv_nmos w=3u l=2u ; 3/4 of xmn2, threshold at 75% of the replica current

* bypass switch drive
* byp swings from VSS to VIN, as the enable gates do, so the switch is fully on at any VOUT.
* The pull-up runs through a bias mirror, so the switch stays open while VIN ramps up before
* the bias, and xminv holds it open at heavy load.
xmbcap nrep3 pbias vin vin sg13_hv_pmos w=4u l=2u ; one bias unit, caps the pull-up and blocks it until the bias runs
xmr3 byp gate nrep3 vin sg13_hv_pmos w=10u l=0.5u ; Wpass/125, outruns xmbsink once the pass device carries 60 uA
xminv byp ctl vss vss sg13_hv_nmos w=2u l=1u ; sinks xmr3 with VOUT on its gate

* byp hold-off
* A small bias-derived sink keeps the switch open until the pass device conducts. Otherwise the
* pass gate's first fall from VIN pulls VOUT below ground through Cc and the bypass.
xmbsrc nhold pbias vin vin sg13_hv_pmos w=1u l=8u ; 1/16 of a bias unit, about 0.25 uA
xmbdiode nhold nhold vss vss sg13_hv_nmos w=1u l=4u ; mirror input
xmbsink byp nhold vss vss sg13_hv_nmos w=2u l=4u ; 0.5 uA, empties byp before run_h releases the pass gate

* bypass
* Ties Cc to VOUT while Mz has no gate drive, during the soft-start ramp and after an overload.
xmsw nz byp nbyp vss sg13_hv_nmos w=10u l=0.6u ; about 0.3 kohm at 2 V of gate drive
xrbyp nbyp vout vss rppd w=2u l=14u b=0 ; about 1.9 kohm, near 0.8/(2 pi fc Cc) on the ramp

.ends ldo_comp
