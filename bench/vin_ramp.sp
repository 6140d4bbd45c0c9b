loudless-rail VIN ramps, dips and EN pulse
.include spice/loudless_rail.spice

* supply cases
* 1: 0 to VIN in 20 us; 2: 0 to VIN in 1 ms; 3: up in 1 us, 10 us dip to 0 at 50 us
* 4 to 7: up in 1 us, 10 us dips to 1.0, 1.5, 2.0 and 2.5 V at 50 us
* 8: up in 1 us, EN low for 1 us at 50 us; 9: triangle, 0 to VIN in 300 us and down to 1.0 V
* in 300 us
* 10 to 14: up in 1 us, 10 us dips to 2.5, 2.0, 1.5, 1.0 and 0 V at 50 us with 100 ns edges
* Cases 4 to 7 and 10 to 14 start from 3.3 V at every corner, the level named for these dips.
* Cases 1 to 3, 8 and 9 use the corner's own VIN.
.param case=1
.param fast={case >= 10}
.param dip={case >= 4 && case <= 7 || fast}
.param vtop={dip ? 3.3 : vdd}
.param vlow={case == 4 || case == 13 ? 1.0 : (case == 5 || case == 12 ? 1.5 : (case == 6 || case == 11 ? 2.0 : (case == 7 || case == 10 ? 2.5 : (case == 9 ? 1.0 : 0))))}
.param trise={case == 2 ? 1000u : (case == 1 ? 20u : (case == 9 ? 300u : 1u))}
.param tfall={case == 9 ? 300u : (fast ? 100n : 1u)}
.param tdip={case == 3 || dip ? 50u : (case == 9 ? 2u + trise : 5)}
.param thold={case == 9 ? 1u : 10u}
vsupply vin_src 0 pwl(0 0 1u 0 {1u+trise} {vtop} {tdip} {vtop} {tdip+tfall} {vlow}
+ {tdip+tfall+thold} {vlow} {tdip+2*tfall+thold} {vtop})
rsupply vin_src vin 0.2

* enable
* EN is tied to VIN through renable. venable sits in series and stays at 0 V, except in case 8,
* where it takes EN from VIN to 0 for 1 us (50% to 50%) with 100 ns edges.
.param tpulse={case == 8 ? 50u : 5}
venable en_drive vin pwl(0 0 {tpulse} 0 {tpulse+100n} {-vdd} {tpulse+1u} {-vdd} {tpulse+1.1u} 0)
renable en_drive en 1k

* corner supply, read by the control section
vcorner ncorner 0 {vdd}

* reference
vrefsrc vref_src 0 0.6
rref vref_src vref 1k
cref vref 0 5p

* regulator and 2 mA load
x1 vin vout vref en 0 loudless_rail
rload vout 0 600
cload vout 0 200p

.control
set wr_singlescale
set wr_vecnames

* Each reset clears the save list, so it follows every reset

* ramp in 20 us
alterparam case=1
reset
save v(vin) v(vout) v(en) v(x1.xloop.ok) v(ncorner) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
tran 20n 75u 0 50n
wrdata vin_ramp_ramp20u.txt v(vin) v(vout) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
let t3v0 = 1e6 * (1u + 20u * 3.0 / v(ncorner)[0])
echo "t_us = $&t3v0" > t3v0_ramp20u.txt

* ramp in 1 ms
alterparam case=2
reset
save v(vin) v(vout) v(en) v(x1.xloop.ok) v(ncorner) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
tran 100n 1055u 0 200n
wrdata vin_ramp_ramp1m.txt v(vin) v(vout) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
let t3v0 = 1e6 * (1u + 1000u * 3.0 / v(ncorner)[0])
echo "t_us = $&t3v0" > t3v0_ramp1m.txt

* dip to 0
alterparam case=3
reset
save v(vin) v(vout) v(en) v(x1.xloop.ok) v(ncorner) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
tran 20n 115u 0 50n
wrdata vin_ramp_dip.txt v(vin) v(vout) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
let t3v0 = 1e6 * (61u + 1u * 3.0 / v(ncorner)[0])
echo "t_us = $&t3v0" > t3v0_dip.txt

* dips from 3.3 V, back through 3.0 V at 61 us plus the share of the 1 us edge below it
alterparam case=4
reset
save v(vin) v(vout) v(en) v(x1.xloop.ok) v(ncorner) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
tran 20n 115u 0 50n
wrdata vin_ramp_dip1v0.txt v(vin) v(vout) v(x1.xloop.ok) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
let t3v0 = 61 + (3.0 - 1.0) / (3.3 - 1.0)
echo "t_us = $&t3v0" > t3v0_dip1v0.txt

alterparam case=5
reset
save v(vin) v(vout) v(en) v(x1.xloop.ok) v(ncorner) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
tran 20n 115u 0 50n
wrdata vin_ramp_dip1v5.txt v(vin) v(vout) v(x1.xloop.ok) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
let t3v0 = 61 + (3.0 - 1.5) / (3.3 - 1.5)
echo "t_us = $&t3v0" > t3v0_dip1v5.txt

alterparam case=6
reset
save v(vin) v(vout) v(en) v(x1.xloop.ok) v(ncorner) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
tran 20n 115u 0 50n
wrdata vin_ramp_dip2v0.txt v(vin) v(vout) v(x1.xloop.ok) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
let t3v0 = 61 + (3.0 - 2.0) / (3.3 - 2.0)
echo "t_us = $&t3v0" > t3v0_dip2v0.txt

alterparam case=7
reset
save v(vin) v(vout) v(en) v(x1.xloop.ok) v(ncorner) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
tran 20n 115u 0 50n
wrdata vin_ramp_dip2v5.txt v(vin) v(vout) v(x1.xloop.ok) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
let t3v0 = 61 + (3.0 - 2.5) / (3.3 - 2.5)
echo "t_us = $&t3v0" > t3v0_dip2v5.txt

* dips from 3.3 V with 100 ns edges, back through 3.0 V at 60.1 us plus the share of the edge below it
alterparam case=10
reset
save v(vin) v(vout) v(en) v(x1.xloop.ok) v(ncorner) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
tran 20n 115u 0 50n
wrdata vin_ramp_fast2v5.txt v(vin) v(vout) v(x1.xloop.ok) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
let t3v0 = 60.1 + 0.1 * (3.0 - 2.5) / (3.3 - 2.5)
echo "t_us = $&t3v0" > t3v0_fast2v5.txt

alterparam case=11
reset
save v(vin) v(vout) v(en) v(x1.xloop.ok) v(ncorner) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
tran 20n 115u 0 50n
wrdata vin_ramp_fast2v0.txt v(vin) v(vout) v(x1.xloop.ok) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
let t3v0 = 60.1 + 0.1 * (3.0 - 2.0) / (3.3 - 2.0)
echo "t_us = $&t3v0" > t3v0_fast2v0.txt

alterparam case=12
reset
save v(vin) v(vout) v(en) v(x1.xloop.ok) v(ncorner) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
tran 20n 115u 0 50n
wrdata vin_ramp_fast1v5.txt v(vin) v(vout) v(x1.xloop.ok) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
let t3v0 = 60.1 + 0.1 * (3.0 - 1.5) / (3.3 - 1.5)
echo "t_us = $&t3v0" > t3v0_fast1v5.txt

alterparam case=13
reset
save v(vin) v(vout) v(en) v(x1.xloop.ok) v(ncorner) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
tran 20n 115u 0 50n
wrdata vin_ramp_fast1v0.txt v(vin) v(vout) v(x1.xloop.ok) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
let t3v0 = 60.1 + 0.1 * (3.0 - 1.0) / (3.3 - 1.0)
echo "t_us = $&t3v0" > t3v0_fast1v0.txt

alterparam case=14
reset
save v(vin) v(vout) v(en) v(x1.xloop.ok) v(ncorner) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
tran 20n 115u 0 50n
wrdata vin_ramp_fast0.txt v(vin) v(vout) v(x1.xloop.ok) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
let t3v0 = 60.1 + 0.1 * 3.0 / 3.3
echo "t_us = $&t3v0" > t3v0_fast0.txt

* EN low for 1 us, settling counted from the middle of the rising edge
alterparam case=8
reset
save v(vin) v(vout) v(en) v(x1.xloop.ok) v(ncorner) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
tran 20n 115u 0 50n
wrdata vin_ramp_enpulse.txt v(vin) v(vout) v(en) v(x1.xloop.ok) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
echo "t_us = 51.05" > ten_enpulse.txt

* slow triangle for the undervoltage thresholds
* The step is held to 30 ns. With 200 ns, and with 50, 40 and 20 ns once the current limit acts
* in dropout near the trip, ngspice met the lock-out's regenerative trip on the falling side at
* some corner crossing with a step history from which Newton iteration could not converge.
alterparam case=9
reset
save v(vin) v(vout) v(en) v(x1.xloop.ok) v(ncorner) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
tran 100n 602u 0 30n
wrdata vin_ramp_triangle.txt v(vin) v(vout) v(x1.xloop.ok) v(x1.xloop.xpass.vf) v(x1.xloop.vq)
.endc
.end
