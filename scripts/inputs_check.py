#!/usr/bin/env python3
# =============================================================================
# inputs_check.py : read errors of the inputs and plain benches
# =============================================================================

import os
import sys
from pathlib import Path

from macro_check import Trace, read_expect

COLUMNS = ["clk"] + [f"q{bit}" for bit in range(8)]


def judge(trace, checks, vdd):
    half = vdd / 2
    errors, settles = 0, []
    for when, _word, value, _group in checks:
        # A read past the end of a run that stopped early is eight errors.
        if not trace.time[0] <= when <= trace.time[-1]:
            errors += 8
            continue
        for bit in range(8):
            if (trace.at(f"q{bit}", when) > half) != bool(value >> bit & 1):
                errors += 1

        rises = trace.crossings("clk", half, rising=True, stop=when)
        if not rises:
            raise ValueError(f"no CLK rise before the read checked at {when:g} s")
        for bit in range(8):
            moves = trace.crossings(f"q{bit}", half, rising=True, start=rises[-1], stop=when)
            moves += trace.crossings(f"q{bit}", half, rising=False, start=rises[-1], stop=when)
            if moves:
                settles.append(max(moves) - rises[-1])

    figures = {"input_errors": errors}
    # Q's last crossing after the read's CLK rise, the worst read's margin
    if errors == 0 and settles:
        figures["q_settle_ns"] = max(settles) * 1e9
    return figures


def main(bench="inputs"):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    checks, _marks, _edges = read_expect(Path(__file__).resolve().parent.parent / "bench" / f"{bench}_expect.txt",
                                         need_edges=False)
    figures = judge(Trace(folder / f"{bench}.dat", COLUMNS), checks, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(*sys.argv[1:2])
