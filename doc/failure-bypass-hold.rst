Bypass hold in its first form
=============================

The bypass of ``ldo_comp`` toggled at about 5 MHz during a light-load climb,
because ``xmr3`` barely outran its 0.5 uA hold-off sink once the pass current
had fallen back near 60 uA (``failure-recovery-bypass-toggle``). A latch now
keeps the switch closed once it has closed, until ``ctl`` rises, and run_l
clears it. Its first two forms failed in scratch runs of the ``climb`` and
``startup`` benches on the schematic.

Hold tripped against VSS
------------------------

The first hold sensed ``byp`` with an NMOS whose source sat at VSS, so it
tripped at one VT and then drove ``byp`` to vq at once. At that moment the
switch had barely begun to conduct, and ``nz`` still sat about 0.5 V below
VOUT, where Cc had pulled it when the pass gate first fell. The switch then
closed in a few nanoseconds and Cc took its charge from the 200 pF load.
``ramp_fall_mv`` rose from 0.34 to 18.8 mV at tt with 600 ohm.

The sensing NMOS now has its source at VOUT, like the switch, and is 4 um
long. It trips only once the switch conducts, so ``nz`` has already followed
VOUT when the hold takes over, and the fall at tt is 0.34 mV again.

Hold-off threshold at slow and cold
-----------------------------------

With 24 kohm at ss_3v0_m40 the soft-start ramp puts only about 36 uA into the
200 pF load, and the pass current stays near the 60 uA at which ``xmr3``
outruns its hold-off sink. ``byp`` then rose too slowly to trip the hold, the
switch stayed half open, Cc hung on ``nz`` for 3 us, and the hand-over to Mz
near 0.8 V gave a fall of 18.8 mV. The sink ``xmbsink`` is now 0.25 uA, so the
bypass closes at about 30 uA of pass current, and the fall at that corner is
1.4 mV.

Release that stalls the simulator
---------------------------------

With a 0.5 um pull-up in the hold, the release at ff_3v6_105 was a
regenerative snap with nothing but device capacitance on ``hold``, and
ngspice stopped with 'timestep too small' at 6.73 us. The pull-up is now 2 um
long, and the release completes at every corner.
