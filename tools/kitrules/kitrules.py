#!/usr/bin/env python3
"""SG13G2 kit rule measures"""

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# Layer numbers follow the layer definitions of the kit's KLayout DRC deck (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# SG13G2 layout rules, section 7.2 (Latch-up), rule LU.b. Every point of N+ Activ is measured,
# which is stricter than the kit's deck, where a whole N+ shape passes once any part of it
# touches a tie grown by 20 um.
LUB_RULE = "LU.b"
LUB_LIMIT_UM = 20.0

# Enough vertices that the grown tie lies within 1 nm of a true circle out to 50 um
CIRCLE_VERTICES = 512

# Spaces are searched out to this multiple of each rule value
SEARCH_FACTOR = 4


@dataclass(frozen=True)
class WideClass:
    name: str
    layer: str
    rule: str
    width_um: float
    run_um: float
    space_um: float


# SG13G2 layout rules, sections 5.16 (Metal1), 5.17 (Metal2 to Metal5) and 5.25 (TopMetal2).
# Width and run are both exclusive limits ("wider than", "more than").
WIDE_CLASSES = [
    WideClass("metal1_wide", "Metal1", "M1.e", 0.30, 1.0, 0.22),
    WideClass("metal1_wide10", "Metal1", "M1.f", 10.0, 10.0, 0.60),
]
for number in range(2, 6):
    WIDE_CLASSES += [
        WideClass(f"metal{number}_wide", f"Metal{number}", f"M{number}.e", 0.39, 1.0, 0.24),
        WideClass(f"metal{number}_wide10", f"Metal{number}", f"M{number}.f", 10.0, 10.0, 0.60),
    ]
# TM2.bR is a recommended rule, so the kit's deck checks it only when asked to
WIDE_CLASSES.append(WideClass("topmetal2_wide", "TopMetal2", "TM2.bR", 5.0, 50.0, 5.0))


class InputError(Exception):
    pass


def progress(message):
    print(f"kitrules: {message}", file=sys.stderr, flush=True)


def load(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise InputError(f"cannot read {path}: {error}") from None
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise InputError(f"{path} has no cell named {top_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if not tops:
        raise InputError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise InputError(f"{path} has several top cells ({names}), choose one with --top")
    return layout, tops[0]


class Geometry:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.cache = {}

    def region(self, name):
        if name not in self.cache:
            layer, datatype = LAYERS[name]
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                region = db.Region()
            else:
                region = db.Region(self.cell.begin_shapes_rec(index))
                region.merge()
            self.cache[name] = region
        return self.cache[name]

    def to_dbu(self, value_um):
        return int(round(value_um / self.dbu))

    def to_um(self, value_dbu):
        return value_dbu * self.dbu


def place(geometry, box):
    center = box.center()
    return f"x={geometry.to_um(center.x):.3f} y={geometry.to_um(center.y):.3f} um"


def convex_pieces(region):
    # Grow convex pieces one by one so that a guard ring keeps its hole
    return list(region.decompose_convex_to_region().each())


def rounded(polygon, radius):
    points = list(polygon.each_point_hull())
    doubled_area = sum(point.x * following.y - following.x * point.y
                       for point, following in zip(points, points[1:] + points[:1]))
    if doubled_area < 0:
        points.reverse()

    # Sweep an arc at each corner between the outward normals of its two edges
    step = 2 * math.pi / CIRCLE_VERTICES
    outline = []
    for index, vertex in enumerate(points):
        before = points[index - 1]
        after = points[(index + 1) % len(points)]
        start = math.atan2(before.x - vertex.x, vertex.y - before.y)
        end = math.atan2(vertex.x - after.x, after.y - vertex.y)
        if end < start:
            end += 2 * math.pi
        angles = [start]
        angles += [k * step for k in range(math.floor(start / step) + 1, math.ceil(end / step))]
        angles.append(end)
        for angle in angles:
            outline.append(db.Point(round(vertex.x + radius * math.cos(angle)),
                                    round(vertex.y + radius * math.sin(angle))))
    return db.Polygon(outline)


def grown(pieces, radius):
    region = db.Region()
    for polygon in pieces:
        region.insert(rounded(polygon, radius))
    return region.merged()


def substrate_areas(geometry):
    # Follow the kit's derivations: PWell is everything outside NWell, PWell:block and the DigiSub edge
    activ = geometry.region("Activ")
    psd = geometry.region("pSD")
    digisub = geometry.region("DigiSub")
    digisub_edge = digisub - digisub.sized(-1)
    outside_well = geometry.region("NWell") + geometry.region("PWell.block") + digisub_edge
    nplus = (activ - (psd + geometry.region("nSD.block"))) - outside_well
    ties = (activ & psd) - outside_well
    return nplus.merged(), ties.merged()


def measure_latchup(geometry):
    progress("LU.b: deriving N+ Activ in PWell and pSD-PWell ties")
    nplus, ties = substrate_areas(geometry)
    limit = geometry.to_dbu(LUB_LIMIT_UM)
    figures = {}
    breaks = []
    if nplus.is_empty():
        figures["lub_max_um"] = "none (no N+ Activ outside NWell)"
        figures["lub_violations"] = 0
        return figures, breaks
    if ties.is_empty():
        figures["lub_max_um"] = "none (N+ Activ outside NWell but no substrate tie)"
        for polygon in nplus.each():
            breaks.append(f"{LUB_RULE} broken: N+ Activ at {place(geometry, polygon.bbox())} "
                          f"has no substrate tie at all")
        figures["lub_violations"] = len(breaks)
        return figures, breaks
    progress(f"LU.b: {nplus.count()} N+ areas, {ties.count()} ties")

    # Bisect on the grown ties until they just cover every N+ area
    pieces = convex_pieces(ties)
    extent = nplus.bbox() + ties.bbox()
    high = int(math.ceil(math.hypot(extent.width(), extent.height()))) + 1
    while not (nplus - grown(pieces, high)).is_empty():
        high *= 2
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(pieces, middle)).is_empty():
            high = middle
        else:
            low = middle
    worst = (nplus - grown(pieces, low)).bbox().center()
    figures["lub_max_um"] = f"{geometry.to_um(high):.3f}"
    figures["lub_worst_x_um"] = f"{geometry.to_um(worst.x):.3f}"
    figures["lub_worst_y_um"] = f"{geometry.to_um(worst.y):.3f}"

    # List the N+ parts beyond the limit
    beyond = (nplus - grown(pieces, limit)).merged()
    for polygon in beyond.each():
        breaks.append(f"{LUB_RULE} broken: N+ Activ at {place(geometry, polygon.bbox())} "
                      f"lies more than {LUB_LIMIT_UM:g} um from a substrate tie")
    figures["lub_violations"] = len(breaks)
    progress(f"LU.b: largest distance {figures['lub_max_um']} um")
    return figures, breaks


def edge_key(edge):
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


def measure_wide(geometry, wide_class):
    metal = geometry.region(wide_class.layer)
    candidates = metal
    if wide_class.layer == "TopMetal2":
        candidates = metal - geometry.region("IND")
    half = geometry.to_dbu(wide_class.width_um) // 2
    wide = candidates.sized(-half).sized(half)
    prefix = wide_class.name
    figures = {}
    breaks = []
    if wide.is_empty():
        figures[f"{prefix}_space_min_um"] = (f"none (no {wide_class.layer} line wider than "
                                            f"{wide_class.width_um:g} um)")
        figures[f"{prefix}_violations"] = 0
        return figures, breaks

    # Shielding stays off because each wide part shares its edges with its own line,
    # which would otherwise hide every neighbour
    window = geometry.to_dbu(SEARCH_FACTOR * wide_class.space_um)
    pairs = metal.separation_check(
        wide, window, whole_edges=False, metrics=db.Metrics.Euclidian,
        min_projection=geometry.to_dbu(wide_class.run_um) + 1, shielded=False)

    # Drop the mirrored pair found when both lines are wide
    unique = {}
    for pair in pairs.each():
        key = tuple(sorted((edge_key(pair.first), edge_key(pair.second))))
        unique.setdefault(key, pair)
    if not unique:
        figures[f"{prefix}_space_min_um"] = (
            f"none (no space below {SEARCH_FACTOR * wide_class.space_um:g} um beside a line "
            f"wider than {wide_class.width_um:g} um over a run above {wide_class.run_um:g} um)")
        figures[f"{prefix}_violations"] = 0
        return figures, breaks

    ordered = sorted(unique.values(), key=lambda pair: (pair.distance(), pair.bbox().center().x,
                                                        pair.bbox().center().y))
    figures[f"{prefix}_space_min_um"] = f"{geometry.to_um(ordered[0].distance()):.3f}"
    limit = geometry.to_dbu(wide_class.space_um)
    for pair in ordered:
        if pair.distance() < limit:
            breaks.append(f"{wide_class.rule} broken: space {geometry.to_um(pair.distance()):.3f} um "
                          f"(rule {wide_class.space_um:g} um) beside a {wide_class.layer} line wider "
                          f"than {wide_class.width_um:g} um at {place(geometry, pair.bbox())}")
    figures[f"{prefix}_violations"] = len(breaks)
    return figures, breaks


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules of SG13G2.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (needed when the GDS has several)")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    progress(f"reading {arguments.gds}")
    try:
        layout, cell = load(arguments.gds, arguments.top)
    except InputError as error:
        print(f"kitrules: error: {error}", file=sys.stderr)
        return 2
    geometry = Geometry(layout, cell)
    progress(f"top cell {cell.name}, database unit {layout.dbu:g} um")

    figures, breaks = measure_latchup(geometry)
    for wide_class in WIDE_CLASSES:
        progress(f"{wide_class.rule}: {wide_class.layer} wider than {wide_class.width_um:g} um")
        class_figures, class_breaks = measure_wide(geometry, wide_class)
        figures.update(class_figures)
        breaks += class_breaks

    # Print the figures and every break
    figures["violations"] = len(breaks)
    for name, value in figures.items():
        print(f"{name} = {value}")
    for line in breaks:
        print(line)
    progress(f"done in {time.monotonic() - start:.1f} s, {len(breaks)} violations")
    if breaks:
        print(f"kitrules: FAIL, {len(breaks)} violations")
        return 1
    print("kitrules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
