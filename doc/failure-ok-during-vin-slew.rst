Pass gate released while VIN still slewed
=========================================

Symptom
-------
In the ``vin_ramp`` case that dips VIN from 3.3 V to 1.0 V for 10 us, VOUT
jumped to 0.26 V as VIN came back in 1 us, and then fell by 89 mV before the
soft-start ramp took over (tt, schematic). The dips to 1.5 V and 2.0 V gave
falls of 40 and 16 mV.

Cause
-----
At VIN of 1.0 V the bias keeps running, so ``ok`` rose as soon as VIN passed
the rising threshold, with VIN still slewing at 2.3 V/us. The OTA could not
move the pass gate as fast as VIN, and the pass device turned on before the
loop had control.

Fix
---
A 0.6 pF cap_cmim on ``det`` in ``ldo_bias`` (``xcdet``) slows the rise of
``ok`` to about 3 us, so ``run_h`` follows once VIN has settled. The restart
after each dip then starts from VOUT at ground and shows no fall before 98%
(tt, ss_3v0_m40 and ff_3v6_105). The start-up time from EN grows by about 3.5 us,
to at most 11.5 us (ss_3v0_m40), against 20 us.
