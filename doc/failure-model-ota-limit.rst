Current limit in the model's OTA run
====================================

The OTA and pass-device runs of the ``model`` bench were given ``ldo_limit`` on
the gate, so that the model's gate capacitance would include it. The next whole
run lost every model row at ff_3v6_105 and one more corner. The OTA run sweeps
the input until the gate crosses the mirror's own node, and on the way the gate
falls far enough to drive the pass device past its limit. The limit then lifted
the gate, and it never crossed the mirror's voltage.

The limit is off everywhere in the model's range, and its devices add an
estimated 30 fF to the gate, against the 150 fF of wire estimated there. Both
block runs now leave it out, while the model's whole-loop comparison run keeps
it. A run of the ``model`` bench at ff_3v6_105 then met its three rows again
(0.42 deg, 0.09% and 0.89 mV).
