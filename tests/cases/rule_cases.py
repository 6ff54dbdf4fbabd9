#!/usr/bin/env python3
# ==============================================================================
# rule_cases.py : small layouts with known rule answers
# ==============================================================================
"""Writes one GDS a case into the folder given, under KLayout's Python module."""

import sys
from pathlib import Path

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def tie(x, y):
    """A 1 um pSD substrate tie with its contact, lower left at (x, y)."""
    return [(ACTIV, (x, y, x + 1.0, y + 1.0)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def n_active(x, y):
    return [(ACTIV, (x, y, x + 1.0, y + 1.0))]


def pair(layer, wide, narrow, gap, run, wide_first):
    """A wide and a narrow vertical line facing each other over a run."""
    if wide_first:
        left, right = wide, narrow
    else:
        left, right = narrow, wide
    return [(layer, (0.0, 0.0, left, run)), (layer, (left + gap, 0.0, left + gap + right, run))]


CASES = {
    # LU.b, measured from the far edge of the N+ area at x = 0
    "tie_19p9":             n_active(0.0, 0.0) + tie(19.9, 0.0),
    "tie_20p1":             n_active(0.0, 0.0) + tie(20.1, 0.0),
    "tie_19p9_diagonal":    n_active(0.0, 0.0) + tie(14.07, 14.07),
    "tie_20p1_diagonal":    n_active(0.0, 0.0) + tie(14.21, 14.21),
    "tie_in_nwell":         n_active(0.0, 0.0) + tie(5.0, 0.0) + [(NWELL, (4.0, -1.0, 7.0, 2.0))],
    "nactive_in_nwell":     n_active(0.0, 0.0) + [(NWELL, (-1.0, -1.0, 2.0, 2.0))],

    # Metal1, 0.22 um beside a line wider than 0.3 um, run above 1 um
    "m1_wide_left_0p21":    pair(METAL1, 0.5, 0.16, 0.21, 5.0, True),
    "m1_wide_right_0p21":   pair(METAL1, 0.5, 0.16, 0.21, 5.0, False),
    "m1_wide_left_0p23":    pair(METAL1, 0.5, 0.16, 0.23, 5.0, True),
    "m1_wide_right_0p23":   pair(METAL1, 0.5, 0.16, 0.23, 5.0, False),
    "m1_width_at_limit":    pair(METAL1, 0.3, 0.16, 0.2, 5.0, True),
    "m1_short_run":         pair(METAL1, 0.5, 0.16, 0.2, 0.9, True),

    # Metal2, 0.24 um beside a line wider than 0.39 um; 0.6 um past 10 um
    "m2_wide_left_0p23":    pair(METAL2, 0.4, 0.2, 0.23, 5.0, True),
    "m2_wide_right_0p23":   pair(METAL2, 0.4, 0.2, 0.23, 5.0, False),
    "m2_wide_left_0p25":    pair(METAL2, 0.4, 0.2, 0.25, 5.0, True),
    "m2_huge_left_0p59":    pair(METAL2, 12.0, 0.2, 0.59, 12.0, True),
    "m2_huge_right_0p59":   pair(METAL2, 12.0, 0.2, 0.59, 12.0, False),
    "m2_huge_left_0p61":    pair(METAL2, 12.0, 0.2, 0.61, 12.0, True),

    # TopMetal2, 5 um beside a line wider than 5 um, run above 50 um
    "tm2_wide_left_4p9":    pair(TOPMETAL2, 6.0, 2.0, 4.9, 60.0, True),
    "tm2_wide_right_4p9":   pair(TOPMETAL2, 6.0, 2.0, 4.9, 60.0, False),
    "tm2_wide_left_5p1":    pair(TOPMETAL2, 6.0, 2.0, 5.1, 60.0, True),
    "tm2_short_run":        pair(TOPMETAL2, 6.0, 2.0, 4.9, 49.0, True),
}


def write(name, shapes, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for (layer, datatype), (x1, y1, x2, y2) in shapes:
        index = layout.layer(layer, datatype)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(Path(folder) / f"{name}.gds"))


def main(folder):
    for name, shapes in CASES.items():
        write(name, shapes, folder)


if __name__ == "__main__":
    main(sys.argv[1])
