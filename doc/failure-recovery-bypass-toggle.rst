Bypass toggling in the recovery at 50 uA
========================================

The waveforms of the ``overload`` bench show a sawtooth on VOUT while it ramps
back after the short is released with a 50 uA load. At ss_3v0_m40 VOUT climbs
in about 15 steps of some tens of mV between 41 and 44 us, and ss_3v0_105,
ff_3v6_105 and tt show 2 to 6 such steps. VOUT never rises above its final
value, so ``release_peak`` and ``release_settle`` pass. With 2 mA, after the
short and after the 20 mA step, the ramp is smooth at every corner, and a
start-up from EN with 24 kohm (scratch run on the schematic at tt, ss_3v0_m40
and ff_3v6_105) ramps smoothly as well.

A scratch run of the 50 uA short at ss_3v0_m40, with the inner nodes saved,
shows the cause. At the release the limit's current lifts VOUT to 0.36 V
within nanoseconds, above twice the emptied ss, so the OTA takes the gate back
to vq. The replica ``xmr3`` in ``ldo_comp`` then stops, and the hold-off sink
opens the bypass while VOUT is still too low for Mz to have its drive. When ss
catches up, the pass device conducts only the load, the divider and the ramp's
charge, an estimated 100 uA, which is near the 60 uA at which ``xmr3`` outruns the
hold-off. The bypass gate ``byp`` then swings between 0 and 0.8 V at about
5 MHz, with the pass gate following, until ``ctl`` rises and Mz takes over near
1 V. The limit itself is off during all of this (``nx`` at VSS).

The fix belongs in the bypass drive of ``ldo_comp``, for example a hold that
keeps the bypass closed once it has closed until ``ctl`` rises, and it needs the
drawn block to be redrawn and signed off again. It was not made in this change.
The datasheet states the behaviour under "Current limit".
