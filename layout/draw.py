# Shared drawing primitives

import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "EXTBlock": (111, 0), "TopVia1": (125, 0),
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Metal4": (50, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "Metal5": (67, 0), "Metal5.pin": (67, 2), "Metal5.text": (67, 25),
    "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
GRID = 0.005

# Column pitch of the kit's MOS PCells is L + COLUMN, and the active area runs
# EDGE beyond the outer fingers in all; both are read from the PCells' output.
COLUMN = 0.38
EDGE = 0.30

layout = None
top = None
index = {}
variants = {}


def start(name):
    """Open a new layout with one top cell, which every primitive below draws into."""
    global layout, top
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)
    index.clear()
    index.update({layer: layout.layer(*pair) for layer, pair in LAYERS.items()})
    variants.clear()
    return top


def write(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
    box = top.dbbox()
    print(f"{top.name}: {box.width():.2f} um x {box.height():.2f} um written to {path}")
    return box


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no {name} in SG13_dev; set KLAYOUT_PATH to the kit's klayout folder")
        variants[key] = cell
    return variants[key]


def place(cell, x, y, rotation=0, mirror=False):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, mirror, snap(x), snap(y))))


def via(x, y, bottom="Metal1", upper="Metal2", columns=1, rows=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows), x, y)

    # Pad the stack's inner metals up to their minimum area
    # The kit's stack draws them 0.2 um wide, and the Metal5 under a TopVia1 is large enough already.
    inner = METALS[METALS.index(bottom) + 1:METALS.index(upper)]
    half_x = 0.2 + (columns - 1) * 0.205
    half_y = 0.2 + (rows - 1) * 0.205
    for layer in inner:
        if layer == "Metal5" and upper == "TopMetal1":
            continue
        rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)


def label(name, layer, x1, y1, x2, y2):
    rect(layer + ".pin", x1, y1, x2, y2)
    centre = pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2))
    for purpose in (".pin", ".text"):
        top.shapes(index[layer + purpose]).insert(pya.DText(name, centre))


def unit_width(l, ng):
    return ng * (l + COLUMN) + EDGE


class Unit:
    """One PCell transistor with its gate contact bar, placed so that its
    active area spans x0 to x0 + width and y0 to y0 + height.

    side "up" puts the gate bar above the active area, "down" below it,
    and "turned" below it with the columns mirrored left to right.
    """

    def __init__(self, kind, w, l, ng, x0, y0, side="up"):
        x0, y0 = snap(x0), snap(y0)
        self.kind, self.l, self.ng = kind, l, ng
        self.height = w / ng
        self.width = unit_width(l, ng)
        if side == "up":
            self.trans = pya.DTrans(0, False, x0, y0)
        elif side == "down":
            self.trans = pya.DTrans(0, True, x0, y0 + self.height)
        elif side == "turned":
            self.trans = pya.DTrans(2, False, x0 + self.width, y0 + self.height)
        else:
            raise ValueError(f"unknown side {side!r}")
        self.x0, self.y0, self.side = x0, y0, side
        cell = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        top.insert(pya.DCellInstArray(cell.cell_index(), self.trans))
        self.gate_bar()

    def local(self, layer, x1, y1, x2, y2):
        box = pya.DBox(x1, y1, x2, y2).transformed(self.trans)
        rect(layer, box.left, box.bottom, box.right, box.top)
        return box

    def local_column(self, k):
        return EDGE / 2 + k * (self.l + COLUMN)

    def column(self, k):
        return snap((self.trans * pya.DPoint(self.local_column(k), 0)).x)

    def gate_bar(self):
        # Join the finger ends in poly and contact them on Metal1
        h = self.height
        left = EDGE + 0.04
        right = left + (self.ng - 1) * (self.l + COLUMN) + self.l
        self.local("GatPoly", left, h + 0.10, right, h + 0.45)
        count = max(1, int((right - left - 0.14 + 0.18) / 0.34))

        # Keep a single finger's bar clear of the risers on its two columns
        if self.ng == 1:
            room = (self.local_column(1) - 0.08) - (self.local_column(0) + 0.08) - 2 * 0.2 - 0.26
            count = max(1, min(count, int(room / 0.34) + 1))
        start = (left + right) / 2 - (count - 1) * 0.17
        for k in range(count):
            x = start + k * 0.34
            self.local("Cont", x - 0.08, h + 0.22, x + 0.08, h + 0.38)
        self.bar_span = (start - 0.13, start + (count - 1) * 0.34 + 0.13)
        self.bar = self.local("Metal1", self.bar_span[0], h + 0.20, self.bar_span[1], h + 0.40)

    def gate_to(self, strap_y, fraction=0.5, upper=None):
        """Run a Metal1 riser from the gate bar to a strap, at a fraction of the bar's
        length, with a via up to the upper metal there when one is named."""
        x = self.bar_span[0] + 0.1 + fraction * (self.bar_span[1] - self.bar_span[0] - 0.2)
        x = snap((self.trans * pya.DPoint(x, 0)).x)
        edge = self.bar.bottom if strap_y > self.bar.top else self.bar.top
        rect("Metal1", x - 0.1, edge, x + 0.1, strap_y + (0.1 if strap_y > edge else -0.1))
        if upper:
            via(x, strap_y, "Metal1", upper)
        return x

    def column_to(self, k, strap_y, upper="Metal2"):
        """Connect column k to a strap that runs over the active area."""
        x = self.column(k)
        via(x, strap_y, "Metal1", upper)
        return x

    def column_out(self, k, y):
        """Extend column k in Metal1 beyond the active area to y."""
        x = self.column(k)
        edge = self.y0 if y < self.y0 else self.y0 + self.height
        rect("Metal1", x - 0.08, edge, x + 0.08, y)
        return x

    def diode(self):
        """Join the gate bar to the drain column, for a diode."""
        h = self.height
        drain = self.local_column(1)
        self.local("Metal1", drain - 0.08, h, drain + 0.08, h + 0.40)
        self.local("Metal1", min(self.bar_span[0], drain - 0.08), h + 0.20,
                   max(self.bar_span[1], drain + 0.08), h + 0.40)

    def tie(self):
        """Short the columns to the gate bar, for a dummy."""
        h = self.height
        last = self.local_column(self.ng)
        self.local("Metal1", 0.07, h, last + 0.08, h + 0.40)


def row(kinds, x0, y0, gap, side="up"):
    """Place a row of units from x0 to the right."""
    units = []
    x = x0
    for kind, w, l, ng in kinds:
        unit = Unit(kind, w, l, ng, x, y0, side)
        units.append(unit)
        x += unit.width + gap
    return units


def row_width(kinds, gap):
    return sum(unit_width(l, ng) for _, _, l, ng in kinds) + gap * (len(kinds) - 1)
