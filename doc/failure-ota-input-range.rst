OTA input range at the start of the ramp
========================================

Symptom
-------
The first ``stability_ramp`` runs refused the lowest states at ss_3v0_105 as
not regulating. With VREF at 50 mV, VOUT sat at 0.123 V with the 2 mA
current-source load and 0.103 V with 600 ohm, where the state's own target is
0.100 V within 2%.

Cause
-----
The NMOS loads of the OTA (1.5u/4u) ran at about 0.7 V of overdrive, so their
VGS at ss_3v0_105 was 1.26 to 1.45 V. With FB at 50 mV the tail sat only 20 to
80 mV above the loads, so the input pair was in triode and the OTA had almost
no gain. Once that was mended, a systematic offset of up to 3 mV at the output
remained at light load, ff_3v6_105. The PMOS mirror (20u/1u) then had a VSG well
above the pass device's, and the 1:4 outputs saw different drain voltages.

Fix
---
The loads are now 12u/3u and the outputs 48u/3u, which keeps the pair saturated
with FB at 50 mV. The mirror is now 80u/2u, whose VSG lies near the pass
device's at light load. The 80u/4u mirror that was tried first removed more
offset but cost 11 deg of margin at ff_3v6_105, through the mirror pole.

Results
-------
Schematic runs of ``stability_ramp`` at the five corners: every state within
2% of twice VREF, the worst at 1.67% (ff_3v6_105, 600 ohm, VOUT 0.1 V). In
``stability`` the worst margin in regulation went from 63.8 to 60.1 deg
(ff_3v6_105, 50 uA), and ``noise`` at ss_3v0_105 from 47.4 to 51.5 uVrms.
