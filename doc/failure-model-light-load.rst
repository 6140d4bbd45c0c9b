Loop model at light load, and its block runs
============================================

Symptom
-------
The first form of the model agreed with the transistors within 0.5 deg of phase
margin at 2 mA at every corner, but fell 3.7 to 4.5 deg short of them at 50 uA
(``signoff sim records/ldo_model_sweep.toml model_sweep`` at each corner, extracted
core). At ss_3v0_105 it gave 66.8 deg against 71.1 deg.

Its balance run also failed at ss_3v0_m40. After ``alterparam`` and ``reset`` the
operating point converged, without a warning, to a state with the pass gate at
0.32 V and fb several volts below ground.

Cause
-----
The model took C1 at 1 kHz. At light load the pass gate sits high, and the
three clamp diodes of ``ldo_pass`` carry far less than a microampere. Their
capacitance reaches the gate only through their own small conductance, so it
fades above a few hundred kilohertz. At 50 uA the gate capacitance of the OTA's
block run fell from 1.93 pF at 300 kHz to 1.63 pF at 2 MHz (ff_3v6_105). The
model therefore placed the non-dominant poles too low near a 2 MHz crossover.

The pass device's block run first fed VIN through the benches' 0.2 ohm source
resistance. Its gate servo then settled with the gate at -71 V, the clamp
diodes pulling VIN down to 1.2 V, and the pass device short of its current.
Later, with the balance taken from a sweep, the first point of the sweep at tt
and 200 uA did not converge (fb at 263 V), which gave the script a second,
false crossing of the gate and the mirror's node.

The balance run closed a servo on fb through an inductor, with a target that
moved with the mirror's own node, and started from the node guesses alone.

The model also added the gate's estimated wire capacitor (150 fF) to C1,
although the OTA's block run already carries it on the gate, so it was
counted twice.

Fix
---
C1 is now read at 2 MHz, near the lowest crossover of the loop, after taking off
the Miller branch of Cc and Mz as the pass run measured it. r1 and the DC gain
are still read at 1 kHz. The remaining difference is at most 1.6 deg below the
transistors, at 50 uA, and the model lies above them only at ff_3v6_m40 from
1 to 2 mA, by at most 0.28 deg. The model leaves out the adaptive tail's
path through the mirror, which adds conductance at the gate above 1 MHz.

C1 now comes from the OTA's run alone, with its wire load. The pass and OTA
block runs take VIN straight from the source, since the model
holds no source resistance either.

The mirror's balance now comes from a DC sweep of the servo's gate target over
0.6 V either side of the load point in 2 mV steps, in which each point starts
from the last. The script leaves out the points where the gate misses the servo's
target, takes the one crossing of the gate and the mirror's node, and refuses
a sweep with none or several. Every block state is also checked against
the pass run (gate voltage, pass current, bias current, ss above VREF).

The record in ``doc/model_sweep.rst`` shows the result at every corner and load.
