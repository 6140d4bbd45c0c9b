* ldo_feedforward: supply-edge feedforward to the pass gate
.subckt ldo_feedforward vin pbias gate vss

* When VIN rises fast the Miller capacitor holds the pass gate to VOUT, so the pass device sees the
* edge as extra VSG. xmdrive lifts the gate by about Cc dVIN/dt and xmcancel takes its rest
* current, so at DC the block leaves the OTA's balance alone.

* bias sink, one bias unit
xmsrc nff pbias vin vin sg13_hv_pmos w=16u l=8u ; 4 uA, keeps the sense diode fast enough for 100 ns edges
xmdiode nff nff vss vss sg13_hv_nmos w=16u l=4u ; mirror input
xmsink sense nff vss vss sg13_hv_nmos w=16u l=4u ; 4 uA rest current of the sense diode

* edge sense
xcsense sense vss cap_cmim w=44u l=44u ; about 3 pF, holds sense while VIN moves
xmsense sense sense vin vin sg13_hv_pmos w=32u l=1u ; carries Csense dVIN/dt on an edge

* gate drive, seven times the sense diode
xmdrive gate sense vin vin sg13_hv_pmos w=224u l=1u ng=8 ; 7 x 3 pF, near Cc plus the pass device's gate-drain capacitance
xmcancel gate nff vss vss sg13_hv_nmos w=112u l=4u ng=4 ; seven sinks, takes the drive's 28 uA rest current

* wire loads, estimates
cwsense sense vss 10f
cwnff nff vss 5f

.ends ldo_feedforward
