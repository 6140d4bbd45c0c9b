loudless-rail short, overload and limit
.include spice/loudless_rail.spice

* load cases
* 1: 2 mA, 1 ohm short at 30 us for 10 us; 2: the same at 50 uA
* 3: 2 mA, 100 ohm added at 30 us and held; 4: 2 mA, 66.7 ohm added at 30 us for 10 us (20 mA)
* 5: 2 mA, 66.7 ohm brought in over 100 us from 30 us, a slow ramp of load up to 20 mA
.param case=1
.param rbase={case == 2 ? 24k : 600}
.param radd={case <= 2 ? 1 : (case == 3 ? 100 : 66.7)}
.param tedge={case <= 2 ? 10n : (case == 5 ? 100u : 100n)}
.param thold={case == 3 || case == 5 ? 1 : 10u}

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

* load: base resistor, and the added load as a conductance switched on and off with its edges
vbase vout nbase 0
rload nbase 0 {rbase}
cload vout 0 200p
vswitch nswitch 0 pwl(0 0 30u 0 {30u+tedge} 1 {30u+tedge+thold} 1 {30u+2*tedge+thold} 0)
vadd vout nadd 0
badd nadd 0 i={v(nadd) / radd * v(nswitch)}

.control
set wr_singlescale
set wr_vecnames

* Each reset clears the save list, so it follows every reset. The short also keeps the gate,
* source and drain of the limit's devices and its sense replica, for their stress.
alterparam case=1
reset
save v(vout) i(vadd) v(nswitch) i(vsupply)
save v(vin) v(x1.xloop.gate) v(x1.xloop.vq) v(x1.xloop.nx) v(x1.xloop.pbias) v(x1.xloop.ss)
save v(x1.xloop.xlimit.np) v(x1.xloop.xlimit.nref)
tran 10n 70u 0 20n
write overload_short_nodes.raw
wrdata overload_short.txt v(vout) i(vadd) v(nswitch) i(vsupply)

alterparam case=2
reset
save v(vout) i(vadd) v(nswitch) i(vsupply)
tran 10n 70u 0 20n
wrdata overload_short_light.txt v(vout) i(vadd) v(nswitch) i(vsupply)

* A 2 ns step, so that a ring of the limit loop at tens of MHz is resolved
alterparam case=3
reset
save v(vout) i(vadd) v(nswitch)
tran 2n 60u 0 2n
wrdata overload_limit.txt v(vout) i(vadd) v(nswitch)

alterparam case=4
reset
save v(vout) i(vadd) v(nswitch)
tran 10n 70u 0 20n
wrdata overload_step.txt v(vout) i(vadd) v(nswitch)

alterparam case=5
reset
save v(vout) i(vadd) v(nswitch) i(vbase)
tran 50n 130u 0 100n
wrdata overload_ramp.txt v(vout) i(vadd) v(nswitch) i(vbase)
.endc
.end
