loudless-rail output voltage over load
.include spice/loudless_rail.spice

* supply, reference, enable
vsupply vin_src 0 {vdd}
rsupply vin_src vin 0.2
vrefsrc vref_src 0 0.6
rref vref_src vref 1k
cref vref 0 5p
venable en_src 0 pulse(0 {vdd} 1u 100n 100n 1 2)
renable en_src en 1k

* regulator
x1 vin vout vref en 0 loudless_rail

* load: 24 kohm (50 uA) from rest, then steps of the current source
* 50 uA to 30 us, 200 uA to 38 us, 1 mA to 46 us, 2 mA to 54 us
rload vout 0 24k
vload vout nload 0
iload nload 0 pwl(0 0 30u 0 30.5u 150u 38u 150u 38.5u 950u 46u 950u 46.5u 1950u)
cload vout 0 200p

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vload) v(x1.xloop.byp)
* Limit the step to 20 ns, since one mismatch sample in 300 stopped at the bias start with 50 ns.
tran 20n 54u 0 20n
wrdata regulation.txt v(vout) i(vload) v(x1.xloop.byp)
echo "load_ua = 50" > steps.txt
echo "t_end_us = 30" >> steps.txt
echo "load_ua = 200" >> steps.txt
echo "t_end_us = 38" >> steps.txt
echo "load_ua = 1000" >> steps.txt
echo "t_end_us = 46" >> steps.txt
echo "load_ua = 2000" >> steps.txt
echo "t_end_us = 54" >> steps.txt
.endc
.end
