Nulling resistance too low for the degenerated pass device
==========================================================

Symptom
-------
Mz was first narrowed from 48 to 40 um for the pass device on vq, the width at
which the stability bench gave the best worst-case margin (63.1 deg at
ff_3v6_105, 50 uA, schematic). The ``ldo_comp`` configuration then ended
SIGNOFF FAIL on ``null_tracking``: Rz gm2 came out at 11.25 to 12.78 on the
extracted layout, against the row's 12.3 to 26.3.

Cause
-----
The ``comp_null`` bench now reads gm2 through the follower's source impedance,
as the loop sees it. vq lowers that gm2 by about 1.7 times at 2 mA and 1.4 to
1.6 times at 100 uA, and Rz gm2 scales as 1/Wz, so 40 um left Rz gm2 near 12
where the pole-zero cancellation asks for about 17. The margin peak at 40 um
comes from the nulling zero landing slightly above the output pole, which the
row does not allow for.

Fix
---
Mz is 32 um in eight fingers, 1.5 times narrower than before the quiet rail.
The row then reads 13.85 (ff_3v6_105) to 15.92 on the extracted layout, and the
stability bench on the schematic gave a worst margin of 62.5 deg
(ff_3v6_105, 50 uA), 0.6 deg below the 40 um width.
