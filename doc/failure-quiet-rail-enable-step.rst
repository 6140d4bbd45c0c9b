Output kick when the quiet rail settles at enable
=================================================

Symptom
-------
With the pass device first moved onto vq, the startup bench gave a fall of
VOUT of 12.3 mV at ss_3v0_105 and 10.9 mV at ff_3v6_105 against the 10 mV limit
of ``ramp_fall`` (scratch runs of the whole IP on the schematic). The fall came
at the EN edge, 0.5 to 0.8 us after it, long before the soft start. A fixed
200 uA sink on vq, then part of ``ldo_pass``, made it worse, and without it the
fall was still 9.6 mV.

Cause
-----
With EN low nothing draws on vq, so the follower idles in weak inversion and vq
sits about 0.3 to 0.4 V above its running value (2.3 V against 1.9 V at
ss_3v0_105). When the bias starts, the OTA mirror and the replica caps load vq,
and vq steps down. ``xmoff`` holds the pass gate at vq while ``run_h`` is low,
so the gate steps down with it. The bypass switch gate ``byp`` had leaked high
while the bias was off, so the switch was closed and Cc carried the step into
VOUT through the bypass resistor.

Fix
---
Two NMOS devices on ``run_l`` are added to ``ldo_comp``. ``xmnzhold`` holds the
nulling node, and with it Cc's lower plate, at ground, and ``xmbhold`` keeps the
bypass switch open while the loop is stopped. The step of vq then charges Cc
from ground and does not reach VOUT. The fixed sink was removed, since the
margin at 50 uA held without it (see the design review, SP3).

Results
-------
The startup bench on the schematic then gave a fall of 0.23 to 0.87 mV over
the five corners, against 0.30 mV at ss_3v0_105 before the quiet rail.
