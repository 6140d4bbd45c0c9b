* ldo_ota: error amplifier
.subckt ldo_ota vin vq pbias run_h ref ss fb gate nsense vss

* tail, fixed part
xmtail tail pbias vin vin sg13_hv_pmos w=10u l=2u ; 2.5 bias units, 10 uA, crossover near 2 MHz at light load

* tail, adaptive part
* The replica Mr2 sits on vq in the pass array, where the tail leaves it no headroom, so its
* current (nsense) is folded through an NMOS mirror and returned from VIN. The limiter caps the
* return at five bias units. Without it a low gate feeds the tail until both inputs conduct,
* and the OTA latches with the pass device fully on.
xmsensed nsense nsense vss vss sg13_hv_nmos w=4u l=2u ; fold input
xmsensem nfold nsense vss vss sg13_hv_nmos w=4.8u l=2u ; 1.2:1 on the Wpass/125 replica, 12 to 14 uA at 2 mA as from Wpass/104, unlimited
xmfoldd nfold nfold vin vin sg13_hv_pmos w=4u l=2u ; return to VIN
xmfoldm tail nfold nlim vin sg13_hv_pmos w=4u l=2u ; returns 12 to 14 uA of 20 uA, since xmlim's drop sits at its source
xmlim nlim pbias vin vin sg13_hv_pmos w=20u l=2u ; five bias units, 20 uA at most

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
* The mirror sits on vq with the pass device, so nmir and the gate stay a VSG below the same rail.
xmmir1 nmir nmir vq vq sg13_hv_pmos w=80u l=2u ng=8 ; VSG near the pass device's at light load, which trims the systematic offset
xmmir2 gate nmir vq vq sg13_hv_pmos w=80u l=2u ng=8 ; matches xmmir1

* gate pull-up while run_h is low
xmoff gate run_h vq vq sg13_hv_pmos w=16u l=0.5u ng=2 ; lifts the gate to vq within 100 ns against Cc and the pass device

.ends ldo_ota
