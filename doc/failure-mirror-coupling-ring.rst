Ring from the coupling of the nulling mirror's straps
=====================================================

The first sign-off run with all three drawn blocks extracted missed
``climb_fall`` at ff_3v6_m40 with 23.8 mV. In the climb with a 24 kohm load
through a 10 us dip of VIN to 2.5 V, VOUT rang at about 5 MHz for 3 us after
the bypass had opened, with the pass gate swinging by 0.4 V. The same case
was quiet on the schematic, and on the revision before the pass array was
drawn (4.4 mV with a 4 ns step). With Magic's extraction of ``ldo_pass`` and a
20 ns step the ring was damped in the integration, and with a 4 ns step it
came out at 33 mV on both the raw and the merged netlist, so it was no
artefact of either.

Scratch runs of that case with single parasitic capacitors of the extracted
netlist set to zero found the cause. At light load ``nrep`` and ``zg``, the
input and output of the nulling mirror, sit behind about 80 kohm each. In the
redrawn ``ldo_comp`` their straps ran side by side across the block, with 10.8
fF between them, and ``nrep``, which had become a port, ran from the block's
left edge with 10 fF to vout and to ``ctl``. Without the nrep-zg capacitor
the largest fall in the case dropped from 57 to 5.7 mV, and with it doubled it
rose to 73 mV. The ring needs the drawn pass array as well. Either block alone
extracted gave at most 5.6 mV.

The straps of ``zg`` and ``nrep`` now lie between the static ``run_l`` and
``pbias``, and the strap of ``nrep`` covers the mirror alone, with its port
label at its end. The coupling of ``nrep`` to ``zg`` fell to 2.0 fF and to
vout to 1.1 fF. The case then gives at most 1.0 mV in the climb, and at most
3.1 mV from 8 to 20 us with a 4 ns step, against 4.4 mV on the revision before
the pass array was drawn. A mismatch sample of the regulation bench at the
same corner (sample 22), which had stopped with 'timestep too small' at
4.59 us in the same run, runs through with the redrawn block.

The row ``climb_fall`` ends its window where VOUT first reaches 98% of its
final value, and at ff_3v6_m40 most of the ring came after that. It was
caught in this run only because it began a little earlier. Reading the
waveforms of the climb bench beyond that point remains part of every change
to ``ldo_comp`` or ``ldo_pass``.
