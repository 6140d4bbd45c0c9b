* loudless_rail: regulator top levels

* ldo_loop: every block, feedback node on two ports
.subckt ldo_loop vin vout vref en vss fb_div fb
xenable vin en ok en_h en_l run_h run_l vss ldo_enable
xbias vin en_h en_l pbias ok vss ldo_bias
xsoftstart vin pbias run_l ss vss ldo_softstart
xota vin vq pbias run_h vref ss fb gate nsense vss ldo_ota
xpass vin gate vout vq nrep nsense byp nrep3 nx vss ldo_pass
xcomp vin vq pbias run_l gate vout nrep byp nrep3 vss ldo_comp
xdivider vout fb_div vss ldo_divider
xlimit vin vq pbias gate ss nx vss ldo_limit

* wire loads, estimates
* gate runs across the pass array to the OTA, the replicas and Cc
cwgate gate vss 150f
cwvout vout vss 200f
cwvq vq vss 200f
cwfb fb vss 30f
cwfbdiv fb_div vss 30f
cwpbias pbias vss 40f
cwss ss vss 20f
cwrun run_h vss 20f
cwvref vref vss 30f
* replica drains from the pass array to the blocks that read them
cwnrep nrep vss 30f
cwnsense nsense vss 30f
cwbyp byp vss 30f
cwnrep3 nrep3 vss 30f
cwnx nx vss 30f
.ends ldo_loop

* loudless_rail: the IP, feedback node closed
.subckt loudless_rail vin vout vref en vss
xloop vin vout vref en vss fb fb ldo_loop
.ends loudless_rail
