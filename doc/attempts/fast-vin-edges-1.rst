Fast VIN edges, attempt 1
=========================

Row: vin_fast_edge_peak (at most 1.32 V), 10 us dips of VIN from 3.3 V with
100 ns edges.

Change
------
A supply-edge feedforward at the pass gate. A PMOS diode, source at VIN, runs
into a capacitor to ground and carries the capacitor's current while VIN
moves. A larger PMOS copies that current into the pass gate, and an NMOS sink
takes the copy's rest current. The sense diode's rest current was 0.25 uA, with
copy ratios of 5, 10 and 20 and capacitors of 3 pF, 1.5 pF and 3 pF.

Run
---
Scratch runs of the whole IP with the extracted core, dip from 3.3 V to 2.5 V,
600 ohm load, ss_3v0_m40.

Result
------
Peaks of 1.513, 1.461 and 1.421 V against 1.592 V without the feedforward. At
0.25 uA the diode needs about 0.13 V of VIN before it carries the capacitor's
current, so it acts late. The ratio of 20 also added an undershoot to 0.75 V
after the edge. Missed.
