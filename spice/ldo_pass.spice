* ldo_pass: pass device on a quiet source rail
.subckt ldo_pass vin gate vout vq nrep nsense byp nrep3 nx vss

* pass device
xmpass vout gate vq vq sg13_hv_pmos w=1250u l=0.5u ng=250 ; W/L 2500, VSG 0.93 V at 2 mA at ss, 3.0 V, -40 C; 5 um fingers, the replicas' own

* replicas
* Edge fingers of the pass array, with its finger width and L, its well and its source bus.
xmr nrep gate vq vq sg13_hv_pmos w=5u l=0.5u ; one finger, Wpass/250, 8 uA at 2 mA into the nulling mirror
xmr2 nsense gate vq vq sg13_hv_pmos w=10u l=0.5u ng=2 ; two fingers, Wpass/125, into the adaptive tail's fold
xmr3 byp gate nrep3 vq sg13_hv_pmos w=10u l=0.5u ng=2 ; two fingers, Wpass/125, outruns the bypass hold-off once the pass device carries 30 uA
xmsense nx gate vq vq sg13_hv_pmos w=5u l=0.5u ; one finger, Wpass/250, 20 uA at a 5 mA pass current

* VSG clamp, three diodes
* Each diode sits in its own well with body at source, since a shared well raises the
* lower thresholds and the stack then lets a saturated OTA pull VSG past 3.3 V.
xmclamp1 n1 n1 vq vq sg13_hv_pmos w=80u l=0.5u ng=8 ; VSG under 3.0 V with 200 uA at ss, 3.0 V, -40 C
xmclamp2 n2 n2 n1 n1 sg13_hv_pmos w=80u l=0.5u ng=8 ; same as xmclamp1
xmclamp3 gate gate n2 n2 sg13_hv_pmos w=80u l=0.5u ng=8 ; same as xmclamp1

* source follower
* Above the loop's crossover the pass device follows its source, so vq is held off VIN instead.
xmfollow vin vf vq vss sg13_hv_nmos w=500u l=0.6u ng=25 ; vq at 1.75 V at ss, 3.0 V, -40 C and 2 mA, Cgd small against the filter

* gate filter
* 5 us keeps a 100 ns edge off vq and still lets it follow a 20 us VIN ramp. In a 10 us dip to
* 2.5 V vf sags to about 2.6 V, and the loop follows the slow fall of vq.
xrfilter vin vf vss rppd w=0.5u l=960u b=0 ; about 500 kohm
xcfilter1 vf vss cap_cmim w=57u l=57u ; 5 pF
xcfilter2 vf vss cap_cmim w=57u l=57u ; 5 pF, with xcfilter1 27 to 32 dB from VIN to vq at 10 MHz

* brown-out clamp
* The diode sits at 0 V in regulation, so it draws nothing through the filter resistor.
xmdump vf vf vin vss sg13_hv_nmos w=2u l=0.6u ; empties the filter into VIN when VIN collapses, so Mc's VGD stays near a VT

.ends ldo_pass
