Error amplifier layout off the drawing grid
==========================================

Symptom
-------
The first layout of ``ldo_ota`` failed DRC with 80 Metal1 and 40 Via1 shapes
off the 5 nm drawing grid and one Metal2 shape under the minimum area of
0.144 um2 (``signoff run signoff/ldo_ota.toml --only drc,lvs``). LVS matched,
yet the extracted netlist held two nets named ``net_...`` that reached no
device.

Cause
-----
The NMOS rows and the vertical trunks are centred under the PMOS rows, and the
centre of a row width in um falls between grid points. Every shape drawn
relative to them inherited the offset. The Metal2 shape was the via of the vin
strap onto the right well tie, drawn beyond the end of the strap. The two
floating nets were the Metal1 bars that join the upper and lower substrate ties,
which stopped 0.08 um short of the ties' own Metal1. A wire that carries no
device does not change the LVS result, so only the net names showed it.

Fix
---
The layout script now rounds every rectangle, via and unit position to the
5 nm grid, runs the vin strap across both well ties and overlaps the side bars
with the ties' Metal1. The next run gave zero DRC errors, an LVS match and an
extracted netlist whose nets are all named ports or device nodes. You should
read the net names of ``build/extracted/ldo_ota.spice`` after any change to the
wiring, because LVS cannot see a dangling wire.
