loudless-rail climb of VOUT at light load
.include spice/loudless_rail.spice

* cases, each with 24 kohm and 200 pF
* 1: start-up from EN at 2 us
* 2: the same, with EN low for 1 us (50% to 50%) from where case 1 passes 0.6 V
* 3: the same, with a 10 us dip of VIN to 2.5 V from there, 1 us edges
.param case=1
.param tevent=8u
.param tpulse={case == 2 ? tevent : 1}
.param tdip={case == 3 ? tevent : 1}

* supply
vsupply vin_src 0 pwl(0 {vdd} {tdip} {vdd} {tdip+1u} 2.5 {tdip+11u} 2.5 {tdip+12u} {vdd})
rsupply vin_src vin 0.2

* enable, 100 ns edges
venable en_src 0 pwl(0 0 1.95u 0 2.05u {vdd} {tpulse-50n} {vdd} {tpulse+50n} 0
+ {tpulse+950n} 0 {tpulse+1.05u} {vdd})
renable en_src en 1k

* reference
vrefsrc vref_src 0 0.6
rref vref_src vref 1k
cref vref 0 5p

* regulator and 50 uA load
x1 vin vout vref en 0 loudless_rail
rload vout 0 24k
cload vout 0 200p

.control
set wr_singlescale
set wr_vecnames

* Each run takes at most a 5 ns step. With 20 ns the integration damped a 5 MHz ring of the loop
* that a 4 ns step showed at 33 mV. Save again after each reset, which clears the list.
alterparam case=1
reset
save v(vout) v(en) v(vin)
tran 2n 40u 0 5n
wrdata climb_start.txt v(vout) v(en) v(vin)

* Time the pulse and the dip to the middle of this climb, since it moves by several us over the
* corners. The post refuses an event that misses the climb.
meas tran half_time when v(vout)=0.6 rise=1
alterparam tevent=$&half_time

alterparam case=2
reset
save v(vout) v(en) v(vin)
tran 2n 48u 0 5n
wrdata climb_pulse.txt v(vout) v(en) v(vin)

alterparam case=3
reset
save v(vout) v(en) v(vin)
tran 2n 48u 0 5n
wrdata climb_dip.txt v(vout) v(en) v(vin)
.endc
.end
