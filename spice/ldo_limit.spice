* ldo_limit: output current limit
.subckt ldo_limit vin vq pbias gate ss nx vss

* threshold
* nx is the drain of the sense replica, a Wpass/250 finger of the pass array.
* The threshold sink sits below the replica, so nx rests near VSS. A PMOS load from VIN would
* instead lift nx above vq and forward-bias the diode's drain into its well on vq.
xmrefp nref pbias vin vin sg13_hv_pmos w=4u l=2u ; one bias unit, 4 uA
xmrefd nref nref vss vss sg13_hv_nmos w=2u l=2u ; mirror input
xmrefs nx nref vss vss sg13_hv_nmos w=9.7u l=2u ; 4.85 times xmrefd, so the short draws 3.2 to 7.7 mA over corners and mismatch

* excess
* The diode takes the sense current above the threshold. While the OTA still pulls the gate, it
* carries tens of uA and keeps nx low-impedance, so the pass gate is the limit loop's slow node.
xmexcess nx nx vss vss sg13_hv_nmos w=1u l=2u ; sense current above the threshold

* pull-up of the pass gate
xmpulls np nx vss vss sg13_hv_nmos w=4u l=2u ; four times xmexcess
xmpulld np np vq vq sg13_hv_pmos w=2u l=0.5u ; mirror input on vq
xmpull gate np vq vq sg13_hv_pmos w=16u l=0.5u ng=2 ; eight times xmpulld, 32 times the excess against the OTA's full pull

* soft-start follows the limit
* Emptying ss brings the OTA out of saturation during an overload, and the output comes back
* through the soft-start once the overload goes.
xmflag ss nx vss vss sg13_hv_nmos w=2u l=2u ; twice the excess out of ss, against its 0.45 uA charge

* wire loads, estimates
cwnx nx vss 10f
cwnp np vss 5f

.ends ldo_limit
