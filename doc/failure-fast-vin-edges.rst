Pass gate and lock-out node on fast edges
=========================================

Symptom
-------
The same reading showed two faults on fast edges (scratch runs of the whole IP
on the schematic):

- A 10 us VIN dip from 3.3 V to 0 with 100 ns edges at ss_3v0_m40 lifted VOUT to
  0.46 V while ``ok`` and ``run_h`` were still low.
- A 1 us EN low pulse drove the lock-out node uvb to -0.81 to -0.96 V at every
  corner. It stayed there while EN was low, which put up to 4.2 V from gate to
  drain on ``xmuvload`` (ff_3v6_m40) and forward-biased the drain of
  ``xmuvcmp``.

Cause
-----
``xmoff`` (2 um) could not lift the pass gate as fast as VIN, against the pass
device's gate capacitance and Cc, so the pass device conducted before the OTA
was released. When EN fell, ``xmuvoff`` emptied uvs within nanoseconds and the
gate capacitance of ``xmuvcmp`` pulled the small uvb node down, with nothing to
pull it back while the bias was off.

Fix
---
``xmoff`` is now 16 um in two fingers, and ``xmuvclr`` holds uvb at ground from
``en_l``.

Results
-------
Scratch runs with the extracted core: the 100 ns dip to 0 lifts VOUT to 94 mV
(ss_3v0_m40), and uvb falls to -0.11 V (ff_3v6_m40) and -0.13 V (ff_3v6_105)
during the EN pulse. With EN low every PMOS mirror of pbias still sees up to VIN
from gate to drain, since pbias is held at VIN and the drains rest near ground.
The residual bump on fast VIN edges is listed in ``signoff/pending``.
