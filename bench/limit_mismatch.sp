loudless-rail current limit for mismatch samples: short at 2 mA and slow ramp of load
.include spice/loudless_rail.spice

* load cases, each from the operating point with 600 ohm
* 1: 1 ohm short at 5 us for 10 us, until just after its release
* 2: 66.7 ohm brought in over 100 us from 5 us, up to about 12 mA of load
.param case=1
.param radd={case == 1 ? 1 : 66.7}
.param tedge={case == 1 ? 10n : 100u}
.param thold={case == 1 ? 10u : 1}

* supply, reference, enable
vsupply vin_src 0 {vdd}
rsupply vin_src vin 0.2
vrefsrc vref_src 0 0.6
rref vref_src vref 1k
cref vref 0 5p
venable en_src 0 {vdd}
renable en_src en 1k

* regulator
x1 vin vout vref en 0 loudless_rail

* load: base resistor, and the added load as a conductance switched on and off with its edges
vbase vout nbase 0
rload nbase 0 600
cload vout 0 200p
vswitch nswitch 0 pwl(0 0 5u 0 {5u+tedge} 1 {5u+tedge+thold} 1 {5u+2*tedge+thold} 0)
vadd vout nadd 0
badd nadd 0 i={v(nadd) / radd * v(nswitch)}

* starting guesses for the operating point
.include bench/rail_nodeset.inc

.control
set wr_singlescale
set wr_vecnames

* Each reset clears the save list and the fallback's length, so both follow every reset. The
* fallback is lengthened so that a failed operating point lands after start-up.
alterparam case=1
reset
save v(vout) i(vadd) v(nswitch)
optran 1 1 1 100n 60u 0
tran 20n 16u 0 50n
wrdata limit_mismatch_short.txt v(vout) i(vadd) v(nswitch)

alterparam case=2
reset
save v(vout) i(vadd) v(nswitch) i(vbase)
optran 1 1 1 100n 60u 0
tran 50n 61u 0 100n
wrdata limit_mismatch_ramp.txt v(vout) i(vadd) v(nswitch) i(vbase)
.endc
.end
