# ldo_pass layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import Unit, label, pcell, place, rect, snap, start, unit_width, via, write  # noqa: E402

GDS = "build/gds/ldo_pass.gds"
start("ldo_pass")

# Device sizes
FINGER = 5.0
L_PASS = 0.5
PASS_FINGERS = 25
PAIRS = 5
DUMMY = ("pmosHV", 2 * FINGER, L_PASS, 2)
CLAMP = ("pmosHV", 80, 0.5, 8)
FOLLOWER = ("nmosHV", 500, 0.6, 25)
DUMP = ("nmosHV", 2, 0.6, 1)
SEGMENTS = 15
SEGMENT = 64.0
CAP = 57.0

# Replicas at the right end of the middle rows: name, w, ng, drain, source
REPLICAS = {3: ("xmr", 5.0, 1, "nrep", "vq"), 4: ("xmr2", 10.0, 2, "nsense", "vq"),
            5: ("xmr3", 10.0, 2, "byp", "nrep3"), 6: ("xmsense", 5.0, 1, "nx", "vq")}

# Row spacing
# The two rows of a pair face each other across their gate bars, and pairs meet on vq.
GAP = 0.5
BAR_GAP = 1.1
PAIR_GAP = 0.6
PAIR_PITCH = 2 * FINGER + BAR_GAP + PAIR_GAP

# Via heights in a row, counted from the edge away from the gate bar
SOURCE_VIA = 1.25
DRAIN_VIA = 3.75
TIE_VIA = 0.45

# Floor plan
X_RES = 1.6
Y_RES = 61.5
RES_PITCH = 1.4
X_DUMP = 23.0
X_FOLLOW = 25.5
Y_FOLLOW = 62.0
X_PASS = 61.5
Y_ARRAY = 62.0
Y_CLAMP = 87.3
X_CLAMPS = (46.5, 35.3, 24.1)
X_CAP = 0.6
Y_CAP = 0.6
CAP_PITCH = CAP + 1.2
Y_TOP = 127.0

# TopMetal1 and TopVia1 rules, bus width
TM1_SPACE = 1.64
TV1_SIZE = 0.42
TV1_SPACE = 0.42
TV1_PITCH = TV1_SIZE + TV1_SPACE
TV1_IN_TM1 = 0.42
TV1_IN_M5 = 0.1
BUS = 8.0


def topvias(m5, tm1):
    """Fill the overlap of a Metal5 box and a TopMetal1 box with TopVia1."""
    x1 = max(m5[0] + TV1_IN_M5, tm1[0] + TV1_IN_TM1)
    x2 = min(m5[2] - TV1_IN_M5, tm1[2] - TV1_IN_TM1)
    y1 = max(m5[1] + TV1_IN_M5, tm1[1] + TV1_IN_TM1)
    y2 = min(m5[3] - TV1_IN_M5, tm1[3] - TV1_IN_TM1)
    columns = int((x2 - x1 + TV1_SPACE) / TV1_PITCH)
    rows = int((y2 - y1 + TV1_SPACE) / TV1_PITCH)
    if columns < 1 or rows < 1:
        raise RuntimeError(f"no room for TopVia1 in {m5} and {tm1}")
    x0 = snap((x1 + x2) / 2 - (columns * TV1_PITCH - TV1_SPACE) / 2)
    y0 = snap((y1 + y2) / 2 - (rows * TV1_PITCH - TV1_SPACE) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * TV1_PITCH, y0 + j * TV1_PITCH
            rect("TopVia1", x, y, x + TV1_SIZE, y + TV1_SIZE)


def box(layer, corners):
    """Draw a rectangle and return its corners."""
    rect(layer, *corners)
    return corners


# Row heights and bus edges
pass_width = unit_width(L_PASS, PASS_FINGERS)
dummy_width = unit_width(L_PASS, 2)
x_pass_end = X_PASS + pass_width
x_tap_left = X_PASS - GAP - dummy_width - 2.0
x_tap_right = x_pass_end + 2 * (GAP + dummy_width) + 1.0
row_y = []
for pair in range(PAIRS):
    y_a = Y_ARRAY + pair * PAIR_PITCH
    row_y += [y_a, y_a + FINGER + BAR_GAP]
y_array_top = row_y[-1] + FINGER
x_vq_bus = (X_PASS - 0.2 - TM1_SPACE - BUS, X_PASS - 0.2 - TM1_SPACE)
x_vout_bus = (x_pass_end + 2.0, x_pass_end + 2.0 + BUS)


def at(row, local):
    """World height of a local height in a row."""
    return row_y[row] + (local if row % 2 == 0 else FINGER - local)


def inside(unit, local):
    """World height of a local height in a unit, counted from its edge away from the gate bar."""
    return unit.y0 + (local if unit.side == "up" else unit.height - local)


# Draw the rows, even rows with the gate bar above and odd rows below
passes, replicas = [], {}
for row, y in enumerate(row_y):
    side = "up" if row % 2 == 0 else "down"
    unit = Unit("pmosHV", PASS_FINGERS * FINGER, L_PASS, PASS_FINGERS, X_PASS, y, side)
    passes.append(unit)

    # Take every column up to Metal5
    for k in range(PASS_FINGERS + 1):
        via(unit.column(k), at(row, SOURCE_VIA if k % 2 == 0 else DRAIN_VIA), "Metal1", "Metal5", 1, 2)

    # Add the replica and the end dummies
    x_right = x_pass_end + GAP
    if row in REPLICAS:
        name, w, ng, drain, source = REPLICAS[row]
        replica = Unit("pmosHV", w, L_PASS, ng, x_right, y, side)
        replicas[row] = replica
        x_right += replica.width + GAP
    left = Unit(*DUMMY, X_PASS - GAP - dummy_width, y, side)
    right = Unit(*DUMMY, x_right, y, side)
    for dummy, x_tap in ((left, x_tap_left + 0.5), (right, x_tap_right + 0.5)):
        dummy.tie()
        edge = dummy.column(0) if x_tap < dummy.x0 else dummy.column(2)
        rect("Metal1", x_tap, y, edge, y + FINGER)

# Run replica drains and xmr3's source out in Metal3
# Sources on vq reach the array's own straps in Metal5, as the pass fingers' do.
x_edge = x_vout_bus[1] + 1.0
replica_ports = []
for row, unit in replicas.items():
    name, w, ng, drain, source = REPLICAS[row]
    heights = [inside(unit, unit.height * (SOURCE_VIA if k % 2 == 0 else DRAIN_VIA) / FINGER)
               for k in range(ng + 1)]
    for k in range(ng + 1):
        upper = "Metal5" if k % 2 == 0 and source == "vq" else "Metal3"
        via(unit.column(k), heights[k], "Metal1", upper, 1, 2)
    lines = [(drain, heights[1], unit.column(1))]
    if source != "vq":
        lines.append((source, heights[0], unit.column(0)))
    for net, y, x in lines:
        rect("Metal3", x - 0.15, y - 0.15, x_edge, y + 0.15)
        replica_ports.append((net, y))

# Array well and implant
rect("NWell", x_tap_left - 0.62, Y_ARRAY - 0.62, x_tap_right + 1.62, y_array_top + 0.62)
rect("pSD", X_PASS - GAP - dummy_width - 0.18, Y_ARRAY - 0.4, x_tap_right - 0.82, y_array_top + 0.4)

# Tie the well at both ends of the rows
for x in (x_tap_left, x_tap_right):
    place(pcell("ntap1", w="1u", l=f"{y_array_top - Y_ARRAY:g}u"), x, Y_ARRAY)
    for row in range(len(row_y)):
        via(x + 0.5, at(row, TIE_VIA), "Metal1", "Metal5")

# Join the gate bars of each pair and strap them to the spine
x_spine = x_tap_left - 1.0
for pair in range(PAIRS):
    low, high = passes[2 * pair], passes[2 * pair + 1]
    rect("Metal1", low.bar.left, low.bar.bottom, low.bar.right, high.bar.top)
    y_gate = (low.bar.bottom + high.bar.top) / 2
    x_end = low.bar.right + 0.3
    for k in range(12):
        via(low.bar.left + 0.5 + k * (low.bar.width() - 1.0) / 11, y_gate)
    for row in (2 * pair, 2 * pair + 1):
        if row in replicas:
            bar = replicas[row].bar
            x, y = bar.center().x, passes[row].bar.center().y
            rect("Metal1", x - 0.3, min(bar.bottom, y - 0.1), x + 0.3, max(bar.top, y + 0.1))
            via(x, y)
            x_end = max(x_end, bar.right + 0.3)
    rect("Metal2", x_spine - 0.25, low.bar.bottom, x_end, high.bar.top)

# Strap the drains of each pair over its bars, and vq between pairs
for pair in range(PAIRS):
    low, high = 2 * pair, 2 * pair + 1
    m5 = box("Metal5", (X_PASS - 0.1, at(low, 2.8), x_pass_end + 0.1, at(high, 2.8)))
    tm1 = box("TopMetal1", (X_PASS - 0.2, at(low, 2.5 + TM1_SPACE / 2), x_vout_bus[1],
                            at(high, 2.5 + TM1_SPACE / 2)))
    topvias(m5, tm1)
vq_bands = [(at(0, -0.6), at(0, 2.2), at(0, -1.0), at(0, 2.5 - TM1_SPACE / 2))]
for pair in range(PAIRS - 1):
    high, next_low = 2 * pair + 1, 2 * pair + 2
    vq_bands.append((at(high, 2.2), at(next_low, 2.2),
                     at(high, 2.5 - TM1_SPACE / 2), at(next_low, 2.5 - TM1_SPACE / 2)))
last = len(row_y) - 1
vq_bands.append((at(last, 2.2), at(last, -0.6), at(last, 2.5 - TM1_SPACE / 2), at(last, -1.0)))
for m5_low, m5_high, tm1_low, tm1_high in vq_bands:
    m5 = box("Metal5", (x_tap_left, m5_low, x_tap_right + 1.0, m5_high))
    tm1 = box("TopMetal1", (x_vq_bus[0], tm1_low, x_vout_bus[0] - TM1_SPACE, tm1_high))
    topvias(m5, tm1)

# Run the vq bus up from the follower and the drain bus over the right ends
y_bus_low = Y_FOLLOW - 0.5
rect("TopMetal1", x_vq_bus[0], y_bus_low, x_vq_bus[1], Y_TOP)
rect("TopMetal1", x_vout_bus[0], at(0, -1.0), x_vout_bus[1], at(last, -1.0))

# Place the follower with vq in its lower half and VIN in its upper half
# Every column carries vias along its whole length, since a drain column takes 1.6 mA at 20 mA.
follower = Unit(*FOLLOWER, X_FOLLOW, Y_FOLLOW, "down")
x_follow_end = follower.x0 + follower.width
for k in range(FOLLOWER[3] + 1):
    x = follower.column(k)
    via(x, Y_FOLLOW + 9.95, "Metal1", "Metal2", 1, 47)
    rect("Metal2", x - 0.3, Y_FOLLOW + 0.25, x + 0.3, Y_FOLLOW + 19.75)
    via(x, Y_FOLLOW + (5.0 if k % 2 == 0 else 15.0), "Metal2", "Metal5", 1, 19)
vq_m5 = box("Metal5", (X_FOLLOW - 0.1, Y_FOLLOW + 0.2, x_follow_end + 0.1, Y_FOLLOW + 9.7))
vq_tm1 = box("TopMetal1", (X_FOLLOW - 0.4, y_bus_low, x_vq_bus[0] + 1.0, Y_FOLLOW + 10.0 - TM1_SPACE / 2))
topvias(vq_m5, vq_tm1)
vin_m5 = box("Metal5", (X_FOLLOW - 0.1, Y_FOLLOW + 10.3, x_follow_end + 0.1, Y_FOLLOW + 19.8))
vin_tm1 = box("TopMetal1", (X_FOLLOW - 0.4, Y_FOLLOW + 10.0 + TM1_SPACE / 2,
                            x_vq_bus[0] - TM1_SPACE, Y_TOP))
topvias(vin_m5, (vin_tm1[0], vin_tm1[1], vin_tm1[2], Y_FOLLOW + 20.5))

# Place the brown-out diode on the gate line
dump = Unit(*DUMP, X_DUMP, Y_FOLLOW, "down")
dump.diode()

# Tie the substrate below and above the follower
x_ptap = X_DUMP - 0.3
ptap_width = snap(x_follow_end + 0.3 - x_ptap)
y_ptap_low = Y_FOLLOW - 2.5
y_ptap_high = Y_FOLLOW + 21.0
for y in (y_ptap_low, y_ptap_high):
    place(pcell("ptap1", w=f"{ptap_width:g}u", l="1u"), x_ptap, y)
rect("Metal1", X_DUMP + 1.5, y_ptap_low + 0.5, X_DUMP + 1.9, y_ptap_high + 0.5)

# Draw the filter resistor in series segments
for k in range(SEGMENTS):
    place(pcell("rppd", w="0.5u", l=f"{SEGMENT:g}u", b="0"), X_RES + k * RES_PITCH, Y_RES)
for k in range(SEGMENTS - 1):
    x = X_RES + k * RES_PITCH
    y = Y_RES + SEGMENT + 0.13 if k % 2 == 0 else Y_RES - 0.43
    rect("Metal1", x + 0.02, y, x + RES_PITCH + 0.48, y + 0.3)
x_vf_end = X_RES + 0.25
y_vf_end = Y_RES - 0.28
x_vin_end = X_RES + (SEGMENTS - 1) * RES_PITCH + 0.25
y_vin_end = Y_RES + SEGMENT + 0.28

# Join the filter node to the caps, the diode and the follower gate
via(x_vf_end, y_vf_end, "Metal1", "TopMetal1")
rect("TopMetal1", x_vf_end - 0.82, Y_CAP + CAP - 2.0, x_vf_end + 0.82, y_vf_end)
y_vf = follower.bar.center().y
rect("Metal2", x_vf_end - 0.2, y_vf_end - 0.1, follower.bar.right, y_vf + 0.1)
via(dump.bar.center().x, y_vf)
for k in range(10):
    via(follower.bar.left + 0.5 + k * (follower.bar.width() - 1.0) / 9, y_vf)

# Bring VIN to the diode and the resistor
x_vin_line = dump.column(0)
via(x_vin_line, Y_FOLLOW + 1.0, "Metal1", "Metal3")
rect("Metal3", x_vin_line - 0.15, Y_FOLLOW + 0.8, x_vin_line + 0.15, y_vin_end + 0.15)
via(x_vin_end, y_vin_end, "Metal1", "Metal3")
x_vin_plate = X_FOLLOW + 1.0
rect("Metal3", x_vin_end - 0.15, y_vin_end - 0.15, x_vin_plate + 0.2, y_vin_end + 0.15)
via(x_vin_plate, y_vin_end, "Metal3", "TopMetal1")

# Place the filter caps and tie their bottom plates to vss
for k in range(2):
    place(pcell("cmim", w=f"{CAP:g}u", l=f"{CAP:g}u"), X_CAP + k * CAP_PITCH, Y_CAP)
x_seam = X_CAP + CAP + 0.6
rect("TopMetal1", x_seam - 2.0, Y_CAP + 0.15, x_seam + 2.0, Y_CAP + CAP - 0.15)
rect("Metal5", x_ptap + 0.5, Y_CAP + CAP, x_follow_end, y_ptap_low + 1.0)
for k in range(6):
    via(x_ptap + 1.5 + k * 5.0, y_ptap_low + 0.5, "Metal1", "Metal5")

# Place the clamp diodes, each in its own well tied to its source
clamps = []
for x0 in X_CLAMPS:
    unit = Unit(*CLAMP, x0, Y_CLAMP, "up")
    clamps.append(unit)
    y_tie = Y_CLAMP - 2.0
    place(pcell("ntap1", w=f"{unit.width:g}u", l="1u"), x0, y_tie)
    rect("NWell", x0 - 0.62, y_tie - 0.62, x0 + unit.width + 0.62, Y_CLAMP + CLAMP[1] / CLAMP[3] + 0.62)
    for k in range(0, CLAMP[3] + 1, 2):
        unit.column_out(k, y_tie + 0.5)
    for k in range(1, CLAMP[3] + 1, 2):
        unit.column_to(k, Y_CLAMP + 7.5)
    unit.diode()
y_clamp_drain = Y_CLAMP + 7.5
y_clamp_tie = Y_CLAMP - 1.5

# Chain the clamp drains to the next well and the last to the gate
for clamp, next_clamp in ((clamps[0], clamps[1]), (clamps[1], clamps[2])):
    x_gap = (next_clamp.x0 + next_clamp.width + clamp.x0) / 2
    rect("Metal2", x_gap - 0.2, y_clamp_drain - 0.3, clamp.x0 + clamp.width + 0.2, y_clamp_drain + 0.3)
    rect("Metal2", x_gap - 0.2, y_clamp_tie - 0.2, x_gap + 0.2, y_clamp_drain)
    x_tie = next_clamp.x0 + next_clamp.width / 2
    rect("Metal2", x_tie, y_clamp_tie - 0.2, x_gap + 0.2, y_clamp_tie + 0.2)
    via(x_tie, y_clamp_tie)
last_clamp = clamps[2]
rect("Metal2", last_clamp.x0 - 0.2, y_clamp_drain - 0.3, last_clamp.x0 + last_clamp.width + 0.2,
     y_clamp_drain + 0.3)
x_gate_tap = last_clamp.x0 + last_clamp.width / 2
via(x_gate_tap, y_clamp_drain, "Metal2", "Metal3")
via(x_spine, y_clamp_drain, "Metal2", "Metal3")
rect("Metal3", x_gate_tap - 0.2, y_clamp_drain - 0.2, x_spine + 0.2, y_clamp_drain + 0.2)
via(clamps[0].x0 + clamps[0].width - 0.8, y_clamp_tie, "Metal1", "TopMetal1")

# Run the gate spine to the top edge
rect("Metal2", x_spine - 0.25, passes[0].bar.bottom, x_spine + 0.25, Y_TOP)

# Cover the transistors and ties with thick oxide
rect("ThickGateOx", x_ptap - 0.4, y_ptap_low - 0.6, x_tap_right + 2.3, y_array_top + 1.3)

# Label the ports
label("vin", "TopMetal1", vin_tm1[0] + 4.0, Y_TOP - 1.0, vin_tm1[0] + 5.0, Y_TOP - 0.2)
label("vq", "TopMetal1", x_vq_bus[0] + 3.0, Y_TOP - 1.0, x_vq_bus[0] + 4.0, Y_TOP - 0.2)
label("gate", "Metal2", x_spine - 0.25, Y_TOP - 0.6, x_spine + 0.25, Y_TOP)
y_vout = (at(0, -1.0) + at(last, -1.0)) / 2
label("vout", "TopMetal1", x_vout_bus[0] + 3.0, y_vout - 0.5, x_vout_bus[0] + 4.0, y_vout + 0.5)
for net, y in replica_ports:
    label(net, "Metal3", x_edge - 0.4, y - 0.15, x_edge, y + 0.15)
label("vss", "Metal1", x_ptap + 10.0, y_ptap_low + 0.2, x_ptap + 11.0, y_ptap_low + 0.8)

write(GDS)
