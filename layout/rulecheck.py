"""Substrate tie distance and wide-metal spacing check."""

import math
import sys
from pathlib import Path

import klayout.db as db

# Kit layers as (layer, datatype)
LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "nSD": (7, 0), "nSD.block": (7, 21), "pSD": (14, 0),
    "IND": (27, 0), "NWell": (31, 0), "PWell": (46, 0), "PWell.block": (46, 21),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# The rules follow SG13G2 Layout Rules, Rev. 0.4: LU.b in section 7.2.2 with the derived
# layers of section 4.2, M1.e and M1.f in section 5.16, Mn.e and Mn.f in section 5.17, and
# TM2.bR in section 5.25. A line is wide when it is wider than the width given, and the
# space applies where the parallel run is longer than the run given.
TIE_DISTANCE = 20.0
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for n in range(2, 6):
    WIDE_RULES += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24), (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.00))

# The distance disk is a polygon of this many sides with its corners rounded to the
# database grid, so a diagonal distance reads up to one unit off. The tie check draws the
# disk one unit wider than its limit, so no point within the limit is ever flagged.
DISK_SIDES = 1024


class CannotCheck(Exception):
    pass


def say(text):
    print(text, flush=True)


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def place(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
            f"{box.right * dbu:.3f}, {box.top * dbu:.3f})")


class Cell:
    """The top cell of a GDS file and its merged layers."""

    def __init__(self, path, top_name):
        path = Path(path)
        if not path.is_file():
            raise CannotCheck(f"{path} is missing")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            reason = str(error).split(" in Layout.read")[0]
            raise CannotCheck(f"{path} cannot be read: {reason}")
        self.top = self.layout.cell(top_name)
        if self.top is None:
            names = ", ".join(cell.name for cell in self.layout.top_cells()) or "none"
            raise CannotCheck(f"{path} holds no cell {top_name} (top cells: {names})")
        self.dbu = self.layout.dbu

    def region(self, name, needed_by=None):
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        region = db.Region()
        if index is not None:
            region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        if needed_by and region.is_empty():
            raise CannotCheck(f"{needed_by} needs {name} ({layer}/{datatype}), which "
                              f"{self.top.name} does not draw")
        return region

    def units(self, value):
        return round(value / self.dbu)


def disk(radius):
    points = []
    for k in range(DISK_SIDES):
        angle = 2 * math.pi * k / DISK_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def reach(ties, distance):
    """Cover every point within distance of a tie, as a disk at each corner and a band along each edge."""
    # KLayout's own Minkowski sum gives the same shape but takes seconds on a guard ring
    circle = disk(distance)
    covered = db.Region()
    for polygon in ties.each():
        covered.insert(polygon)
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for points in contours:
            for k, start in enumerate(points):
                end = points[(k + 1) % len(points)]
                covered.insert(circle.moved(start.x, start.y))
                length = start.distance(end)
                normal = db.Vector(round((start.y - end.y) / length * distance),
                                   round((end.x - start.x) / length * distance))
                covered.insert(db.Polygon([start + normal, end + normal, end - normal, start - normal]))
    return covered.merged()


def farthest(area, ties, low, high):
    """Bisect for the least distance at which ties cover all of area, in database units."""
    while high - low > 1:
        middle = (low + high) // 2
        if (area - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def bound(area, ties):
    # A distance to one point of a tie, taken at the corners of the area, bounds the search
    box = area.bbox()
    corners = [db.Point(box.left, box.bottom), db.Point(box.left, box.top),
               db.Point(box.right, box.bottom), db.Point(box.right, box.top)]
    anchor = next(next(ties.each()).each_point_hull())
    return math.ceil(max(corner.distance(anchor) for corner in corners)) + 2


def check_ties(cell):
    """LU.b: every part of N+ active outside an n-well within reach of a substrate tie."""
    activ = cell.region("Activ", "LU.b")
    psd = cell.region("pSD", "LU.b")
    cont = cell.region("Cont", "LU.b")
    limit = cell.units(TIE_DISTANCE)

    # Derive p-well, nSD, N+ active and the contacted substrate ties
    frame = db.Region(cell.top.bbox().enlarged(2 * limit, 2 * limit))
    pwell = (frame - (cell.region("NWell") + cell.region("PWell.block"))) + cell.region("PWell")
    nsd = (frame - (psd + cell.region("nSD.block"))) + cell.region("nSD")
    nplus = (activ & nsd & pwell).merged()
    ties = (activ & psd & pwell).merged().overlapping(cont)
    say(f"LU.b  {count(nplus.count(), 'N+ active area')} outside n-wells, "
        f"{count(ties.count(), 'contacted substrate tie')}")
    if nplus.is_empty():
        say("LU.b  pass  no N+ active outside an n-well")
        return []

    # Find N+ active beyond the limit and how far each piece reaches
    violations = []
    if ties.is_empty():
        for piece in nplus.each():
            violations.append((math.inf, piece.bbox()))
            say(f"LU.b  violation  N+ active with no substrate tie in the cell at {place(piece.bbox(), cell.dbu)}")
    else:
        for piece in (nplus - reach(ties, limit + 1)).merged().each():
            area = db.Region(piece)
            high = bound(area, ties)
            near = ties.interacting(db.Region(piece.bbox().enlarged(high, high)))
            distance = farthest(area, near, limit + 1, high) * cell.dbu
            violations.append((distance, piece.bbox()))
            say(f"LU.b  violation  N+ active {distance:.3f} um from the nearest substrate tie "
                f"at {place(piece.bbox(), cell.dbu)}")

    # Summarise with the worst place, or with the margin left
    if violations:
        distance, box = max(violations, key=lambda item: item[0])
        worst = "no tie" if math.isinf(distance) else f"{distance:.3f} um"
        say(f"LU.b  fail  {count(len(violations), 'violation')}, worst {worst} at {place(box, cell.dbu)} "
            f"(limit {TIE_DISTANCE:.3f} um)")
    else:
        distance = farthest(nplus, ties, 0, limit + 1) * cell.dbu
        say(f"LU.b  pass  farthest N+ active {distance:.3f} um from a substrate tie "
            f"(limit {TIE_DISTANCE:.3f} um)")
    return violations


def check_wide(cell, rule, layer, width, run, space, needed):
    """Space of the lines of one layer where one of them is wider than width."""
    metal = cell.region(layer, rule if needed else None)
    if metal.is_empty():
        say(f"{rule}  n/a  {layer} is not drawn")
        return []
    half, rest = divmod(cell.units(width), 2)
    if rest:
        raise CannotCheck(f"{rule} needs a database unit that halves {width} um")

    # Pair the edges of the wide parts with every facing edge closer than the space
    wide = metal.sized(-half).sized(half) & metal
    wide_edges = wide.edges() & metal.edges()
    pairs = wide_edges.separation_check(metal.edges(), cell.units(space), False,
                                        db.Metrics.Projection, None, cell.units(run) + 1, None)
    if rule == "TM2.bR":
        pairs = pairs.not_inside(cell.region("IND"))

    # Report each gap once, however many sides of it are wide
    violations = {}
    for pair in pairs.each():
        key = tuple(sorted((str(pair.first), str(pair.second))))
        if key in violations:
            continue
        gap = pair.distance() * cell.dbu
        length = min(pair.first.length(), pair.second.length()) * cell.dbu
        violations[key] = (gap, pair.bbox())
        say(f"{rule}  violation  {layer} space {gap:.3f} um over a {length:.3f} um run "
            f"at {place(pair.bbox(), cell.dbu)}")
    if violations:
        gap, box = min(violations.values(), key=lambda item: item[0])
        say(f"{rule}  fail  {count(len(violations), 'violation')}, worst {gap:.3f} um at {place(box, cell.dbu)} "
            f"(limit {space:.3f} um)")
    else:
        say(f"{rule}  pass  {layer} lines wider than {width:g} um keep {space:.3f} um "
            f"over runs above {run:g} um")
    return list(violations.values())


def main(argv):
    if len(argv) != 2:
        say("usage: python3 layout/rulecheck.py GDS TOPCELL")
        return 2
    try:
        cell = Cell(argv[0], argv[1])
        say(f"rulecheck: {argv[0]}, cell {argv[1]}")
        found = len(check_ties(cell))
        for rule, layer, width, run, space in WIDE_RULES:
            found += len(check_wide(cell, rule, layer, width, run, space, layer == "Metal1"))
    except CannotCheck as error:
        print(f"rulecheck: cannot check: {error}", file=sys.stderr, flush=True)
        return 2
    if found:
        say(f"rulecheck: FAIL, {count(found, 'violation')}")
        return 1
    say("rulecheck: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
