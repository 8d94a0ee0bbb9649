#!/usr/bin/env python3
import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

# layer and datatype, as in the kit's layer map
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

# a drawn core has transistors and ties, so these must be there
REQUIRED = {"Activ": ACTIV, "Cont": CONT, "pSD": PSD, "Metal1": METALS["Metal1"]}

# LU.b (SG13G2 Layout Rules, section 7.2.2)
TIE_REACH = 20.0

# the reach is grown with an inscribed polygon, so a point at most 2 nm inside the limit can be flagged
CIRCLE_SIDES = 256

# rule, layer, space, width and run in um (SG13G2 Layout Rules, sections 5.16, 5.17 and 5.25)
# the space applies where one line is wider than the width over a parallel run longer than the run
SPACING = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    SPACING += [(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
                (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0)]
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))


class CannotRun(Exception):
    pass


@dataclass
class Result:
    rule: str
    violations: int
    worst: str
    details: list = field(default_factory=list)


class DrawnCell:
    def __init__(self, path, name):
        if not os.path.isfile(path):
            raise CannotRun(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise CannotRun(f"{path}: not a readable layout ({error})")
        self.cell = self.layout.cell(name)
        if self.cell is None:
            tops = ", ".join(sorted(top.name for top in self.layout.top_cells())) or "none"
            raise CannotRun(f"{path}: no cell {name} in the layout (top cells: {tops})")
        self.name = name
        self.dbu = self.layout.dbu

    def shapes(self, pair):
        index = self.layout.find_layer(db.LayerInfo(*pair))
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def to_dbu(self, um):
        return round(um / self.dbu)

    def place(self, box):
        center = box.center()
        return f"({center.x * self.dbu:.3f}, {center.y * self.dbu:.3f})"


def circle(radius):
    return [(round(radius * math.cos(2 * math.pi * step / CIRCLE_SIDES)),
             round(radius * math.sin(2 * math.pi * step / CIRCLE_SIDES))) for step in range(CIRCLE_SIDES + 1)]


def reach(region, radius):
    # a box is grown into a rounded box here, because KLayout's minkowski sum takes milliseconds a shape
    offsets = circle(radius)
    disk = db.SimplePolygon([db.Point(*offset) for offset in offsets[:-1]])
    quarter = CIRCLE_SIDES // 4
    grown = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                grown.append(piece.minkowski_sum(disk, False))
                continue
            box = piece.bbox()
            corners = [(box.right, box.top), (box.left, box.top), (box.left, box.bottom), (box.right, box.bottom)]
            grown.append(db.Polygon([db.Point(x + dx, y + dy)
                                     for index, (x, y) in enumerate(corners)
                                     for dx, dy in offsets[index * quarter:(index + 1) * quarter + 1]]))
    return db.Region(grown).merged()


def latchup(layout):
    outside = layout.shapes(NWELL) + layout.shapes(PWELL_BLOCK)
    activ = layout.shapes(ACTIV)
    psd = layout.shapes(PSD)
    nplus = activ - psd - layout.shapes(NSD_BLOCK) - outside
    ties = ((activ & psd) - outside).interacting(layout.shapes(CONT))

    if nplus.is_empty():
        return Result("LU.b", 0, "no N+ area outside NWell")
    if ties.is_empty():
        details = [f"N+ area at {layout.place(piece.bbox())}" for piece in nplus.each()]
        return Result("LU.b", nplus.count(), f"no substrate tie in {layout.name}, {details[0]}", details)

    def beyond(region, distance):
        near = ties.interacting(region.sized(distance))
        return region - reach(near, distance)

    limit = layout.to_dbu(TIE_REACH)
    outliers = beyond(nplus, limit)

    # farthest N+ point from a tie, by bisection to one grid step on what is still beyond reach
    if outliers.is_empty():
        low, high, remaining = 0, limit, nplus
    else:
        extent = (nplus + ties).bbox()
        low, high, remaining = limit, math.ceil(math.hypot(extent.width(), extent.height())) + 1, outliers
    while high - low > 1:
        middle = (low + high) // 2
        left = beyond(remaining, middle)
        if left.is_empty():
            high = middle
        else:
            low, remaining = middle, left
    farthest = next(remaining.each()).decompose_trapezoids()[0].bbox()
    worst = f"N+ {high * layout.dbu:.3f} um from the nearest tie at {layout.place(farthest)}"

    areas = nplus.interacting(outliers)
    details = []
    for area in areas.each():
        part = outliers & db.Region(area)
        details.append(f"N+ area {area.bbox().to_dtype(layout.dbu)} has {part.area() * layout.dbu ** 2:.3f} um2 "
                       f"beyond {TIE_REACH:g} um of a tie, around {layout.place(part.bbox())}")
    return Result("LU.b", areas.count(), worst, details)


def projected(piece, other):
    # length of piece that faces other, measured along other
    length = other.length()
    along_x, along_y = other.dx() / length, other.dy() / length
    ends = sorted((point.x - other.p1.x) * along_x + (point.y - other.p1.y) * along_y
                  for point in (piece.p1, piece.p2))
    return max(0.0, min(ends[1], length) - max(ends[0], 0.0))


def spacing(layout, rule, layer, space, width, run):
    metal = layout.shapes(METALS[layer])
    if metal.is_empty():
        return Result(rule, 0, f"no {layer} in {layout.name}")
    if layer == "TopMetal2":
        metal -= layout.shapes(IND)
        if metal.is_empty():
            return Result(rule, 0, f"no {layer} outside IND in {layout.name}")

    half = layout.to_dbu(width / 2)
    wide_edges = metal.sized(-half).sized(half).edges()
    run_dbu = layout.to_dbu(run)

    # the space is measured on the whole layer and kept where a wide line faces it. A separation check against
    # the wide lines alone misses two wide lines side by side, because each line's own edges shield it.
    pairs = metal.space_check(layout.to_dbu(space), metrics=db.Metrics.Projection, min_projection=run_dbu + 1)
    found = []
    for pair in pairs.each():
        facing = 0.0
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for piece in (db.Edges([edge]) & wide_edges).each():
                facing = max(facing, projected(piece, other))
        if facing > run_dbu:
            found.append((pair.distance() * layout.dbu, facing * layout.dbu, layout.place(pair.bbox())))

    if not found:
        return Result(rule, 0, "no violation")
    found.sort()
    details = [f"space {distance:.3f} um over {facing:.3f} um at {place}" for distance, facing, place in found]
    return Result(rule, len(found), details[0], details)


def measure(path, name):
    layout = DrawnCell(path, name)
    missing = [f"{label} ({pair[0]}/{pair[1]})" for label, pair in REQUIRED.items() if layout.shapes(pair).is_empty()]
    if missing:
        raise CannotRun(f"{path}: cell {name} has no shapes on {', '.join(missing)}")

    # every metal under the highest one drawn must be there
    stack = list(METALS)
    drawn = [label for label in stack if not layout.shapes(METALS[label]).is_empty()]
    gaps = [f"{label} ({METALS[label][0]}/{METALS[label][1]})" for label in stack[:stack.index(drawn[-1])]
            if label not in drawn]
    if gaps:
        raise CannotRun(f"{path}: cell {name} has {drawn[-1]} but no shapes on {', '.join(gaps)}")

    results = [latchup(layout)]
    results += [spacing(layout, *rule) for rule in SPACING]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-line spacing rules of IHP SG13G2 on one cell of a GDS.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("--cell", required=True, help="cell to measure, with its subcells")
    parser.add_argument("--report", help="file for the summary and every violation")
    args = parser.parse_args(argv)

    try:
        if args.report and not os.path.isdir(os.path.dirname(os.path.abspath(args.report))):
            raise CannotRun(f"{args.report}: its folder does not exist")
        results = measure(args.gds, args.cell)
    except CannotRun as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2
    except RuntimeError as error:
        print(f"check_rules: {args.gds}: the measurement stopped ({error})", file=sys.stderr)
        return 2

    width = max(len(result.rule) for result in results)
    lines = []
    for result in results:
        verdict = "FAIL" if result.violations else "pass"
        lines.append(f"{result.rule:<{width}}  {verdict}  {result.violations:4d}  {result.worst}")
    print("\n".join(lines))

    if args.report:
        text = [f"{args.gds} cell {args.cell}", *lines, ""]
        for result in results:
            text += [f"{result.rule}  {detail}" for detail in result.details]
        scratch = args.report + ".partial"
        with open(scratch, "w") as handle:
            handle.write("\n".join(text) + "\n")
        os.replace(scratch, args.report)

    return 1 if any(result.violations for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
