Ramp checks that the first bypass would have failed
===================================================

Symptom
-------
The first form of the soft-start repair was a fixed rppd across Mz, judged by a
fall limit on the start-up ramp and by a few ramp states. A reading of it with a
three-node loop model showed three faults before anything was built: a bypass
small enough for the ramp (about 3 kohm) caps Rz gm2 near 6 at 50 uA and costs 11
to 16 deg of margin there, while one of 7.2 kohm leaves 26 to 44 deg on the ramp
at ss_3v0_m40. The operating-point check of the .ac benches refused every ramp
state, since none of them sits at 1.2 V. A few sample points missed the worst
state, just below Mz's turn-on at the largest pass current.

Cause
-----
No fixed element serves both the ramp and regulation, because Rz must track
1/gm2 in regulation and stay small while Mz has no gate drive. The check of DR4
held every state to the nominal output.

Fix
---
The bypass is switched (``failure-soft-start-ringing``). Each ramp state is held
to its own target, VOUT within 2% of twice VREF, and ``stability_ramp`` steps VOUT
from 0.1 to 1.15 V in 50 mV steps with a 600 ohm load and with a 2 mA
current-source load. The ramp window is one, from EN until VOUT first reaches 98%
of its final value. In the run ``signoff run signoff/ldo.toml`` with the drawn
core extracted, the smallest ramp margin was 67.7 deg (ff_3v6_m40, 600 ohm, VOUT
0.1 V) and the largest fall 1.13 mV (ss_3v0_m40).
