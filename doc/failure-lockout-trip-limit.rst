Lock-out trip with the current limit in dropout
===============================================

After the current limit was added, ``make crossings`` lost ``vin_ramp`` at
fs_3v0_m40. ngspice stopped with "Timestep too small" at 445.3 us, naming node
``vin``, in the slow triangle (case 9), where VIN falls through the lock-out's
falling threshold. A scratch run of the triangle at sf_3v0_m40 showed the
state just before the stop: VIN at 2.05 V, vq at 1.00 V, the pass gate pulled to
0.07 V, and the limit acting (``nx`` at 0.72 V, ss at 0.51 V), since the pass
device is in dropout while its replica is not. The lock-out's regenerative
trip then meets a circuit in which the limit's loop is also moving.

This is the simulator hazard described in ``failure-lockout-trip-timestep``,
now with one more loop active at the trip. The step limit of the triangle was
tried at 50, 40, 30 and 20 ns, and 50 ns with a tighter vntol. In the whole
bench 50 ns stopped at fs_3v0_m40, 40 ns at three crossings, 20 ns at
sf_3v0_m40, and 50 ns with vntol of 0.1 uV at sf_3v0_m40 and at ff_3v6_m40.
30 ns ran at the five corners of the specification and at the three crossings
that had stopped.

The triangle now uses a 30 ns step limit. At the five corners the lock-out
thresholds came out as before to the printed digit. Why the limit acts in
dropout is described in the datasheet, under "Edge rate of VIN".
