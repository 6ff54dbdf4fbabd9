#!/usr/bin/env python3
# =============================================================================
# bank_check.py : bit errors, wake time and supply ramps of the bank
# =============================================================================

import os
import sys
from pathlib import Path

from macro_check import Trace, judge, read_expect

RAMP_LEVEL = 0.9        # VDDP ramp ends at this share of VDD
DISCHARGE_LEVEL = 0.1   # VVSS discharge ends at this share of its retention level


def wake_ramps(trace, request, vdd):
    """VDDP's ramp and VVSS's discharge, both from FOOT_ON's rise after the wake request.

    A ramp that never ends leaves its figure out."""
    figures = {}
    rises = trace.crossings("foot_on", vdd / 2, rising=True, start=request)
    if not rises:
        return figures
    start = rises[0]
    ramp = trace.crossings("vddp", RAMP_LEVEL * vdd, rising=True, start=start)
    if ramp:
        figures["vddp_ramp_ns"] = (ramp[0] - start) * 1e9
    retained = trace.at("vvss", request)
    discharge = trace.crossings("vvss", DISCHARGE_LEVEL * retained, rising=False, start=start)
    if retained > 0 and discharge:
        figures["vvss_discharge_ns"] = (discharge[0] - start) * 1e9
    return figures


def active_vvss(trace, start, stop):
    """Highest VVSS over the accesses, which the four switches hold against the writes."""
    return max(value for time, value in zip(trace.time, trace.signals["vvss"]) if start <= time <= stop)


def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else "bank"
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    checks, marks, edges = read_expect(Path(__file__).resolve().parent.parent / "bench" / f"{bench}_expect.txt")
    trace = Trace(folder / f"{bench}.dat")
    figures = judge(trace, checks, marks, edges, vdd)
    figures.update(wake_ramps(trace, marks["wake1"], vdd))
    figures["vvss_active_max_mv"] = active_vvss(trace, marks["active"], marks["stop1"]) * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if "t_wake_ns" not in figures:
        print("t_wake_ns is not printed: a read or the READY edge count failed")
    for name in ("vddp_ramp_ns", "vvss_discharge_ns"):
        if name not in figures:
            print(f"{name} is not printed: the level was not reached after FOOT_ON rose")


if __name__ == "__main__":
    main()
