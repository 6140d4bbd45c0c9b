Fast VIN edges, attempt 2
=========================

Row: vin_fast_edge_peak (at most 1.32 V), 10 us dips of VIN from 3.3 V with
100 ns edges.

Change
------
The feedforward of attempt 1 with the sense diode's rest current raised to
1 uA, so that the diode follows the edge sooner, with copy ratios of 5 and 10
into the pass gate and a 3 pF sense capacitor.

Run
---
Scratch runs of the whole IP with the extracted core, dip from 3.3 V to 2.5 V,
600 ohm load, ss_3v0_m40.

Result
------
Peaks of 1.358 V (ratio 5) and 1.325 V (ratio 10). Missed, by 5 mV at the
larger ratio, which also brings seven to ten times the sense diode's noise into
the pass gate.
