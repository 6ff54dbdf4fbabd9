#!/usr/bin/env python3
# ==============================================================================
# snm.py : butterfly static noise margin from swept half-cells
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

GRID_POINTS = 4001


def read_butterfly(path):
    """Sweep input x and the outputs of the two half-cells, as written by wrdata."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 4:
        raise ValueError(f"{path}: expected at least 10 rows of 4 columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-numeric values")
    if not np.allclose(data[:, 0], data[:, 2]):
        raise ValueError(f"{path}: the two sweeps differ")
    x = data[:, 0]
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{path}: the sweep is not increasing")
    return x, data[:, 1], data[:, 3]


def lobes(x, left, right):
    """Largest square of each closed lobe, as (sign, side) pairs.

    Curve 1 is right(x) against x, curve 2 is x against left(x). In axes turned
    by 45 degrees each curve is a single-valued function of u = (x - y) / sqrt 2,
    and the diagonal of a square between them is the gap in v = (x + y) / sqrt 2.
    """
    root2 = np.sqrt(2.0)
    u1 = (x - right) / root2
    v1 = (x + right) / root2
    u2 = (left - x) / root2
    v2 = (left + x) / root2
    order = np.argsort(u2)
    u2, v2 = u2[order], v2[order]
    if np.any(np.diff(u1) <= 0) or np.any(np.diff(u2) <= 0):
        raise ValueError("a transfer curve is not monotonic")

    low = max(u1[0], u2[0])
    high = min(u1[-1], u2[-1])
    if high <= low:
        raise ValueError("the two curves do not overlap")
    u = np.linspace(low, high, GRID_POINTS)
    gap = np.interp(u, u2, v2) - np.interp(u, u1, v1)

    # only segments between two crossings are closed lobes
    sign = np.where(gap >= 0, 1, -1)
    crossings = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    found = []
    for start, end in zip(crossings[:-1], crossings[1:]):
        segment = gap[start + 1:end + 1]
        peak = segment[np.argmax(np.abs(segment))]
        found.append((np.sign(peak), abs(peak) / root2))
    return found


def snm(x, left, right):
    """Side of the largest square in the smaller lobe, 0 if either lobe is missing."""
    found = lobes(x, left, right)
    upper = [side for sign, side in found if sign > 0]
    lower = [side for sign, side in found if sign < 0]
    if not upper or not lower:
        return 0.0
    return min(max(upper), max(lower))


def retention_voltage(curves):
    """Lowest supply at which both lobes exist, and at every higher supply stepped.

    curves maps the retention supply to (x, left, right). The lowest supply
    stepped must have lost a lobe and the highest must hold both, or the
    answer lies outside the range.
    """
    supplies = sorted(curves, reverse=True)
    if len(supplies) < 2:
        raise ValueError("at least two supply steps are needed")
    held = [snm(*curves[supply]) > 0 for supply in supplies]
    if not held[0]:
        raise ValueError(f"the cell does not hold at the highest step, {supplies[0]} mV")
    if held[-1]:
        raise ValueError(f"the cell still holds at the lowest step, {supplies[-1]} mV")
    return supplies[held.index(False) - 1]


def read_steps(folder):
    """drv_<supply in mV>.txt files, as written by the drv bench."""
    curves = {}
    for path in folder.glob("drv_*.txt"):
        curves[int(path.stem.split("_")[1])] = read_butterfly(path)
    return curves


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if argv[1:] == ["--drv"]:
        print(f"drv_mv = {retention_voltage(read_steps(folder))}")
    elif argv[1:] == []:
        x, left, right = read_butterfly(folder / "butterfly.txt")
        print(f"snm_mv = {snm(x, left, right) * 1000:.2f}")
    else:
        sys.exit("usage: snm.py [--drv]")


if __name__ == "__main__":
    main(sys.argv)
