"""Small layouts for the rule check."""

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "nSD.block": (7, 21), "pSD": (14, 0), "IND": (27, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}
TOP = "case"


class Sketch:
    def __init__(self, base=True):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        if base:
            tie(self, -100.0, -100.0)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def write(self, path):
        self.layout.write(str(path))
        return path


def tie(sketch, x, y, size=1.0, contacted=True, metal=True):
    """P+ active with pSD around it, a contact and Metal1 over the contact."""
    sketch.box("Activ", x, y, x + size, y + size)
    sketch.box("pSD", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
    middle_x, middle_y = x + size / 2, y + size / 2
    if contacted:
        sketch.box("Cont", middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)
    if metal:
        sketch.box("Metal1", middle_x - 0.15, middle_y - 0.15, middle_x + 0.15, middle_y + 0.15)


def lines(sketch, layer, width, space, run, x=0.0, y=0.0, other=0.16):
    """Two vertical lines side by side, the left one width wide."""
    sketch.box(layer, x, y, x + width, y + run)
    sketch.box(layer, x + width + space, y, x + width + space + other, y + run)


# Substrate tie distance
def tie_reach(distance):
    def draw(sketch):
        tie(sketch, 0.0, 0.0)
        sketch.box("Activ", 10.0, 0.0, 1.0 + distance, 1.0)
    return draw


def tie_diagonal(offset):
    def draw(sketch):
        tie(sketch, 0.0, 0.0)
        sketch.box("Activ", offset - 1.0, offset - 1.0, 1.0 + offset, 1.0 + offset)
    return draw


def tie_two_far(left, right, reverse):
    def draw(sketch):
        tie(sketch, 0.0, 0.0)
        shapes = [(-left, 0.0, 2.0 - left, 1.0), (right - 1.0, 0.0, 1.0 + right, 1.0)]
        for shape in reversed(shapes) if reverse else shapes:
            sketch.box("Activ", *shape)
    return draw


def tie_ring(inside):
    """A guard ring 1 um wide around a square hole with N+ active at its centre."""
    def draw(sketch):
        outer = inside / 2 + 1.0
        for x1, y1, x2, y2 in ((-outer, -outer, outer, -outer + 1.0), (-outer, outer - 1.0, outer, outer),
                               (-outer, -outer, -outer + 1.0, outer), (outer - 1.0, -outer, outer, outer)):
            sketch.box("Activ", x1, y1, x2, y2)
            sketch.box("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
            sketch.box("Cont", x1 + 0.42, y1 + 0.42, x1 + 0.58, y1 + 0.58)
        sketch.box("Metal1", -0.15, -outer + 0.35, 0.15, -outer + 0.65)
        sketch.box("Activ", -0.5, -0.5, 0.5, 0.5)
    return draw


def tie_in_well(sketch):
    tie(sketch, 0.0, 0.0)
    sketch.box("Activ", 40.0, 0.0, 42.0, 1.0)
    sketch.box("NWell", 39.0, -1.0, 43.0, 2.0)


def tie_uncontacted(sketch):
    tie(sketch, 0.0, 0.0)
    tie(sketch, 30.0, 0.0, contacted=False)
    sketch.box("Activ", 25.0, 0.0, 29.0, 1.0)


def tie_missing(sketch):
    tie(sketch, 0.0, 0.0, contacted=False)
    sketch.box("Activ", 3.0, 0.0, 5.0, 1.0)
    sketch.box("Cont", 3.92, 0.42, 4.08, 0.58)


# Wide-line spacing
def spacing(layer, width, space, run, other=0.16):
    def draw(sketch):
        lines(sketch, layer, width, space, run, other=other)
    return draw


def spacing_in_inductor(sketch):
    lines(sketch, "TopMetal2", 5.1, 4.9, 51.0, other=2.0)
    sketch.box("IND", -5.0, -5.0, 20.0, 60.0)


def spacing_two_gaps(first, second, reverse):
    def draw(sketch):
        gaps = [(0.0, first), (10.0, second)]
        for x, space in reversed(gaps) if reverse else gaps:
            lines(sketch, "Metal1", 0.31, space, 1.2, x=x)
    return draw


# Inputs a check cannot run on
def no_activ(sketch):
    lines(sketch, "Metal1", 0.31, 0.3, 1.2)


def no_psd(sketch):
    sketch.box("Activ", 0.0, 0.0, 1.0, 1.0)
    sketch.box("Cont", 0.42, 0.42, 0.58, 0.58)
    sketch.box("Metal1", 0.35, 0.35, 0.65, 0.65)


def no_metal1(sketch):
    tie(sketch, 0.0, 0.0, metal=False)


LAYOUTS = {
    "tie_19_5": (False, tie_reach(19.5)),
    "tie_20_5": (False, tie_reach(20.5)),
    "tie_diagonal_19_9": (False, tie_diagonal(14.1)),
    "tie_diagonal_20_5": (False, tie_diagonal(14.5)),
    "tie_22_then_25": (False, tie_two_far(22.0, 25.0, False)),
    "tie_25_then_22": (False, tie_two_far(25.0, 22.0, False)),
    "tie_22_then_25_drawn_backwards": (False, tie_two_far(22.0, 25.0, True)),
    "tie_ring_19_5": (False, tie_ring(39.0)),
    "tie_ring_22_5": (False, tie_ring(45.0)),
    "tie_in_well": (False, tie_in_well),
    "tie_uncontacted": (False, tie_uncontacted),
    "tie_missing": (False, tie_missing),
    "metal1_031_space_021": (True, spacing("Metal1", 0.31, 0.21, 1.2)),
    "metal1_031_space_023": (True, spacing("Metal1", 0.31, 0.23, 1.2)),
    "metal1_029_space_021": (True, spacing("Metal1", 0.29, 0.21, 1.2)),
    "metal1_run_09": (True, spacing("Metal1", 0.31, 0.21, 0.9)),
    "metal1_run_10": (True, spacing("Metal1", 0.31, 0.21, 1.0)),
    "metal1_10um_space_050": (True, spacing("Metal1", 10.05, 0.5, 10.5)),
    "metal1_10um_space_061": (True, spacing("Metal1", 10.05, 0.61, 10.5)),
    "metal1_10um_run_99": (True, spacing("Metal1", 10.05, 0.5, 9.9)),
    "metal2_040_space_023": (True, spacing("Metal2", 0.40, 0.23, 1.2, other=0.2)),
    "metal2_040_space_025": (True, spacing("Metal2", 0.40, 0.25, 1.2, other=0.2)),
    "metal2_039_space_023": (True, spacing("Metal2", 0.39, 0.23, 1.2, other=0.2)),
    "metal5_040_space_023": (True, spacing("Metal5", 0.40, 0.23, 1.2, other=0.2)),
    "metal3_10um_space_055": (True, spacing("Metal3", 10.05, 0.55, 10.5, other=0.2)),
    "topmetal2_space_49": (True, spacing("TopMetal2", 5.1, 4.9, 51.0, other=2.0)),
    "topmetal2_space_50": (True, spacing("TopMetal2", 5.1, 5.0, 51.0, other=2.0)),
    "topmetal2_run_49": (True, spacing("TopMetal2", 5.1, 4.9, 49.0, other=2.0)),
    "topmetal2_width_50": (True, spacing("TopMetal2", 5.0, 4.9, 51.0, other=2.0)),
    "topmetal2_in_inductor": (True, spacing_in_inductor),
    "metal1_gaps_020_then_019": (True, spacing_two_gaps(0.20, 0.19, False)),
    "metal1_gaps_019_then_020": (True, spacing_two_gaps(0.19, 0.20, False)),
    "metal1_gaps_020_then_019_drawn_backwards": (True, spacing_two_gaps(0.20, 0.19, True)),
    "no_activ": (False, no_activ),
    "no_psd": (False, no_psd),
    "no_metal1": (False, no_metal1),
}


def draw(name, path):
    """Write the named layout to path, with its top cell named case."""
    base, builder = LAYOUTS[name]
    sketch = Sketch(base)
    builder(sketch)
    return sketch.write(path)
