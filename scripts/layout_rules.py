#!/usr/bin/env python3
# ==============================================================================
# layout_rules.py : substrate-tie reach and wide-metal spacing check
# ==============================================================================
"""Measures LU.b and the wide-line spacing rules of the SG13G2 Layout Rules
(sections 5.16, 5.17, 5.25 and 7.2.2) on one cell of a GDS file.

Runs under KLayout's Python module: $PYTHON_EXE scripts/layout_rules.py GDS [CELL]
"""

import math
import sys
from dataclasses import dataclass

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# ------------------------------------------------------------------------------
# Rules (um)
# ------------------------------------------------------------------------------

TIE_REACH_UM = 20.0

# The circle around each tie is a polygon inscribed in it, so a point up to
# 20 um * (1 - cos(pi/128)) = 6 nm inside the reach, off the axes, can still
# be reported. The error only ever makes the check stricter.
CIRCLE_POINTS = 128


@dataclass(frozen=True)
class WideSpacing:
    rule: str
    layer: str
    width_um: float    # a line wider than this
    run_um: float      # over a parallel run longer than this
    space_um: float    # needs at least this space


WIDE_RULES = [
    WideSpacing("M1.e", "Metal1", 0.3, 1.0, 0.22),
    WideSpacing("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[WideSpacing(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[WideSpacing(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    WideSpacing("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    """The layout cannot be checked."""


# ------------------------------------------------------------------------------
# Layout access
# ------------------------------------------------------------------------------

def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error

    if cell_name:
        if not layout.has_cell(cell_name):
            raise RuleError(f"{path} has no cell {cell_name}")
        top = layout.cell(cell_name)
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name the cell")
        top = tops[0]

    if top.bbox().empty():
        raise RuleError(f"cell {top.name} of {path} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def dbu_units(layout, microns):
    return int(round(microns / layout.dbu))


# ------------------------------------------------------------------------------
# LU.b: N+ Activ in PWell within reach of a pSD-PWell tie
# ------------------------------------------------------------------------------

def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def substrate_tie_violations(layout, top):
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    psd = region(layout, top, PSD)

    n_active = (activ - psd) - nwell
    ties = ((activ & psd) - nwell - region(layout, top, GATPOLY))
    ties = ties.interacting(region(layout, top, CONT))

    if n_active.is_empty():
        return []
    if ties.is_empty():
        return list(n_active.each())

    reach = ties.minkowski_sum(circle(dbu_units(layout, TIE_REACH_UM))).merged()
    return list((n_active - reach).each())


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def overlap_length(segment, edge):
    """Length of segment's projection onto the line of edge, inside edge."""
    direction = edge.d()
    length = direction.length()
    if length == 0:
        return 0.0
    ux, uy = direction.x / length, direction.y / length

    def along(point):
        return (point.x - edge.p1.x) * ux + (point.y - edge.p1.y) * uy

    low, high = sorted((along(segment.p1), along(segment.p2)))
    return max(0.0, min(high, length) - max(low, 0.0))


def wide_spacing_violations(layout, top, rule):
    metal = region(layout, top, METALS[rule.layer])
    if metal.is_empty():
        return []

    # Opening by half the width keeps exactly the parts wider than the width.
    half = dbu_units(layout, rule.width_um) // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges()

    space = dbu_units(layout, rule.space_um)
    run = dbu_units(layout, rule.run_um)
    pairs = metal.space_check(space, False, db.Metrics.Projection, None, run + 1, None)

    found = []
    for pair in pairs.each():
        for own, other in ((pair.first, pair.second), (pair.second, pair.first)):
            beside_wide = db.Edges([own]) & wide_edges
            if any(overlap_length(part, other) > run for part in beside_wide.each()):
                found.append(pair)
                break
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def check(path, cell_name=None):
    layout, top = load(path, cell_name)
    figures = {"lu_b_violations": len(substrate_tie_violations(layout, top))}
    for rule in WIDE_RULES:
        key = rule.rule.lower().replace(".", "_") + "_violations"
        figures[key] = len(wide_spacing_violations(layout, top, rule))
    figures["violations"] = sum(figures.values())
    return top.name, figures


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: layout_rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        cell, figures = check(argv[1], argv[2] if len(argv) == 3 else None)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    print(f"layout_rules: cell {cell} of {argv[1]}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
