Pass gate and lock-out node on fast edges
=========================================

Symptom
-------
A reading of the repaired lock-out showed faults on fast edges (scratch runs of
the whole IP on the schematic):

- A 10 us VIN dip from 3.3 V to 0 with 100 ns edges at ss_3v0_m40 lifted VOUT to
  0.46 V while ``ok`` and ``run_h`` were still low.
- A 1 us EN low pulse drove the lock-out node uvb to -0.81 to -0.96 V at every
  corner. It stayed there while EN was low, which put up to 4.2 V from gate to
  drain on ``xmuvload`` (ff_3v6_m40) and forward-biased the drain of
  ``xmuvcmp``.
- A 10 us dip from 3.3 V to 2.5 V, which keeps ``ok`` high, peaked at 1.34 V
  with 300 ns edges and 1.59 V with 100 ns edges (ss_3v0_m40), against the
  1.32 V limit of ``vin_ramp_peak``.

Cause
-----
``xmoff`` (2 um) could not lift the pass gate as fast as VIN, against the pass
device's gate capacitance and Cc, so the pass device conducted before the OTA
was released. When EN fell, ``xmuvoff`` emptied uvs within nanoseconds and the
gate capacitance of ``xmuvcmp`` pulled the small uvb node down, with nothing to
pull it back while the bias was off.

The overshoot of the shallow dip comes from the loop itself. Cc ties the pass
gate to VOUT, and only the pass device's own gate capacitance ties it to VIN,
so the gate lags a fast rise of VIN. The OTA can lift the gate only by its
mirror current and only once VOUT has risen. In the 100 ns edge at ss_3v0_m40
the gate lagged by 55 to 65 mV, and the pass device, at about 20 mS, then
delivered 1.2 to 1.5 mA above the load into the 200 pF for the length of the
edge. Note how small the lag is. Holding VOUT within 0.12 V needs the pass VSG
to stay within about 10 to 20 mV of its rest value during the edge. With
``ok`` low (dips to 2.0 V and below at most corners) the gate is held at VIN
and the soft-start restarts, so these dips peak near 1.20 V. At ff_3v6_m40 the
lock-out falls at 1.98 V, so the dip to 2.0 V keeps the loop running and
peaked at 1.79 V.

Fix
---
``xmoff`` is now 16 um in two fingers, and ``xmuvclr`` holds uvb at ground from
``en_l``.

For the shallow dips, three attempts fed the supply's edge forward to the pass
gate. A PMOS diode on a capacitor to ground carries the capacitor's current when
VIN moves, and a larger copy of it lifts the pass gate by about Cc dVIN/dt,
with an NMOS sink taking the copy's rest current. The rest current of the sense
diode sets how soon it follows an edge. The first two attempts were scratch runs
on the extracted core, 10 us dip from 3.3 V to 2.5 V with 100 ns edges, 600 ohm
load. Each attempt has its own record in ``doc/attempts``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sense rest current, copy ratio, capacitor
     - Peak, ss_3v0_m40
     - Result
   * - Before
     - none
     - 1.592 V
     - 1.51 to 1.59 V at the five corners, 1.79 V for the dip to 2.0 V at
       ff_3v6_m40
   * - 1
     - 0.25 uA, 5, 10 and 20, 3 pF, 1.5 pF and 3 pF
     - 1.513, 1.461, 1.421 V
     - Missed. At 0.25 uA the diode needs about 0.13 V of VIN before it carries
       the capacitor's current, and a larger ratio only adds an undershoot to
       0.75 V after the edge.
   * - 2
     - 1 uA, 5 and 10, 3 pF
     - 1.358, 1.325 V
     - Missed.
   * - 3
     - 4 uA, 7, 3 pF (``ldo_feedforward``)
     - 1.261 V, and 1.307 V at worst over the five corners at 2 mA
     - Missed at 50 uA (1.339 V on the falling edge), and withdrawn (below).

The third attempt held the dips at 2 mA, and the peak then followed the falling
edge rather than the rising one. The block drew about 36 uA from VIN.

Withdrawal
----------
Since the block changed the architecture, it was reviewed once more (FF1 to FF6
in the design review, section "Review of the supply-edge feedforward"). At 50 uA a falling edge of 100 ns lifted VOUT to
1.339 V, because once VIN falls faster than the sense diode's rest current can
discharge its capacitor, the diode and the copy cut off while the sinks keep
pulling 28 to 37 uA from the gate. At 2 mA a rising edge drove VOUT down to
1.057 V, since the copy gave about twice the charge that the gate needed. The
block also cost 12.6 uVrms of the main figure, about 34 uA of ground current and
8 dB of DC loop gain at 50 uA. Halving the copy ratio fixes the falling edge but
brings the rising-edge peak back to 1.334 to 1.355 V.

Holding VOUT within 0.12 V needs the pass gate to follow a 100 ns edge within
10 to 20 mV, in both directions and from 50 uA to 2 mA, with a drive whose rest
current does not add to the noise at the gate. The three attempts show that a
sensed feedforward cannot meet all of these together here, so the block was
removed and the dips with 100 ns edges stay in the ``vin_ramp`` bench under the
project row ``vin_fast_edge_peak``, unmet and recorded as out of reach. The
datasheet limits VIN edges to 1 us.

The edge was later kept off the pass device instead of being cancelled at its
gate. The pass device now sits on a quiet source rail from an NMOS follower
with a filtered gate (design review, section "Quiet source rail"). In
``signoff run signoff/ldo.toml`` of that revision, with ``ldo_ota`` and
``ldo_comp`` extracted, the 100 ns dips peak at 1.235 V (ff_3v6_m40) and the
dip to 2.5 V falls no lower than 1.190 V (ff_3v6_105), so the row is met and the
limit of 1 us on VIN edges was dropped from the datasheet.

Results
-------
Scratch runs with the extracted core: the 100 ns dip to 0 lifts VOUT to 94 mV
(ss_3v0_m40) while the lock-out holds, and uvb falls to -0.11 V (ff_3v6_m40)
and -0.13 V (ff_3v6_105) during the EN pulse. With EN low every PMOS mirror of
pbias still sees up to VIN from gate to drain, since pbias is held at VIN and
the drains rest near ground.

The ``vin_ramp`` bench holds five dips from 3.3 V with 100 ns edges under
``vin_fast_edge_peak`` and ``vin_ramp_settle``. The runs of the third attempt
(``signoff sim signoff/ldo.toml BENCH --corner C``, extracted core) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - With ``ldo_feedforward`` (withdrawn)
   * - Peak of ``vin_ramp``, every case, tt / ss_3v0_m40 / ss_3v0_105 / ff_3v6_105 / ff_3v6_m40
     - 1.239 / 1.242 / 1.250 / 1.235 / 1.248 V (1 us edges only)
     - 1.283 / 1.261 / 1.302 / 1.307 / 1.267 V (with the 100 ns dips)
   * - Settling of ``vin_ramp``, same order
     - 8.25 / 11.48 / 8.90 / 5.93 / 7.36 us
     - 8.32 / 11.53 / 9.06 / 6.02 / 7.36 us
   * - Lock-out rising and falling, ss_3v0_105
     - 2.479 and 2.155 V
     - 2.479 and 2.155 V
   * - Phase margin, 50 uA to 2 mA, worst (``stability``, all five corners)
     - 62.4 deg (ff_3v6_105)
     - 61.7 deg (ff_3v6_105)
   * - Phase margin at soft-start states (``stability_ramp``, ff_3v6_m40)
     - 67.7 deg
     - 67.6 deg
   * - Output noise, 2 mA (``noise``, ss_3v0_105)
     - 51.1 uVrms
     - 63.7 uVrms
   * - Supply rejection at 100 kHz (``psrr``, ss_3v0_105)
     - 28.1 dB
     - 36.8 dB
   * - Undershoot (``load_step``, ss_3v0_105)
     - 29.0 mV
     - 29.5 mV
   * - Start-up time and ramp fall (``startup``, ss_3v0_m40)
     - 11.5 us, 1.13 mV
     - 11.54 us, 1.11 mV
   * - Ground current, 50 uA (``quiescent``, tt)
     - 124.6 uA
     - 158.5 uA
   * - Mismatch 3 sigma, 2 mA (``regulation``, ff_3v6_105)
     - 1.1911 to 1.2094 V
     - 1.1878 to 1.2109 V

The figures before the change come from the run of the README (whole sign-off
run) and, for ``vin_ramp``, from ``signoff sim`` of the same bench before the
change. The noise rises by the sense diode's noise copied seven times into the
gate, and stays under the 80 uVrms stretch row. The bench now takes about
100 s at each corner instead of 50 s.
