# ldo_comp layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import Unit, label, pcell, place, rect, row, snap, start, via, write  # noqa: E402

GDS = "build/gds/ldo_comp.gds"
start("ldo_comp")

# Wire widths, in um
CHANNEL_STRAP = 0.4
CHANNEL_PITCH = 0.8
STRAP = 0.5

# Device sizes
NULLING = ("pmosHV", 32, 0.5, 8)
FINGER = ("pmosHV", 5, 0.5, 1)
HOLD_SOURCE = ("pmosHV", 1, 8, 1)
CAP_DIODE = ("pmosHV", 1, 2, 1)
PULL_CAP = ("pmosHV", 4, 2, 1)
MIRROR = ("nmosHV", 1, 2, 1)
INVERTER = ("nmosHV", 2, 1, 1)
HOLD_SINK = ("nmosHV", 1, 4, 1)
CAP_SINK = ("nmosHV", 4, 4, 1)
RUN_HOLD = ("nmosHV", 1, 0.6, 1)
SWITCH = ("nmosHV", 5, 0.6, 1)

# Rows and channel, bottom to top
Y_RAIL = 0.0
Y_DEV = 1.7
Y_CHANNEL = 9.0
# zg and nrep, the mirror's output and input, are high-impedance at light load and sit between
# the static run_l and pbias, with nrep's strap over the mirror alone. Side by side, and with
# nrep's strap across the block, they coupled to each other and to vout by 10 to 14 fF, and the
# loop rang at 5 MHz in a 24 kohm climb through a VIN dip to 2.5 V at ff_3v6_m40.
NETS = ("zg", "run_l", "nrep", "pbias", "vout", "ctl", "byp", "hold", "nhold", "pcap", "nrep3", "nbyp",
        "nz", "gate")
PORTS = ("gate", "pbias", "run_l", "vout", "nrep", "byp", "nrep3")
INNER_PORTS = ("nrep",)
strap_y = {net: Y_CHANNEL + k * CHANNEL_PITCH for k, net in enumerate(NETS)}
taps = {net: [] for net in NETS}


def riser_to(net, x):
    via(x, strap_y[net])
    taps[net].append(x)


# Cc plates and the nulling trunk
X_TRUNK = 1.0
X_CAP = 0.6
Y_CAP = snap(strap_y["gate"] + 1.9)
CAP = 70.0
CAP_PITCH = CAP + 1.2

# Nulling device, bodies at VOUT
x_mz = X_TRUNK + 1.5
mz = Unit(*NULLING, x_mz, Y_DEV)

# Matched group at VOUT: dummy, xm11, xm10, dummy
vout_units = row([FINGER] * 4, mz.x0 + mz.width + 0.6, Y_DEV, 0.5)
vout_well = (mz.x0 - 0.62, vout_units[-1].x0 + vout_units[-1].width + 0.62)

# Group at vq: dummy, xmbcap, xmbcapd, xmhload, xmhpull, dummy
# xmhload copies xmbcapd, so the two sit side by side between devices of the same L.
VQ_ORDER = ("dummy", "cap", "capd", "hload", "hpull", "dummy")
x_vq = vout_well[1] + 1.8 + 0.62
vq_units = row([PULL_CAP if name == "cap" else CAP_DIODE for name in VQ_ORDER], x_vq, Y_DEV, 0.5)
vq_well = (x_vq - 0.62, vq_units[-1].x0 + vq_units[-1].width + 0.62)

# Hold-off source, alone at VIN
x_vin = vq_well[1] + 1.8 + 0.62
hold_source = Unit(*HOLD_SOURCE, x_vin, Y_DEV)
vin_well = (x_vin - 0.62, hold_source.x0 + hold_source.width + 0.62)

# NMOS mirror in common centroid: dummy, then A B C B A A B C B A, then dummy,
# with A = xmn1, B = xmn2 and C = xmn3
MIRROR_ORDER = ("dummy",) + tuple("ABCBAABCBA") + ("dummy",)
x_nmos = vin_well[1] + 1.2
mirror = row([MIRROR] * len(MIRROR_ORDER), x_nmos, Y_DEV, 0.32)

# Bypass drive and switch
x_next = mirror[-1].x0 + mirror[-1].width + 0.6
inverter = Unit(*INVERTER, x_next, Y_DEV)
hold = row([HOLD_SINK] * 3 + [CAP_SINK], inverter.x0 + inverter.width + 0.6, Y_DEV, 0.32)
run_hold = row([RUN_HOLD] * 2, hold[-1].x0 + hold[-1].width + 0.6, Y_DEV, 0.5)
switch = row([SWITCH] * 2, run_hold[-1].x0 + run_hold[-1].width + 0.6, Y_DEV, 0.5)
x_nmos_end = switch[-1].x0 + switch[-1].width

# Bypass resistor, turned to lie along the row
# Its PCell is drawn upright, so a quarter turn puts the l end (nbyp) on the left.
x_res = x_nmos_end + 1.6
res_length = 14.0
place(pcell("rppd", w="2u", l=f"{res_length:g}u", b="0"), x_res + res_length + 0.43, Y_DEV, 1)
res_left = x_res + 0.15
res_right = x_res + res_length + 0.71

# Wells, implants and thick oxide
wells = (vout_well, vq_well, vin_well)
pmos_groups = ([mz] + vout_units, vq_units, [hold_source])
y_top = Y_DEV + max(unit.height for units in pmos_groups for unit in units)
for left, right in wells:
    rect("NWell", left, Y_RAIL - 0.62, right, y_top + 0.62)
for units in pmos_groups:
    rect("pSD", units[0].x0 - 0.18, Y_DEV - 0.4, units[-1].x0 + units[-1].width + 0.18,
         Y_DEV + max(u.height for u in units) + 0.4)
rect("ThickGateOx", vout_well[0] - 0.5, Y_RAIL - 0.8, x_nmos_end + 0.8, y_top + 1.3)

# Well and substrate ties along the bottom
for left, right in wells:
    place(pcell("ntap1", w=f"{snap(right - left - 1.24):g}u", l="1u"), left + 0.62, Y_RAIL)
ptap_left = vin_well[1] + 0.62
ptap_width = snap(x_res + res_length + 1.2 - ptap_left)
place(pcell("ptap1", w=f"{ptap_width:g}u", l="1u"), ptap_left, Y_RAIL)
y_rail = Y_RAIL + 0.5

# Nulling device: sources down to the VOUT tie, drains on a strap over the fingers
y_drain = Y_DEV + mz.height / 2
for k in range(0, mz.ng + 1, 2):
    mz.column_out(k, y_rail)
for k in range(1, mz.ng + 1, 2):
    via(mz.column(k), y_drain)
rect("Metal2", X_TRUNK - 0.3, y_drain - STRAP / 2, mz.column(mz.ng - 1) + 0.3, y_drain + STRAP / 2)
riser_to("zg", mz.gate_to(strap_y["zg"]))

# VOUT group
for unit, name in zip(vout_units, ("dummy", "m11", "m10", "dummy")):
    unit.column_out(0, y_rail)
    if name == "dummy":
        unit.tie()
        continue
    drain = "zg" if name == "m10" else "ctl"
    if name == "m10":
        unit.diode()
    else:
        riser_to("zg", unit.gate_to(strap_y["zg"]))
    riser_to(drain, unit.column_out(1, strap_y[drain] + 0.1))
riser_to("vout", vout_units[-1].gate_to(strap_y["vout"]))

# vq group
for unit, name in zip(vq_units, VQ_ORDER):
    if name == "hpull":
        riser_to("nrep3", unit.column_out(0, strap_y["nrep3"] + 0.1))
    else:
        unit.column_out(0, y_rail)
    if name == "dummy":
        unit.tie()
        continue
    if name == "capd":
        unit.diode()
    else:
        gate = "hold" if name == "hpull" else "pcap"
        riser_to(gate, unit.gate_to(strap_y[gate]))
    drain = {"cap": "nrep3", "capd": "pcap", "hload": "hold", "hpull": "byp"}[name]
    riser_to(drain, unit.column_out(1, strap_y[drain] + 0.1))

# VIN group
hold_source.column_out(0, y_rail)
riser_to("nhold", hold_source.column_out(1, strap_y["nhold"] + 0.1))
riser_to("pbias", hold_source.gate_to(strap_y["pbias"]))

# NMOS mirror
mirror_nets = {"A": ("nrep", "nrep"), "B": ("zg", "nrep"), "C": ("ctl", "nrep")}
for unit, name in zip(mirror, MIRROR_ORDER):
    unit.column_out(0, y_rail)
    if name == "dummy":
        unit.tie()
        continue
    drain, gate = mirror_nets[name]
    riser_to(drain, unit.column_out(1, strap_y[drain] + 0.1))
    riser_to(gate, unit.gate_to(strap_y[gate]))

# Bypass drive: inverter, then the hold's sense, hold-off sink, its diode and the cap's sink
inverter.column_out(0, y_rail)
riser_to("byp", inverter.column_out(1, strap_y["byp"] + 0.1))
riser_to("ctl", inverter.gate_to(strap_y["ctl"]))
for unit, (source, drain, gate) in zip(hold, (("vout", "hold", "byp"), ("vss", "byp", "nhold"),
                                              ("vss", "nhold", "nhold"), ("vss", "pcap", "nhold"))):
    if source == "vout":
        riser_to("vout", unit.column_out(0, strap_y["vout"] + 0.1))
    else:
        unit.column_out(0, y_rail)
    riser_to(drain, unit.column_out(1, strap_y[drain] + 0.1))
    riser_to(gate, unit.gate_to(strap_y[gate]))

# Holds on run_l for nz and byp
for unit, drain in zip(run_hold, ("nz", "byp")):
    unit.column_out(0, y_rail)
    riser_to(drain, unit.column_out(1, strap_y[drain] + 0.1))
    riser_to("run_l", unit.gate_to(strap_y["run_l"]))

# Bypass switch and resistor
for unit in switch:
    riser_to("nbyp", unit.column_out(0, strap_y["nbyp"] + 0.1))
    riser_to("byp", unit.gate_to(strap_y["byp"]))
    riser_to("nz", unit.column_out(1, strap_y["nz"] + 0.1))
for x, net in ((res_left, "nbyp"), (res_right, "vout")):
    rect("Metal1", x - 0.1, Y_DEV + 1.0, x + 0.1, strap_y[net] + 0.1)
    riser_to(net, x)

# Nulling trunk from the drain strap to the Cc bottom plate
taps["nz"].append(X_TRUNK)
via(X_TRUNK, y_drain, "Metal2", "Metal5")
via(X_TRUNK, strap_y["nz"], "Metal2", "Metal5")
rect("Metal5", X_TRUNK - 0.5, y_drain - 0.3, X_TRUNK + 0.5, Y_CAP)

# Cc, two cells side by side with their bottom plates merged
for k in range(2):
    place(pcell("cmim", w=f"{CAP:g}u", l=f"{CAP:g}u"), X_CAP + k * CAP_PITCH, Y_CAP)

# Gate up to the top plates, at the seam between the cells
x_seam = snap(X_CAP + CAP + 0.6)
taps["gate"].append(x_seam)
via(x_seam, strap_y["gate"], "Metal2", "TopMetal1")
rect("TopMetal1", x_seam - 2.0, strap_y["gate"] - 0.82, x_seam + 2.0, Y_CAP + 2.0)

# Channel straps
x_left = X_TRUNK - 0.3
start = {net: x_left if net in PORTS and net not in INNER_PORTS else min(xs) - 0.3
         for net, xs in taps.items()}
for net, xs in taps.items():
    rect("Metal2", start[net], strap_y[net] - CHANNEL_STRAP / 2, max(xs) + 0.3,
         strap_y[net] + CHANNEL_STRAP / 2)

# Ports
for net in PORTS:
    y = strap_y[net]
    label(net, "Metal2", start[net], y - 0.2, start[net] + 0.4, y + 0.2)
for net, well in (("vq", vq_well), ("vin", vin_well)):
    label(net, "Metal1", well[0] + 1.0, Y_RAIL + 0.2, well[0] + 1.8, Y_RAIL + 0.8)
label("vss", "Metal1", ptap_left + 0.5, Y_RAIL + 0.2, ptap_left + 1.3, Y_RAIL + 0.8)

# Write the layout
write(GDS)
