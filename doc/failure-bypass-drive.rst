Bypass switch driven without the bias
=====================================

Symptom
-------
A reading of the bypass of ``ldo_comp`` against the specification showed three
faults in scratch runs of the whole IP on the schematic:

- With EN tied to VIN and VIN ramped from 0 to 3.0 V in 20 us at ss_3v0_105,
  the switch closed near a VIN of 0.7 V, before the bias ran. VOUT rose to
  65 mV and fell back to 0 before the soft start.
- In regulation at ss_3v0_105 with a 2 mA current-source load, the switch gate
  byp sat at 0.49 V (1.66 V with VOUT at 1.17 V), so the switch was partly on.
- With EN low, byp leaked up to 3.59 V at ff_3v6_105, a steady 3.59 V across the
  switch's gate oxide.

Cause
-----
The pull-up of byp was a plain pass replica (``xmr3``). It conducts whenever the
pass gate sits below VIN, also while the bias and the hold-off sink are still
off, and at heavy load it carried up to 16 uA against ``xminv``. With EN low
nothing pulled byp down against its leakage.

Fix
---
The pull-up now runs through ``xmbcap``, a bias mirror of one unit (4 uA) in
series with ``xmr3``. The switch cannot close before the bias runs, ``xminv``
only has to sink one bias unit, and with EN low ``xmbcap`` is off.

Results
-------
Scratch runs with the extracted core: the 20 us ramp at ss_3v0_105 gave at most
3.3 mV before the soft start, byp sat at 30 to 49 mV in regulation from 50 uA to
4 mA and at VOUT of 1.17 V (ss_3v0_105), and with EN low byp was 1.09 V at
ff_3v6_105 and 1.38 V at ss_3v0_105. The pull-up limit also removed a 10 mV fall
at the start of the 20 us VIN ramp at ss_3v0_105, where the switch had closed too
slowly with half a bias unit.
