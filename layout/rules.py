#!/usr/bin/env python3
"""Latch-up (LU.b) and wide-metal spacing rules of SG13G2, measured on flattened GDS top cells."""

import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

# Drawing layers. The kit's stream layer map lists only the metals, so the
# front-end numbers come from its KLayout layer properties.
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
CONT = (6, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

GDS_HEADER = b"\x00\x06\x00\x02"

LATCHUP_DISTANCE = 20.0
# The reach of a tie is a 64-gon inscribed in the 20 um circle, so it falls
# short of the circle by at most 20 * (1 - cos(pi / 64)) = 0.024 um and flags
# an N+ area that is slightly closer than 20 um rather than miss a far one.
CIRCLE_SIDES = 64


@dataclass(frozen=True)
class WideRule:
    name: str
    width: float
    run: float
    space: float


WIDE_RULES = {
    "Metal1": [WideRule("M1.e", 0.3, 1.0, 0.22), WideRule("M1.f", 10.0, 10.0, 0.6)],
    "Metal2": [WideRule("Mn.e", 0.39, 1.0, 0.24), WideRule("Mn.f", 10.0, 10.0, 0.6)],
    "Metal3": [WideRule("Mn.e", 0.39, 1.0, 0.24), WideRule("Mn.f", 10.0, 10.0, 0.6)],
    "Metal4": [WideRule("Mn.e", 0.39, 1.0, 0.24), WideRule("Mn.f", 10.0, 10.0, 0.6)],
    "Metal5": [WideRule("Mn.e", 0.39, 1.0, 0.24), WideRule("Mn.f", 10.0, 10.0, 0.6)],
    "TopMetal2": [WideRule("TM2.bR", 5.0, 50.0, 5.0)],
}


class MeasureError(Exception):
    pass


@dataclass
class Violation:
    layer: str
    rule: str
    box: db.Box
    detail: str


class Design:
    def __init__(self, path):
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
        if os.path.getsize(path) == 0:
            raise MeasureError(f"{path}: empty file")
        with open(path, "rb") as handle:
            if handle.read(4) != GDS_HEADER:
                raise MeasureError(f"{path}: not a GDS stream (no HEADER record)")

        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise MeasureError(f"{path}: unreadable GDS ({error})") from None

        tops = self.layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise MeasureError(f"{path}: expected exactly one top cell, found {len(tops)} ({names})")
        self.top = tops[0]
        if self.top.bbox().empty():
            raise MeasureError(f"{path}: top cell {self.top.name} holds no shapes")
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def units(self, microns, even=False):
        # Rule values must land on the database grid, otherwise a boundary case
        # would be rounded one way or the other without notice.
        value = microns / self.dbu
        count = round(value)
        if abs(value - count) > 1e-6 or (even and count % 2):
            raise MeasureError(f"{microns} um is not a whole number of {'pairs of ' if even else ''}"
                               f"database units ({self.dbu} um)")
        return count

    def microns(self, box):
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}) to "
                f"({box.right * self.dbu:.3f}, {box.top * self.dbu:.3f}) um")


# LU.b

def inscribed_polygon(radius):
    # Vertices are rounded toward the centre so that every one stays inside the circle.
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        x = radius * math.cos(angle)
        y = radius * math.sin(angle)
        points.append(db.Point(int(math.copysign(math.floor(abs(x) + 1e-9), x)),
                               int(math.copysign(math.floor(abs(y) + 1e-9), y))))
    return db.Polygon(points)


def latchup(design):
    activ = design.region(ACTIV)
    psd = design.region(PSD)
    nwell = design.region(NWELL)

    # N+ active outside NWell, counted under PWell block too
    n_plus = activ - psd - design.region(NSD_BLOCK) - nwell

    # substrate ties: p+ active in PWell that holds a contact
    ties = ((activ & psd) - nwell - design.region(PWELL_BLOCK)).merged()
    ties = ties.overlapping(design.region(CONT))

    reach = ties.minkowski_sum(inscribed_polygon(design.units(LATCHUP_DISTANCE))).merged()
    far = (n_plus - reach).merged()

    return [Violation("Activ", "LU.b", polygon.bbox(),
                      f"N+ active more than {LATCHUP_DISTANCE:g} um from a contacted substrate tie")
            for polygon in far.each()]


# wide-metal spacing

def outward_box(edge, depth):
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    # Polygon hulls run clockwise in KLayout, so the outside lies left of each edge.
    if y1 == y2:
        sign = 1 if x2 > x1 else -1
        return db.Box(min(x1, x2), y1, max(x1, x2), y1 + sign * depth)
    sign = 1 if y2 < y1 else -1
    return db.Box(x1, min(y1, y2), x1 + sign * depth, max(y1, y2))


def gap_and_run(edge, piece_box):
    if edge.p1.y == edge.p2.y:
        run = (piece_box.left, piece_box.right)
        if piece_box.bottom >= edge.p1.y:
            gap = (edge.p1.y, piece_box.bottom)
        else:
            gap = (piece_box.top, edge.p1.y)
        marker = db.Box(run[0], gap[0], run[1], max(gap[1], gap[0] + 1))
    else:
        run = (piece_box.bottom, piece_box.top)
        if piece_box.left >= edge.p1.x:
            gap = (edge.p1.x, piece_box.left)
        else:
            gap = (piece_box.right, edge.p1.x)
        marker = db.Box(gap[0], run[0], max(gap[1], gap[0] + 1), run[1])
    return gap[1] - gap[0], run[1] - run[0], marker


def wide_spacing(design, layer, metal, rule):
    half_width = design.units(rule.width, even=True) // 2
    run_limit = design.units(rule.run)
    space = design.units(rule.space)

    # parts of the layer wider than the rule width (opening)
    wide = metal.sized(-half_width).sized(half_width).merged()
    if wide.is_empty():
        return []

    # Only the sides of a wide part that are also sides of the metal face a
    # space. A side where the wide part runs on into narrower metal of its own
    # polygon has metal at zero distance and is no space.
    sides = (wide.edges() & metal.edges()).merged()

    index = db.Shapes()
    for polygon in metal.each():
        index.insert(polygon)

    # The run is the length, along the side, of each connected piece of metal
    # that comes closer than the rule space. This is at least the edge-to-edge
    # projection that the kit's deck uses, so a neighbour that jogs within the
    # space still counts as one run.
    found = []
    for edge in sides.each():
        window = outward_box(edge, space)
        nearby = db.Region()
        for shape in index.each_overlapping(window):
            nearby.insert(shape.polygon)
        pieces = (nearby & db.Region(window)).merged()
        for piece in pieces.each():
            if piece.area() == 0:
                continue
            gap, run, marker = gap_and_run(edge, piece.bbox())
            if run > run_limit:
                found.append((gap, run, marker))

    # A pair of wide lines is found from both sides; both give the same marker.
    markers = db.Region()
    markers.min_coherence = True
    for _, _, marker in found:
        markers.insert(marker)
    markers.merge()

    violations = []
    for polygon in markers.each():
        area = db.Region(polygon)
        members = [(gap, run) for gap, run, marker in found if not (area & db.Region(marker)).is_empty()]
        gap = min(member[0] for member in members) * design.dbu
        run = max(member[1] for member in members) * design.dbu
        detail = (f"space {gap:.3f} um below {rule.space:g} um beside a line wider than {rule.width:g} um, "
                  f"run {run:.3f} um above {rule.run:g} um")
        violations.append(Violation(layer, rule.name, polygon.bbox(), detail))
    return violations


def check_manhattan(design, layer, metal):
    for edge in metal.edges().each():
        if edge.dx() != 0 and edge.dy() != 0:
            raise MeasureError(f"{layer} has an edge that is not horizontal or vertical at "
                               f"({edge.p1.x * design.dbu:.3f}, {edge.p1.y * design.dbu:.3f}) um, "
                               f"which the wide-spacing measurement does not handle")


def metal_spacing(design):
    violations = []
    for layer, rules in WIDE_RULES.items():
        metal = design.region(METALS[layer])
        if metal.is_empty():
            continue
        check_manhattan(design, layer, metal)
        for rule in rules:
            violations += wide_spacing(design, layer, metal, rule)
    return violations


# command line

def measure(path):
    design = Design(path)
    results = {"LU.b": latchup(design), "wide_space": metal_spacing(design)}
    return design, results


def main(argv):
    if not argv:
        print("usage: rules.py GDS [GDS ...]", file=sys.stderr)
        return 2

    failed = False
    violated = False
    for path in argv:
        name = os.path.basename(path)
        try:
            design, results = measure(path)
        except MeasureError as error:
            print(f"rules: error: {error}", file=sys.stderr)
            failed = True
            continue
        except Exception as error:
            print(f"rules: error: {path}: measurement failed ({type(error).__name__}: {error})", file=sys.stderr)
            failed = True
            continue

        for rule, violations in results.items():
            print(f"rules: {name} {rule} {len(violations)} violations")
            for violation in violations:
                print(f"rules: {name} {violation.layer} {violation.rule} {violation.detail}, "
                      f"at {design.microns(violation.box)}")
            violated = violated or bool(violations)

    if failed:
        return 2
    return 1 if violated else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
