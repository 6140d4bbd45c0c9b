Comparison node of the current limit above vq
=============================================

The first cut of ``ldo_limit`` compared the sense current with a PMOS load of
five bias units from VIN, on a node ``nx`` that also carried the PMOS diode of
the excess, whose source and well sit on vq. Below the limit the load lifts
``nx`` towards VIN, and the diode's drain then sat about 0.6 V above its well.
A scratch transient at tt with 50 uA, which split the input current by block,
showed 15.3 uA flowing from VIN into the block and 14.3 uA of it leaving into
vq through that junction. The ground current rose only by about 1 uA, because
the follower then delivered less, so no row saw it. A forward-biased junction
in a well also injects into the substrate as a vertical PNP.

The threshold is now an NMOS sink of five bias units below the replica, fed
from one bias unit through an NMOS mirror. ``nx`` rests near VSS below the
limit, an NMOS diode takes the excess, and a PMOS mirror on vq lifts the gate.
The same scratch split gives 4.0 uA from VIN and 0.46 uA from vq for the block,
and the overload bench at the five corners on the schematic still meets every
row (3.76 to 7.13 mA into the short).
