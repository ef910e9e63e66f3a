#!/usr/bin/env python3
# ==============================================================================
# rules.py  latch-up tie reach and wide-metal spacing on GDS
# ==============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db


# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------
# GDS numbers from the layer table (chapter 2) of the SG13G2 Layout Rules.

LAYERS = {
    "Activ":       (1, 0),
    "nSD":         (7, 0),
    "nSD.block":   (7, 21),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "PWell":       (46, 0),
    "PWell.block": (46, 21),
    "IND":         (27, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")


# ------------------------------------------------------------------------------
# Rule values (um)
# ------------------------------------------------------------------------------
# SG13G2 Layout Rules, sections 5.16, 5.17, 5.25 and 7.2.2. A rule applies
# where a line is wider than "wide" over a parallel run longer than "run".

TIE_REACH = 20.0

SPACING = (
    # rule      layer        wide    space   run
    ("M1.e",   "Metal1",     0.30,   0.22,   1.0),
    ("M1.f",   "Metal1",    10.00,   0.60,  10.0),
    ("M2.e",   "Metal2",     0.39,   0.24,   1.0),
    ("M2.f",   "Metal2",    10.00,   0.60,  10.0),
    ("M3.e",   "Metal3",     0.39,   0.24,   1.0),
    ("M3.f",   "Metal3",    10.00,   0.60,  10.0),
    ("M4.e",   "Metal4",     0.39,   0.24,   1.0),
    ("M4.f",   "Metal4",    10.00,   0.60,  10.0),
    ("M5.e",   "Metal5",     0.39,   0.24,   1.0),
    ("M5.f",   "Metal5",    10.00,   0.60,  10.0),
    ("TM2.bR", "TopMetal2",  5.00,   5.00,  50.0),
)

RULES = ("LU.b",) + tuple(rule for rule, *_ in SPACING)

# Vertices of the reach circle. The polygon is inscribed, so it falls short of
# the reach by 1.5 nm at most between vertices and never passes a far area.
CIRCLE_POINTS = 256

GDS_HEADER = b"\x00\x06\x00\x02"

INDEX_PITCH = 20.0


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

class RuleError(Exception):
    pass


@dataclass
class Violation:
    box: db.DBox
    note: str


@dataclass
class Finding:
    rule: str
    violations: list = field(default_factory=list)
    problem: str | None = None

    @property
    def measured(self):
        return self.problem is None


# ------------------------------------------------------------------------------
# Layout input
# ------------------------------------------------------------------------------

def open_layout(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError("no such file")

    # KLayout reads several formats and guesses which, so anything that does
    # not open with a GDS HEADER record is refused before it is read.
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError("not a GDS stream (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"unreadable GDS ({str(error).splitlines()[0]})") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"no cell {cell_name}")
        return layout, cell

    tops = list(layout.top_cells())
    if not tops:
        raise RuleError("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise RuleError(f"several top cells ({names}), pick one with --cell")
    return layout, tops[0]


def shapes(layout, cell, name):
    index = layout.find_layer(db.LayerInfo(*LAYERS[name]))
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value, what):
    """A rule value in database units, which must land on the grid."""
    units = value / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise RuleError(f"the database unit of {layout.dbu:g} um does not resolve {what}"
                        f" of {value:g} um")
    return int(round(units))


def to_um(layout, box):
    return box.to_dtype(layout.dbu)


def place(box):
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


# ------------------------------------------------------------------------------
# LU.b substrate tie reach
# ------------------------------------------------------------------------------
# Derived layers as in section 4.2 of the layout rules:
#   PWell         = NOT (NWell OR PWell:block) OR PWell:drawing
#   nSD           = NOT (pSD OR nSD:block) OR nSD:drawing
#   N+ in PWell   = Activ AND nSD AND PWell
#   substrate tie = Activ AND pSD AND PWell

def reach_circle(radius):
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(layout, cell):
    finding = Finding("LU.b")
    active = shapes(layout, cell, "Activ")
    if active.is_empty():
        finding.problem = "no Activ drawing (1/0) in the cell"
        return finding

    try:
        radius = to_dbu(layout, TIE_REACH, "the tie reach")
    except RuleError as error:
        finding.problem = str(error)
        return finding

    everything = db.Region(cell.bbox().enlarged(int(round(1.0 / layout.dbu))))
    pwell = (everything - (shapes(layout, cell, "NWell") + shapes(layout, cell, "PWell.block"))
             + shapes(layout, cell, "PWell"))
    nsd = (everything - (shapes(layout, cell, "pSD") + shapes(layout, cell, "nSD.block"))
           + shapes(layout, cell, "nSD"))

    n_active = active & nsd & pwell
    ties = active & shapes(layout, cell, "pSD") & pwell
    if n_active.is_empty():
        return finding

    # Grow the ties by a circle rather than by sizing, because sizing reaches
    # 28 um along the diagonal of a square corner.
    reach = ties.minkowski_sum(reach_circle(radius))
    reach.merge()
    beyond = n_active - reach

    for polygon in beyond.each_merged():
        area = polygon.area() * layout.dbu ** 2
        note = f"N+ active beyond {TIE_REACH:g} um of a substrate tie, {area:.3f} um2"
        finding.violations.append(Violation(to_um(layout, polygon.bbox()), note))
    return finding


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
# The space is checked on the whole layer and each edge pair is then kept only
# when one of its two edges runs along a wide part for longer than the run.
# A two-layer check of the layer against its own wide part is avoided, because
# the coincident edges shield each other and two wide lines are never flagged.
# Notches within one polygon count as spaces.

def wide_part(metal, half_width):
    return metal.sized(-half_width).sized(half_width) & metal


class EdgeIndex:
    """Edges bucketed on a square grid, to keep each per-pair boolean local."""

    def __init__(self, edges, pitch):
        self.pitch = pitch
        self.buckets = {}
        for edge in edges.each():
            for key in self.keys(edge.bbox()):
                self.buckets.setdefault(key, []).append(edge)

    def keys(self, box):
        for column in range(box.left // self.pitch, box.right // self.pitch + 1):
            for row in range(box.bottom // self.pitch, box.top // self.pitch + 1):
                yield column, row

    def near(self, box):
        found = set()
        for key in self.keys(box):
            found.update(self.buckets.get(key, ()))
        return db.Edges(list(found))


def longest_run(edge_pair, wide_edges):
    nearby = wide_edges.near(edge_pair.bbox())
    pieces = (db.Edges([edge_pair.first, edge_pair.second]) & nearby).merged()
    return max((piece.length() for piece in pieces.each()), default=0)


def spacing(layout, metal, rule, wide, space, run, excluded=None):
    finding = Finding(rule)
    if metal.is_empty():
        return finding

    try:
        half_width = to_dbu(layout, wide / 2, "the half width")
        limit = to_dbu(layout, space, "the space")
        min_run = to_dbu(layout, run, "the run") + 1
    except RuleError as error:
        finding.problem = str(error)
        return finding

    candidates = metal if excluded is None else metal - excluded
    wide_edges = metal.edges() & wide_part(candidates, half_width).edges()
    if wide_edges.is_empty():
        return finding
    wide_edges = EdgeIndex(wide_edges, int(round(INDEX_PITCH / layout.dbu)))

    pairs = metal.space_check(limit, False, db.Region.Projection, None, min_run, None)
    for edge_pair in pairs.each():
        length = longest_run(edge_pair, wide_edges)
        if length < min_run:
            continue
        note = (f"space {edge_pair.distance() * layout.dbu:.3f} um"
                f" over {length * layout.dbu:.3f} um of wide line")
        finding.violations.append(Violation(to_um(layout, edge_pair.bbox()), note))
    return finding


def wide_spacing(layout, cell):
    metals = {layer: shapes(layout, cell, layer) for layer in METALS}
    if all(metal.is_empty() for metal in metals.values()):
        problem = "no Metal1 to Metal5 or TopMetal2 drawing in the cell"
        return [Finding(rule, problem=problem) for rule, *_ in SPACING]

    # TM2.bR is not checked within IND regions (note 1 of section 5.25).
    inductor = shapes(layout, cell, "IND")
    findings = []
    for rule, layer, wide, space, run in SPACING:
        excluded = inductor if layer == "TopMetal2" else None
        findings.append(spacing(layout, metals[layer], rule, wide, space, run, excluded))
    return findings


# ------------------------------------------------------------------------------
# One file
# ------------------------------------------------------------------------------

def measure(path, cell_name=None):
    """The cell name and the findings of every rule, in RULES order."""
    layout, cell = open_layout(path, cell_name)
    findings = [latchup(layout, cell)] + wide_spacing(layout, cell)
    for finding in findings:
        finding.violations.sort(key=lambda violation: (violation.box.left, violation.box.bottom))
    return cell.name, findings


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="rules.py",
        description="Measure LU.b and the wide-metal spacing rules of SG13G2 on GDS files.",
        epilog="Exit status 0 when every rule was measured and passed, 1 on a violation, "
               "2 when a file or a rule could not be measured.")
    parser.add_argument("gds", nargs="+", metavar="GDS")
    parser.add_argument("--cell", metavar="NAME", help="top cell (default: the single top cell)")
    options = parser.parse_args(argv)

    violations = unread = unmeasured = measured = 0
    for path in options.gds:
        try:
            cell_name, findings = measure(path, options.cell)
        except RuleError as error:
            print(f"file {path}")
            print(f"ERROR {path}: {error}")
            unread += 1
            continue

        print(f"file {path}  cell {cell_name}")
        for finding in findings:
            if not finding.measured:
                print(f"{finding.rule} not measured, {finding.problem}")
                unmeasured += 1
                continue
            measured += 1
            violations += len(finding.violations)
            print(f"{finding.rule} = {len(finding.violations)}")
            for violation in finding.violations:
                print(f"  {finding.rule}  {place(violation.box)}  {violation.note}")

    if unread or unmeasured:
        print(f"VERDICT ERROR  {unread} file(s) not read, {unmeasured} rule(s) not measured, "
              f"{violations} violation(s)")
        return 2
    if violations:
        print(f"VERDICT FAIL  {violations} violation(s) in {measured} rule checks")
        return 1
    print(f"VERDICT PASS  {measured} rule checks on {len(options.gds)} file(s), no violation")
    return 0


if __name__ == "__main__":
    sys.exit(main())
