Mismatch sample stopped at the bias start
=========================================

Symptom
-------
In the 300-sample mismatch run of the regulation bench at the typical corner
(``signoff sim signoff/ldo.toml regulation --corner tt --samples 300``, drawn core
extracted), sample 111 stopped with ``Timestep too small`` at 1.327 us, 0.33 us
after the EN edge, with ngspice naming node ``vin``. The other 299 samples ran.
The 30 samples of each corner in CI do not include that seed.

Cause
-----
The same numerical fault as in the regulation transient that stopped at the bias
start. A scratch rerun of the sample with a 10 ns step limit, saving the supply
current, ``pbias``, ``ok``, ``run_h`` and the pass gate, showed nothing abrupt
near 1.33 us. The bias was still starting, ``pbias`` fell smoothly through 2.55 V
and the supply current rose through 3.5 uA. The 50 ns step limit still lets
ngspice take a step that it then cannot cut down far enough while the bias
releases. The sample ran through with limits of 40, 25, 20 and 10 ns, and even
with the 50 ns limit when only gmin was changed, which also points to step
control rather than to the circuit.

Fix
---
The regulation bench limits its step to 20 ns. On sample 1 the four output
figures were the same to 10 uV with 50 ns and 20 ns, and the run took 4.5 s of
CPU time instead of 2.8 s. All 300 samples then ran (``make mismatch``, 12.7
minutes with two runs at a time), sample 111 included, and so did the 30 samples
of each of the five corners. The table in ``doc/mismatch.rst`` comes from that
rerun.
