Fast VIN edges, attempt 3
=========================

Row: vin_fast_edge_peak (at most 1.32 V), 10 us dips of VIN from 3.3 V with
100 ns edges.

Change
------
The feedforward as a block of its own, ``ldo_feedforward``: 4 uA of rest
current in the sense diode (32u/1u) on a 3 pF cap_cmim, copied seven times
(224u/1u) into the pass gate, with seven NMOS sinks (112u/4u) taking the 28 uA
rest current of the copy.

Runs
----
``signoff sim signoff/ldo.toml vin_ramp`` at the five corners with the extracted
core, 2 mA load, and scratch runs of the schematic by an independent review of
the change at 50 uA and 2 mA.

Result
------
At 2 mA the five dips with 100 ns edges peaked at most at 1.307 V
(ff_3v6_105, dip to 2.5 V). The review then showed:

- At 50 uA a falling edge of 100 ns lifts VOUT to 1.339 V (ff_3v6_105) and
  1.335 V (ss_3v0_105), against 1.201 V without the block. Once VIN falls
  faster than 4 uA / 3 pF the sense diode and the copy cut off, and the sinks
  keep pulling 28 to 37 uA from the gate for about 0.5 us.
- At 2 mA a rising edge of 100 ns drives VOUT down to 1.057 V (ss_3v0_105),
  since seven times 3 pF is about twice the charge that the gate needs there.
- The output noise at 2 mA rose from 51.1 to 63.7 uVrms (ss_3v0_105), the
  ground current at tt from 124.6 to 158.5 uA, and the DC loop gain at 50 uA fell
  by about 8 dB, so the load regulation at ff_3v6_105 grew from 1.62 to 3.75 mV.

Halving the ratio brings the falling-edge peak to about 1.26 V but the
rising-edge peak back to 1.334 to 1.355 V. Missed, and the block was withdrawn.
