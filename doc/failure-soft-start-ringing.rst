Loop ringing during the soft-start ramp
=======================================

Symptom
-------
In the ``startup`` bench at every corner, VOUT swung between about 0.2 and
0.9 V at about 5 MHz from 0.5 us after the ramp started until it passed about
1.0 V. The ``startup_time`` row passed, because it only judges the last 2%.

Cause
-----
Mz takes its VSG from the diode M10, and M10 needs VOUT above its own VSG plus
the drain voltage of its sink. Below that, zg sits at ground, Mz is off, and Cc
hangs on nz with nothing to tie it to VOUT, so the loop has no Miller
compensation. A fixed resistor across Mz cannot fix this, since a value small
enough for the ramp costs margin at 50 uA in regulation.

Fix
---
``ldo_comp`` now contains a switched bypass (``xmsw`` and the rppd ``xrbyp``,
about 2.2 kohm in all) from nz to VOUT. It is closed only while Mz lacks gate
drive. ``xm11``, a copy of M10, works against ``xmn3`` at 3/4 of the replica
current, so node ctl rises to VOUT only once M10 carries most of its current,
and Mz then has its full drive. ``xminv`` then pulls the switch gate byp low.
A pass replica (``xmr3``) pulls byp up toward VIN, and a bias-derived sink of
0.5 uA (``xmbsink``) holds the switch open until the pass device conducts.

The first form of the fix had no such sink. byp then floated at 0.77 V with EN
low (3.6 V at 105 C, from leakage), and the first fall of the pass gate from
VIN at enable pulled VOUT 9.8 mV below ground through Cc and the bypass
(ff_3v6_m40). With the sink, the pass gate falls while the switch is still
open.

Results
-------
The run ``signoff run signoff/ldo.toml``, with ``ldo_ota`` and ``ldo_comp`` from
their extracted layouts, gave a largest fall of 0.25 to 1.13 mV before VOUT
first reaches 98% of its final value over the five corners, against 10 mV.
``stability_ramp`` gave at least 67.7 deg over the 44 soft-start states at every
corner, and ``stability`` kept at least 62.4 deg in regulation, since the bypass
is open there.
