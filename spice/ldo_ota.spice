* ldo_ota: error amplifier
.subckt ldo_ota vin pbias run_h ref ss fb gate vss

* tail, fixed part
xmtail tail pbias vin vin sg13_hv_pmos w=10u l=2u ; 2.5 bias units, 10 uA, crossover near 2 MHz at light load

* tail, adaptive part
* The limiter caps the replica at five bias units. Without it a low gate feeds the tail until
* both inputs conduct, and the OTA latches with the pass device fully on.
xmlim nlim pbias vin vin sg13_hv_pmos w=20u l=2u ; five bias units, 20 uA at most
xmr2 tail gate nlim vin sg13_hv_pmos w=16u l=0.5u ; pass replica, adds about 9 uA at 2 mA for supply rejection

* input pair, reference side and soft-start device
xmref nref ref tail vin sg13_hv_pmos w=80u l=1u ng=8 ; 80 um2 for offset and flicker noise, weak inversion
xmss nref ss tail vin sg13_hv_pmos w=80u l=1u ng=8 ; copy of xmref, so ss takes over below VREF
xmfb nfb fb tail vin sg13_hv_pmos w=80u l=1u ng=8 ; matches xmref

* NMOS loads
xmload1 nref nref vss vss sg13_hv_nmos w=12u l=3u ; low VGS keeps the pair saturated with FB at 50 mV, gm still a third of the pair's
xmload2 nfb nfb vss vss sg13_hv_nmos w=12u l=3u ; matches xmload1

* 1:4 outputs
xmout1 nmir nref vss vss sg13_hv_nmos w=48u l=3u ; four times xmload1
xmout2 gate nfb vss vss sg13_hv_nmos w=48u l=3u ; four times xmload2

* PMOS mirror to the gate
xmmir1 nmir nmir vin vin sg13_hv_pmos w=80u l=2u ng=8 ; VSG near the pass device's at light load, which trims the systematic offset
xmmir2 gate nmir vin vin sg13_hv_pmos w=80u l=2u ng=8 ; matches xmmir1

* gate pull-up while run_h is low
xmoff gate run_h vin vin sg13_hv_pmos w=16u l=0.5u ng=2 ; holds the gate within a VT of VIN while VIN steps by 3.3 V in 100 ns

.ends ldo_ota
