Bypass held closed in regulation by mismatch
============================================

The independent reading of the pass-array change reran the regulation bench's
own mismatch samples to 30 us with the bypass nodes saved. At 50 uA the bypass
switch of Cc stayed closed in samples 10, 16, 19 and 29 at ss_3v0_m40 and in
samples 10 and 16 at ff_3v6_m40. The stability bench with the mismatch draw of
sample 16 at ff_3v6_m40 gave 38.2 deg at 50 uA and 42.4 deg at 100 uA, against
64.3 and 66.9 deg nominal and the 50 deg of the specification. No row saw it,
because the phase margin is not run with mismatch and the operating-point
check took the state as regulating.

The detector that opens the bypass lets ``ctl`` rise once the copy ``xm11``
of M10 outruns ``xmn3``, which asked for 3/4 of the replica current. At light
load both pairs run in weak inversion, where the mismatch of a 5 um PMOS and a
few-um NMOS spreads the ratio of the two currents by about 17%. In the samples
above ``xm11`` lost, ``xminv`` stayed off, and ``xmr3`` held the switch closed
through the hold. The halved hold-off sink made that easier, but ``xmr3``
outruns either sink at the pass device's 100 uA.

``xmn3`` now asks for half the replica current, three sigma of that spread
from the threshold, and is drawn as two units of the common-centroid mirror
instead of three. The regulation bench prints the highest gate voltage of the
switch over the end of each load window, and the project row ``bypass_open``
holds it at 0.6 V at every corner and in every one of the 30 mismatch samples
a corner. With the 3/4 detector on the schematic that row fails at
ss_3v0_m40 (1.88 V in sample 28), and with the 1/2 detector the 30 samples
give 12 to 14 mV at ss_3v0_m40 and 11 to 12 mV at ff_3v6_m40.
