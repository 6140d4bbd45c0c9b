* ldo_bias: beta-multiplier bias
.subckt ldo_bias vin en_h en_l pbias ok vss

* beta multiplier
xmbias pbias pbias vin vin sg13_hv_pmos w=4u l=2u ; the unit source every block mirrors, 4 uA at typical
xmmirror nbias pbias vin vin sg13_hv_pmos w=4u l=2u ; 1:1 copy into the reference side
xmref nbias nbias vss vss sg13_hv_nmos w=12u l=2u ; moderate inversion at 4 uA, one finger of the wide side
xmwide pbias nbias degen vss sg13_hv_nmos w=96u l=2u ng=8 ; eight fingers like xmref, K = 8
xrcore degen vss vss rppd w=1u l=92.5u ; about 24 kohm, trimmed in simulation for 4.0 uA at typical

* ok detector
* xmsense copies the reference side at IB/4, and xmndet at about IB/2 with twice the resistor.
* det goes high once the plain copy outruns the degenerated one, which happens near half the
* final current in weak and in strong inversion alike.
xmsense pdet nbias vss vss sg13_hv_nmos w=6u l=4u ; quarter of the xmref W/L, long for matching
xmpdiode pdet pdet vin vin sg13_hv_pmos w=8u l=4u ; carries about 1 uA, large for matching
xmpdet det pdet vin vin sg13_hv_pmos w=8u l=4u ; 1:1 with xmpdiode
xmndet det nbias detsrc vss sg13_hv_nmos w=11u l=4u ; just under half the xmref W/L, trimmed in simulation for a threshold near IB/2
xrdet1 detsrc detmid vss rppd w=1u l=92.5u ; same unit as xrcore
xrdet2 detmid vss vss rppd w=1u l=92.5u ; second unit, 2R in all

* undervoltage detector
* uvs reaches the threshold of xmuvcmp once VIN passes a PMOS VSG, an NMOS VGS and, while ok is
* low, the drop across xruvhys. The sum stays within 0.2 V over the corners and rises a little
* with temperature, as does the VIN that the loop needs at 2 mA.
xmuven uven en_l vin vin sg13_hv_pmos w=1u l=0.5u ; no detector current while disabled
xruvhys uven uvsup vss rppd w=0.5u l=480u ; about 250 kohm, hysteresis of IB/4 times R
xmuvhys uvsup okb uven vin sg13_hv_pmos w=1u l=0.5u ; shorts xruvhys while ok is high, full VIN drive
xmuvdiode uvs uvs uvsup uvsup sg13_hv_pmos w=2u l=4u ; moderate inversion at IB/4, own well for no body effect
xmuvsink uvs nbias vss vss sg13_hv_nmos w=3u l=2u ; IB/4, a quarter of xmref
xmuvoff uvs en_l vss vss sg13_hv_nmos w=0.5u l=0.6u ; keeps the gate of xmuvcmp low while disabled
xmuvclr uvb en_l vss vss sg13_hv_nmos w=0.5u l=0.6u ; holds uvb at ground when EN falls, against the pull of xmuvcmp's gate
xmuvcmp uvb uvs vss vss sg13_hv_nmos w=1u l=8u ; long, so its VGS rises with temperature
xmuvload uvb pbias vin vin sg13_hv_pmos w=1u l=2u ; IB/4 pull-up, uvb high means undervoltage
xmuvdet det uvb vss vss sg13_hv_nmos w=0.5u l=0.6u ; holds det, and so ok, low in undervoltage

* ok delay
* Slows the rise of det so that run_h waits until a fast VIN step has settled. Otherwise the
* pass gate is released while VIN still slews, and VOUT kicks up ahead of the soft-start.
xcdet det vss cap_cmim w=20u l=20u ; about 0.6 pF, 1.5 us for the detector's 1 uA to lift det

* ok and its complement
xmokbp okb det vin vin sg13_hv_pmos w=1u l=0.5u ; small load on the slow det node
xmokbn okb det vss vss sg13_hv_nmos w=0.5u l=0.6u ; small load on the slow det node
xmokp ok okb vin vin sg13_hv_pmos w=2u l=0.5u ; drives the NAND of the enable logic
xmokn ok okb vss vss sg13_hv_nmos w=1u l=0.6u ; half the PMOS width

* start-up
* xmpull keeps kick high whenever nbias carries no current, so the core has no rest state
* while enabled. It costs its own 0.3 to 0.9 uA for as long as EN is high.
xmpull kick en_l vin vin sg13_hv_pmos w=0.5u l=80u ; weakest practical always-on source
xmsettle kick nbias vss vss sg13_hv_nmos w=6u l=2u ; half of xmref, outruns xmpull well before the core reaches IB
xmkick pbias kick kicksrc vss sg13_hv_nmos w=0.5u l=40u ; long, about one IB, so pbias stays above 1.5 V
xmkicken kicksrc en_h vss vss sg13_hv_nmos w=0.5u l=0.6u ; no kick while disabled

* shutdown clamps
xmoffp pbias en_h vin vin sg13_hv_pmos w=1u l=0.5u ; every pbias mirror off
xmoffpd pdet en_h vin vin sg13_hv_pmos w=1u l=0.5u ; detector mirror off
xmoffn nbias en_l vss vss sg13_hv_nmos w=1u l=0.6u ; reference side off
xmoffd det en_l vss vss sg13_hv_nmos w=0.5u l=0.6u ; ok starts low at every enable
xmoffk kick en_h vin vin sg13_hv_pmos w=1u l=0.5u ; kick is ready at full strength when EN rises

* wire loads, estimates
cwnbias nbias vss 15f
cwdegen degen vss 10f
cwpdet pdet vss 5f
cwdet det vss 5f
cwdetsrc detsrc vss 5f
cwokb okb vss 5f
cwkick kick vss 5f
cwok ok vss 10f
cwuven uven vss 5f
cwuvsup uvsup vss 5f
cwuvs uvs vss 10f
cwuvb uvb vss 5f

.ends ldo_bias
