Ramp states that needed the transient fallback
==============================================

Symptom
-------
With the drawn core extracted, ``stability_ramp`` took almost 5 minutes at
ff_3v6_m40, and once ended with no figure: ngspice could not find the operating
point of most states below a VOUT of 0.9 V by Newton iteration or gmin
stepping, fell back to its transient from rest, and at one state (600 ohm, VOUT
0.55 V) that transient stopped with "timestep too small". The same happened on
the schematic at the cold corners.

Cause
-----
The guesses of the operating point lacked the two nodes that the bias-limited
pull-up of the bypass added (nrep3 and nbyp). A search with the lock-out's
hysteresis loop opened converged, and so did one with every node guessed, so the
missing guesses, together with that positive-feedback loop, kept Newton
iteration from converging.

Fix
---
The guesses of every .ac and .noise bench now hold nrep3, nbyp, the lock-out
nodes and the resized OTA's nodes, and the ramp bench starts its fallback with a
50 ns step. At ff_3v6_m40 and ss_3v0_m40 every state then converged without the
transient fallback (``signoff sim signoff/ldo.toml stability_ramp``, extracted
core), and the bench runs in well under a minute per corner.

Later
-----

The guesses were later taken from a DC sweep of VREF that climbs as the
soft-start does, and ``stability_ramp`` prints how many states came through
the fallback. In the sign-off run with ``ldo_pass`` drawn and extracted none of
the 44 states did at any corner. On the schematic two states at ss_3v0_m40
(2 mA at VOUT of 0.50 and 0.55 V) still fell back, and their run_h, ok and
pbias matched their neighbours'.
