Output followed VIN below the loop's headroom
=============================================

Symptom
-------
With EN tied to VIN, the 1 ms VIN ramp of the ``vin_ramp`` bench at ff_3v6_105
drove VOUT up to 1.284 V while VIN passed about 1.5 V (``signoff sim
signoff/ldo.toml vin_ramp --corner ff_3v6_105``, schematic, before the fix). A
VIN dip that stopped at 1.0 V or above left ``ok`` high, so the soft-start
capacitor was not emptied and the output came back without a soft start.

Cause
-----
``ok`` judged the bias current alone, and in scratch ramps of the whole IP it
rose at a VIN of 1.0 V (ff_3v6_105) to 1.1 V (ss_3v0_m40). The OTA input pair
had almost no drain headroom there (under 0.1 V up to a VIN of 2 V at
ff_3v6_105), so the OTA could not lift the pass gate and VOUT followed VIN. In a
dip the ``det`` node of the bias simply kept its charge while the bias current
collapsed.

Fix
---
``ldo_bias`` now contains an undervoltage detector, and ``ok`` needs both the bias
current and a VIN above its threshold. A PMOS diode (``xmuvdiode``, own well) and
a sink of IB/4 (``xmuvsink``) set node ``uvs`` to VIN less one PMOS VSG, and
``xmuvcmp`` compares it with one NMOS VGS against a pull-up of IB/4. In
undervoltage ``uvb`` is high and ``xmuvdet`` holds ``det``, and with it ``ok``,
low. While ``ok`` is low, ``xruvhys`` (rppd, about 250 kohm) adds IB/4 times R to
the trip, which gives the hysteresis. The sum of the two gate voltages moves by
less than 0.2 V over the corners and rises slightly with temperature, as does the
VIN that the loop needs at 2 mA.

With EN low, ``xmuven`` opens the detector branch and ``xmuvoff`` holds ``uvs``
at ground, so the detector draws no current and the gate of ``xmuvcmp`` does not
float up to the rail. In scratch runs the input current with EN low was 0.86 nA
at tt and 57.9 nA at ff_3v6_105, against 0.81 nA and 57.8 nA before the change. ``xmoffd`` clears ``det`` from
``en_l``, so a short EN low pulse also restarts through the soft start.

Results
-------
The thresholds come from a VIN triangle in the ``vin_ramp`` bench (0 to VIN in
300 us and down to 1.0 V in 300 us, 2 mA load), read on ``ok`` inside the IP. The
table comes from the run ``signoff run signoff/ldo.toml`` with the drawn core
extracted and the other blocks as schematics, after the later changes to ``ok``
(its delay capacitor and the uvb clamp).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising threshold
     - Falling threshold
   * - tt
     - 2.344 V
     - 2.063 V
   * - ss_3v0_m40
     - 2.369 V
     - 2.117 V
   * - ss_3v0_105
     - 2.479 V
     - 2.155 V
   * - ff_3v6_105
     - 2.382 V
     - 2.052 V
   * - ff_3v6_m40
     - 2.229 V
     - 1.978 V

The figures below the table were taken on the schematic before those changes.

Over the eight cases of the bench (two ramps, five dips, the EN pulse) the peak
output was at most 1.252 V (ss_3v0_105, dip from 3.3 V to 2.5 V, where the lock-out
does not trip and the edge back to 3.3 V passes through the loop), and the
output settled at most 6.72 us after VIN reached 3.0 V or EN rose again
(ss_3v0_m40). The 1 ms ramp at ff_3v6_105 now peaks at 1.201 V. Every dip to
1.0, 1.5 or 2.0 V dropped ``ok`` and restarted through the soft start, except the
dip to 2.0 V at ff_3v6_m40, which stays 21 mV above that corner's falling
threshold and rides through. The ground current at tt with 50 uA rose from
121.8 uA to 124.0 uA (``quiescent``).

Regulation at the falling threshold
-----------------------------------
Scratch transients of the whole IP started at the corner's VIN, fell slowly to
between 11 and 23 mV above each corner's falling threshold, and then stepped
the load between 50 uA and 2 mA with 1 us edges. ``ok`` stayed high, VOUT sat
between 1.2003 and 1.2037 V at both loads, and the worst undershoot was 51 mV
(ss_3v0_105), with no ringing after the steps.

Note that at 105 C the loop is weaker there than at 3.0 V. With the lock-out in
place the IP does not start at a fixed VIN below its rising threshold, so the
``stability`` bench was run with ``--at vdd`` on the netlist before this change,
whose loop is the same. At ss_3v0_105 (2.15 V) and ff_3v6_105 (2.05 V) it
reported a loop gain whose phase starts near -180 deg at 1 Hz for loads of
1 mA and above (0.5 mA and above at ff_3v6_105), which is an open loop with a
right-half-plane pole. The closed loop stays stable, as the load steps above
show. At 2.3 V only the 2 mA load still did this, and from 2.5 V upwards every
load had its normal margin of at least 64 deg. The other three corners gave
margins of at least 65 deg at their falling thresholds.
