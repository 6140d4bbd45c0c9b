Nulling device sized for strong inversion
=========================================

Symptom
-------
The first run of the null_tracking row held Rz gm2 between 11.2 and 12.7, against
a lower bound of 12.3, on the schematic of ``ldo_comp`` with Mz at 70 um
(``signoff sim signoff/ldo_comp.toml comp_null --schematic`` at each corner).

==============  =========  ===========
Corner          At 2 mA    At 100 uA
==============  =========  ===========
tt              12.39      11.90
ss_3v0_m40      12.72      12.56
ff_3v6_105      12.02      11.20
==============  =========  ===========

The tracking itself held within a factor of 1.14 over load and corner. Only the
level was wrong, so the zero sat about 1.5 times above the output pole.

Cause
-----
Mz was sized as Wpass/18, the strong-inversion ratio. At 2 mA the pass device
carries 0.8 uA per square and runs in weak inversion, where Rz gm2 is
Wpass/(n Wz) with n near 1.45. The product then falls to about 12.

Fix
---
Mz is now 48 um (eight fingers of 6 um), which is Wpass/(18 n). The schematic
then gives Rz gm2 of 16.1 to 18.4 at the three corners. The whole-loop phase
margin from ``signoff sim signoff/ldo.toml stability`` rose at every corner,
from 60.3 to 63.0 deg at ff_3v6_105, the worst one. The ramp stability,
start-up, load step, supply rejection, noise and regulation rows still hold at
tt, ss_3v0_m40 and ff_3v6_105 on the schematic.

The extracted layout gives Rz gm2 of 16.0 to 18.6 in
``signoff run signoff/ldo_comp.toml``, which ends SIGNOFF PASS.
