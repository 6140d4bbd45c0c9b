Ramp bench stopped at the lock-out trip
=======================================

Symptom
-------
At the corner crossing sf_3v0_m40, ``vin_ramp`` stopped with ngspice's
"Timestep too small" at 444.8 us, naming node ``vin``, so the bench gave no
figure there (``make crossings``, extracted core). The stop lies in the slow
triangle (case 9), not in the 1 ms ramp: VIN was falling through 2.05 V and the
lock-out had just begun to trip (``uvb`` rising, ``det`` falling, ``okb``
leaving ground). The same triangle run alone stopped at the same instant, also
with every node saved.

Cause
-----
The lock-out trip is regenerative (``okb`` opens ``xmuvhys``, which adds the
hysteresis drop and pulls ``uvs`` further down). The triangle ran with a 200 ns
step limit, and the step history that this gave at sf_3v0_m40 led into a state
from which Newton iteration did not converge at any step size. Raising the
iteration limit to 100 and lowering the pivot tolerance did not help. Any
change of the step history let it through: a step limit of 20, 40, 45, 50, 55,
100 or 210 ns, a 50 ns print step, a tighter vntol or abstol, or KLU. The
circuit itself trips cleanly in all of these runs, so this is a convergence
hazard of the simulator on a fast positive-feedback edge, not a fault of the
lock-out.

Fix
---
The triangle now uses the 50 ns step limit of the short cases. Its VIN slope
of 6.7 mV/us leaves ngspice no long steps to take into the trip. The case costs
about 10 CPU-s more at each corner (15.5 s alone at sf_3v0_m40).

Results
-------
``signoff sim crossings/ldo_crossings.toml vin_ramp --corner sf_3v0_m40`` then
ran through: peak 1.235 V, settled within 9.46 us, lock-out at 2.298 V rising
and 2.048 V falling. At the five corners of the specification
(``signoff sim signoff/ldo.toml vin_ramp``) every peak and settling time was
the same as before to the printed digit, and the lock-out thresholds moved by
at most 0.1 mV.
