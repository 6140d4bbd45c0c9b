# ldo_ota layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import Unit, label, pcell, place, rect, row, row_width, snap, start, via, write  # noqa: E402

GDS = "build/gds/ldo_ota.gds"
start("ldo_ota")

# Wire widths and the pitch of gate straps
STRAP = 0.5
CHANNEL_STRAP = 0.4
CHANNEL_PITCH = 0.8
TRUNK = 0.5


def strap(layer, x1, x2, y, width):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def trunk(x, y1, y2, stops):
    rect("Metal3", x - TRUNK / 2, y1 - 0.2, x + TRUNK / 2, y2 + 0.2)
    for y in stops:
        via(x, y, "Metal2", "Metal3")


# Device sizes
PAIR = ("pmosHV", 20, 1, 2)
MIRROR = ("pmosHV", 40, 2, 4)
MIRROR_END = ("pmosHV", 10, 2, 1)
SOURCE = ("pmosHV", 10, 2, 1)
FOLD = ("pmosHV", 2, 2, 1)
SENSE = ("nmosHV", 0.8, 2, 1)
OFF = ("pmosHV", 16, 0.5, 2)
LOAD = ("nmosHV", 12, 3, 1)
ROW_GAP = 0.5
SMALL_GAP = 0.32

# Rows, bottom to top, each gap sized for the gate bars and straps it holds
# The vq well runs from the band to mirror row B and the VIN well from the fold row up. Y_F
# leaves 1.9 um of p-well between them, where wells on different nets need 1.8 um.
Y_PTAP_LOW = 0.0
Y_N0 = 2.0
Y_N1 = 18.4
Y_PTAP_HIGH = 31.4
Y_BAND = 34.0
Y_SENSE_B = 36.0
Y_MA = 44.6
Y_MB = 56.5
Y_F = 70.0
Y_T = 74.0
Y_A = 84.8
Y_B = 98.4
X_ROW = 2.0

# Row width, set by the wider of the pair and mirror rows at the least gap
PAIR_ROW = [PAIR] * 8
MIRROR_ROW = [MIRROR_END, MIRROR, MIRROR, MIRROR_END]
TAIL_ROW = [SOURCE] * 5
SMALL_ROW = [FOLD] * 6
width = max(row_width(PAIR_ROW, ROW_GAP), row_width(MIRROR_ROW, ROW_GAP))
x_right = snap(X_ROW + width)
width = x_right - X_ROW
x_mid = snap(X_ROW + width / 2)

# Band: fold mirror on the substrate at the left, gate pull-up in the vq well at the right
# The mirror's 1.2:1 takes 0.8 um fingers, six for xmsensem (out) and five for xmsensed
# (diode), in two rows that face each other. Two rows cannot give 6:5 one common centroid.
# Each row is therefore symmetric about the same vertical axis, with four and two in row A and
# two and three in row B, which leaves the two centroids about 0.5 um apart vertically.
SENSE_A = ("dummy", "out", "diode", "out", "out", "diode", "out", "dummy")
SENSE_B = ("dummy", "diode", "out", "diode", "out", "diode", "dummy")
width_a = row_width([SENSE] * len(SENSE_A), SMALL_GAP)
width_b = row_width([SENSE] * len(SENSE_B), SMALL_GAP)
sense_a = row([SENSE] * len(SENSE_A), X_ROW, Y_BAND, SMALL_GAP)
sense_b = row([SENSE] * len(SENSE_B), X_ROW + (width_a - width_b) / 2, Y_SENSE_B, SMALL_GAP, "down")
off_unit = Unit(*OFF, x_right - row_width([OFF], 0), Y_BAND)

# Mirror rows, spread over the row width
mirror_gap = (width - row_width(MIRROR_ROW, 0)) / 3
mirror_a = row(MIRROR_ROW, X_ROW, Y_MA, mirror_gap)
mirror_b = row(MIRROR_ROW, X_ROW, Y_MB, mirror_gap, "down")

# Fold row and tail row, centred on the trunks
fold_units = row(SMALL_ROW, snap(x_mid - row_width(SMALL_ROW, SMALL_GAP) / 2), Y_F, SMALL_GAP)
tail_units = row(TAIL_ROW, snap(x_mid - row_width(TAIL_ROW, ROW_GAP) / 2), Y_T, ROW_GAP, "down")

# Input pair rows
pair_gap = (width - row_width(PAIR_ROW, 0)) / 7
pair_a = row(PAIR_ROW, X_ROW, Y_A, pair_gap)
pair_b = row(PAIR_ROW, X_ROW, Y_B, pair_gap, "down")

# NMOS loads and outputs, centred under the rows
LOAD_ROW = [LOAD] * 7
load_width = row_width(LOAD_ROW, 0.32)
x_load = snap(x_mid - load_width / 2)
loads_0 = row(LOAD_ROW, x_load, Y_N0, 0.32)
loads_1 = row(LOAD_ROW, x_load, Y_N1, 0.32, "turned")

# Wells, implants and thick oxide
x_tap_left = X_ROW - 2.0
x_tap_right = x_right + 1.0
pair_height = PAIR[1] / PAIR[3]
mirror_height = MIRROR[1] / MIRROR[3]
y_vq_top = Y_MB + mirror_height + 0.8
y_well_top = Y_B + pair_height + 0.45
rect("NWell", x_tap_left - 0.7, Y_MA - 0.8, x_tap_right + 1.7, y_vq_top)
rect("NWell", off_unit.x0 - 0.8, Y_BAND - 0.7, x_tap_right + 1.7, Y_MA)
rect("NWell", x_tap_left - 0.7, Y_F - 0.8, x_tap_right + 1.7, y_well_top + 0.8)
for units in ([off_unit], mirror_a, mirror_b, fold_units, tail_units, pair_a, pair_b):
    y0 = min(u.y0 for u in units)
    y1 = max(u.y0 + u.height for u in units)
    rect("pSD", units[0].x0 - 0.3, y0 - 0.6, units[-1].x0 + units[-1].width + 0.3, y1 + 0.6)
rect("ThickGateOx", x_tap_left - 1.2, Y_PTAP_LOW - 0.8, x_tap_right + 2.2, y_well_top + 1.3)

# Well ties at both ends of the PMOS rows, vq below and VIN above
for x, y0 in ((x_tap_left, Y_MA), (x_tap_right, Y_BAND)):
    place(pcell("ntap1", w="1u", l=f"{Y_MB + mirror_height - y0:g}u"), x, y0)
for x in (x_tap_left, x_tap_right):
    place(pcell("ntap1", w="1u", l=f"{Y_B + pair_height - Y_F:g}u"), x, Y_F)

# Substrate ties above and below the NMOS rows
x_ptap = x_load - 1.0
ptap_width = load_width + 2.0
for y in (Y_PTAP_LOW, Y_PTAP_HIGH):
    place(pcell("ptap1", w=f"{ptap_width:g}u", l="1u"), x_ptap, y)
for x in (x_ptap - 0.6, x_ptap + ptap_width - 0.5):
    rect("Metal1", x, Y_PTAP_LOW + 0.1, x + 1.1, Y_PTAP_HIGH + 0.9)


def well_strap(y):
    """Run a supply strap across the row and onto both well ties."""
    strap("Metal2", x_tap_left, x_tap_right + 1.0, y, STRAP)
    for x in (x_tap_left + 0.5, x_tap_right + 0.5):
        via(x, y)


def bridge(units, y0, height):
    """Join the end dummies of a row to the well ties in Metal1."""
    for unit, x_tap in ((units[0], x_tap_left + 0.5), (units[-1], x_tap_right + 0.5)):
        rect("Metal1", x_tap, y0, unit.column(0 if x_tap < unit.x0 else unit.ng), y0 + height)


# Band straps
# Row A has nfold under it and nsense over it, and row B nsense over it and nfold and its own
# VSS strap above it. The two nsense straps meet past the rows' right end.
x_edge = x_tap_left - 1.0
a_nfold, a_nsense = Y_BAND - 0.8, Y_BAND + 0.4
b_nsense, b_nfold, b_vss = Y_SENSE_B + 0.4, Y_SENSE_B + 1.6, Y_SENSE_B + 2.4
b_vq, b_gate = Y_BAND + 1.5, Y_BAND + 5.6
x_sense_end = sense_a[-1].x0 + sense_a[-1].width
x_join = x_sense_end + 0.5
strap("Metal2", x_edge, x_join + 0.2, a_nsense, CHANNEL_STRAP)
strap("Metal2", sense_b[0].x0, x_join + 0.2, b_nsense, CHANNEL_STRAP)
rect("Metal2", x_join - 0.2, a_nsense, x_join + 0.2, b_nsense)
strap("Metal2", X_ROW, x_sense_end, a_nfold, CHANNEL_STRAP)
strap("Metal2", sense_b[0].x0, sense_b[-1].x0 + sense_b[-1].width, b_nfold, CHANNEL_STRAP)
strap("Metal2", x_ptap - 0.6, sense_b[-1].x0 + sense_b[-1].width, b_vss, STRAP)
rect("Metal1", x_ptap - 0.6, Y_PTAP_HIGH, x_ptap - 0.1, b_vss + STRAP / 2)
via(x_ptap - 0.35, b_vss)
strap("Metal2", off_unit.x0, x_tap_right + 1.0, b_vq, STRAP)
via(x_tap_right + 0.5, b_vq)
strap("Metal2", x_mid + 5.5, off_unit.column(1) + 0.3, b_gate, STRAP)

# Gate straps above the band
bar_band = Y_BAND + OFF[1] / OFF[3] + 0.45
c_gate, c_run = (bar_band + 0.5 + k * CHANNEL_PITCH for k in range(2))
strap("Metal2", x_mid + 5.5, x_tap_right + 2.0, c_gate, CHANNEL_STRAP)
strap("Metal2", x_tap_left - 1.0, off_unit.x0 + 1.5, c_run, CHANNEL_STRAP)

# Fold mirror, row A, sources down to the substrate tie
vss_high = Y_PTAP_HIGH + 0.5
for unit, name in zip(sense_a, SENSE_A):
    unit.column_out(0, vss_high)
    if name == "dummy":
        unit.tie()
        continue
    if name == "diode":
        unit.column_to(1, a_nsense)
    else:
        via(unit.column_out(1, a_nfold - 0.1), a_nfold)
    unit.gate_to(a_nsense, upper="Metal2")

# Fold mirror, row B, sources up to its VSS strap
for unit, name in zip(sense_b, SENSE_B):
    via(unit.column_out(0, b_vss + 0.1), b_vss)
    if name == "dummy":
        unit.tie()
        continue
    if name == "diode":
        unit.column_to(1, b_nsense)
    else:
        via(unit.column_out(1, b_nfold + 0.1), b_nfold)
    unit.gate_to(b_nsense, upper="Metal2")

# Gate pull-up, sources on vq
off_unit.column_to(0, b_vq)
off_unit.column_to(1, b_gate)
off_unit.column_to(2, b_vq)
off_unit.gate_to(c_run, upper="Metal2")

# Mirror straps, each row over its own units, and the gate strap between the rows
mirror_straps = {}
for y0 in (Y_MA, Y_MB):
    ys = {"vq": y0 + 1.5, "nmir": y0 + 5.0, "gate": y0 + 8.5}
    well_strap(ys["vq"])
    for name in ("nmir", "gate"):
        strap("Metal2", X_ROW, x_right, ys[name], STRAP)
    mirror_straps[y0] = ys
m_nmir = Y_MA + mirror_height + 0.45 + 0.5
strap("Metal2", X_ROW, x_right, m_nmir, CHANNEL_STRAP)

# Mirror in common centroid: row A is dummy, xmmir1, xmmir2, dummy, and row B swaps
# the two devices
for units, y0, names in ((mirror_a, Y_MA, ("dummy", "nmir", "gate", "dummy")),
                         (mirror_b, Y_MB, ("dummy", "gate", "nmir", "dummy"))):
    ys = mirror_straps[y0]
    for unit, name in zip(units, names):
        if name == "dummy":
            unit.tie()
            continue
        for k in range(unit.ng + 1):
            unit.column_to(k, ys["vq"] if k % 2 == 0 else ys[name])
        unit.gate_to(m_nmir, upper="Metal2")
    bridge(units, y0, mirror_height)

# Fold straps: vin and nfold over the row, nlim and tail below it
f_vin, f_nfold = Y_F + 0.55, Y_F + 1.45
f_tail, f_nlim = Y_F - 0.9, Y_F - 1.7
x_nfold = x_mid - 7.5
well_strap(f_vin)
strap("Metal2", x_nfold - 0.5, fold_units[-1].x0 + fold_units[-1].width, f_nfold, CHANNEL_STRAP)
strap("Metal2", x_mid - 3.0, x_mid + 3.0, f_tail, CHANNEL_STRAP)
strap("Metal2", x_mid - 3.0, x_mid + 3.0, f_nlim, CHANNEL_STRAP)

# Fold pair in common centroid: dummy, foldd, foldm, foldm, foldd, dummy
for unit, name in zip(fold_units, ("dummy", "diode", "out", "out", "diode", "dummy")):
    if name == "dummy":
        unit.tie()
        unit.column_to(0, f_vin)
        unit.column_to(1, f_vin)
        continue
    if name == "diode":
        unit.column_to(0, f_vin)
        unit.column_to(1, f_nfold)
    else:
        for k, y in ((0, f_nlim), (1, f_tail)):
            via(unit.column_out(k, y - 0.1), y)
    unit.gate_to(f_nfold, upper="Metal2")

# Straps over the tail row and the bias strap under it
s_vin, s_tail, s_nlim = (Y_T + d for d in (0.6, 5.5, 7.0))
well_strap(s_vin)
for y in (s_tail, s_nlim):
    strap("Metal2", X_ROW, x_right, y, STRAP)
c_pbias = Y_T - 0.45 - 0.5
strap("Metal2", x_tap_left - 1.0, x_right, c_pbias, CHANNEL_STRAP)

# Tail: dummy, xmlim, xmtail, xmlim, dummy
for unit, role in zip(tail_units, ("dummy", "lim", "tail", "lim", "dummy")):
    unit.column_to(0, s_vin)
    if role == "dummy":
        unit.tie()
        unit.column_to(1, s_vin)
        continue
    unit.column_to(1, s_nlim if role == "lim" else s_tail)
    unit.gate_to(c_pbias, upper="Metal2")

# Input pair straps, each row over its own units
pair_straps = {}
for units, y0 in ((pair_a, Y_A), (pair_b, Y_B)):
    ys = {"tail": y0 + 1.5, "nref": y0 + 5.0, "nfb": y0 + 8.5}
    for y in ys.values():
        strap("Metal2", X_ROW, x_right, y, STRAP)
    pair_straps[y0] = ys

# Gate straps between the pair rows
bar_high = Y_A + pair_height + 0.45
g_ref, g_ss, g_fb = (bar_high + 0.5 + k * CHANNEL_PITCH for k in range(3))
for y in (g_ref, g_ss, g_fb):
    strap("Metal2", x_tap_left - 1.0, x_right, y, CHANNEL_STRAP)

# Input pair in common centroid: row A is dummy, ref, ss, fb, fb, ss, ref, dummy,
# and row B swaps ref and fb
gates = {"ref": g_ref, "ss": g_ss, "fb": g_fb}
drains = {"ref": "nref", "ss": "nref", "fb": "nfb"}
for units, y0, order, fraction in ((pair_a, Y_A, ("ref", "ss", "fb"), 0.0),
                                   (pair_b, Y_B, ("fb", "ss", "ref"), 1.0)):
    names = ("dummy",) + order + order[::-1] + ("dummy",)
    ys = pair_straps[y0]
    for unit, name in zip(units, names):
        if name == "dummy":
            unit.tie()
            continue
        unit.column_to(0, ys["tail"])
        unit.column_to(2, ys["tail"])
        unit.column_to(1, ys[drains[name]])
        unit.gate_to(gates[name], fraction, upper="Metal2")
    bridge(units, y0, pair_height)

# NMOS straps between the two rows
n_bar = Y_N0 + LOAD[1] / LOAD[3] + 0.40
n_nref, n_nfb, n_nmir, n_gate = (n_bar + 0.5 + k * CHANNEL_PITCH for k in range(4))
for y in (n_nref, n_nfb, n_nmir, n_gate):
    strap("Metal2", x_load, x_load + load_width, y, CHANNEL_STRAP)

# NMOS rows: the outputs interdigitated 1:4 about the loads
# Row 0 is dummy, out1, out2, load1, out2, out1, dummy, and row 1 swaps the pairs.
nmos = {"out1": ("nmir", "nref"), "out2": ("gate", "nfb"),
        "load1": ("nref", "nref"), "load2": ("nfb", "nfb")}
n_straps = {"nref": n_nref, "nfb": n_nfb, "nmir": n_nmir, "gate": n_gate}
for units, names, vss_y in (
        (loads_0, ("dummy", "out1", "out2", "load1", "out2", "out1", "dummy"), Y_PTAP_LOW + 0.5),
        (loads_1, ("dummy", "out2", "out1", "load2", "out1", "out2", "dummy"), vss_high)):
    for unit, name in zip(units, names):
        unit.column_out(0, vss_y)
        if name == "dummy":
            unit.tie()
            continue
        drain, gate = nmos[name]
        y = n_straps[drain]
        x = unit.column_out(1, y + (0.1 if y > unit.y0 else -0.1))
        via(x, y)
        unit.gate_to(n_straps[gate], 0.15, upper="Metal2")

# Vertical trunks
trunk(x_nfold, a_nfold, f_nfold, (a_nfold, b_nfold, f_nfold))
trunk(x_mid - 6.0, n_nref, pair_straps[Y_B]["nref"],
      (n_nref, pair_straps[Y_A]["nref"], pair_straps[Y_B]["nref"]))
trunk(x_mid - 3.0, n_nfb, pair_straps[Y_B]["nfb"],
      (n_nfb, pair_straps[Y_A]["nfb"], pair_straps[Y_B]["nfb"]))
trunk(x_mid, f_tail, pair_straps[Y_B]["tail"],
      (f_tail, s_tail, pair_straps[Y_A]["tail"], pair_straps[Y_B]["tail"]))
trunk(x_mid + 1.5, f_nlim, s_nlim, (f_nlim, s_nlim))
trunk(x_mid + 3.0, n_nmir, mirror_straps[Y_MB]["nmir"],
      (n_nmir, mirror_straps[Y_MA]["nmir"], m_nmir, mirror_straps[Y_MB]["nmir"]))
trunk(x_mid + 6.0, n_gate, mirror_straps[Y_MB]["gate"],
      (n_gate, b_gate, c_gate, mirror_straps[Y_MA]["gate"], mirror_straps[Y_MB]["gate"]))

# Ports
for name, y in (("pbias", c_pbias), ("run_h", c_run), ("ref", g_ref), ("ss", g_ss), ("fb", g_fb)):
    label(name, "Metal2", x_edge, y - 0.2, x_edge + 0.4, y + 0.2)
label("nsense", "Metal2", x_edge, a_nsense - 0.2, x_edge + 0.4, a_nsense + 0.2)
label("gate", "Metal2", x_tap_right + 1.6, c_gate - 0.2, x_tap_right + 2.0, c_gate + 0.2)
label("vq", "Metal1", x_tap_left + 0.1, Y_MB, x_tap_left + 0.9, Y_MB + 1.0)
label("vin", "Metal1", x_tap_left + 0.1, Y_B, x_tap_left + 0.9, Y_B + 1.0)
label("vss", "Metal1", x_ptap + 0.1, Y_PTAP_LOW + 0.1, x_ptap + 1.0, Y_PTAP_LOW + 0.9)

# Write the layout
write(GDS)
