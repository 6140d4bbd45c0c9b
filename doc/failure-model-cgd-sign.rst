Negative Cgd of the pass device in the loop model
=================================================

The pass device was redrawn from 100 fingers of 12.5 um to 250 fingers of
5 um, so that every replica is one or two of its own fingers. The model bench
then stopped at every corner on the schematic: ``pass: Cgd comes out as
-5.77e-13, which is not positive`` at tt, and -0.46 to -0.69 pF at the other
corners.

The model reads Cgd as the imaginary part of the drain current per volt on
the gate at 1 MHz, less the current that vq's own move brings. A scratch copy
of the same block run at tt with only the finger count put back to 100 gave
+0.59 pF. With 250 fingers the current per volt on vq with the gate held gained
a capacitive part of 1.31 pF (from -0.03 pF), and what is left for Cgd turned
negative. A charge-based MOS model gives a saturated device a negative
drain-side transcapacitance from the channel, which the overlap normally
outweighs, so the sign of this reading is not a fault of the circuit.

The model now takes Cgd with its sign, and only a value that is not finite
is refused. It still uses one reciprocal capacitor from gate to drain. In the
``model`` bench on the schematic its phase margin then agrees with the
transistors within 0.98 deg at tt, 0.02 deg at ss_3v0_m40 and 1.94 deg at
ff_3v6_105 (0.09 to 0.28 deg with 12.5 um fingers), against the 5 deg of
``model_agreement``.
