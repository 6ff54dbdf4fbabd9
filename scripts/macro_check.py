#!/usr/bin/env python3
# =============================================================================
# macro_check.py : bit errors and wake time of the macro bench
# =============================================================================

import os
import sys
from pathlib import Path

COLUMNS = ["clk", "sleep", "ready"] + [f"q{bit}" for bit in range(8)] + ["foot_on", "vvss", "vddp"]


class Trace:
    """One wrdata file: a time and a value column for each vector, in the order of columns."""

    def __init__(self, path, columns=COLUMNS):
        rows = []
        for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a row of numbers") from None
            if len(values) != 2 * len(columns):
                raise ValueError(f"{path}:{number}: {len(values)} columns, expected {2 * len(columns)}")
            rows.append(values)
        if len(rows) < 2:
            raise ValueError(f"{path}: no waveform")
        self.time = [row[0] for row in rows]
        self.signals = {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(columns)}

    def at(self, name, when):
        """Linear interpolation of a signal at a time inside the run."""
        time, values = self.time, self.signals[name]
        if not time[0] <= when <= time[-1]:
            raise ValueError(f"{when:g} s lies outside the run")
        low, high = 0, len(time) - 1
        while high - low > 1:
            middle = (low + high) // 2
            low, high = (middle, high) if time[middle] <= when else (low, middle)
        span = time[high] - time[low]
        share = (when - time[low]) / span if span else 0.0
        return values[low] + share * (values[high] - values[low])

    def crossings(self, name, level, rising, start=0.0, stop=float("inf")):
        """Times at which a signal crosses a level in one direction."""
        found, time, values = [], self.time, self.signals[name]
        for index in range(1, len(time)):
            before, after = values[index - 1], values[index]
            crossed = before < level <= after if rising else before > level >= after
            if crossed:
                moment = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
                if start <= moment <= stop:
                    found.append(moment)
        return found


def read_expect(path, need_edges=True):
    """Read checks (time, word, value, group), marks by name, and READY edges (name, time, falls)."""
    checks, marks, edges = [], {}, []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "check" and len(words) == 5:
                checks.append((float(words[1]) * 1e-9, int(words[2]), int(words[3]), words[4]))
            elif words[0] == "mark" and len(words) == 3:
                marks[words[1]] = float(words[2]) * 1e-9
            elif words[0] == "edges" and len(words) == 4 and int(words[3]) > 0:
                edges.append((words[1], float(words[2]) * 1e-9, int(words[3])))
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable line") from None
    if not checks:
        raise ValueError(f"{path}: no read checks")
    if need_edges and not edges:
        raise ValueError(f"{path}: no READY edges to check")
    return checks, marks, edges


def ready_rise(trace, request, half):
    """SLEEP's fall after a request, and READY's first rise after it (None if READY never rises)."""
    falls = trace.crossings("sleep", half, rising=False, start=request - 1e-9)
    if not falls:
        raise ValueError(f"SLEEP never falls after {request * 1e9:g} ns")
    rises = trace.crossings("ready", half, rising=True, start=falls[0])
    return falls[0], rises[0] if rises else None


def judge(trace, checks, marks, edges, vdd):
    half = vdd / 2
    figures = {}

    # reads
    errors = {}
    for when, _word, value, group in checks:
        wrong = sum((trace.at(f"q{bit}", when) > half) != bool(value >> bit & 1) for bit in range(8))
        errors[group] = errors.get(group, 0) + wrong
    figures["bit_errors"] = sum(errors.values())
    if "ignored" in errors:
        figures["ignored_write_errors"] = errors["ignored"]

    # Retention is entered at the fourth CLK fall, after which CLK stays low.
    stops = sorted(name for name in marks if name.startswith("stop"))
    if not stops:
        raise ValueError("no sleep entry in the expectations")
    figures["retain_entry_errors"] = sum(trace.at("foot_on", marks[name] + 5e-9) > 0.1 * vdd for name in stops)

    # READY returns after the number of CLK falls that the state left sets
    edge_errors = 0
    for _name, request, falls in edges:
        sleep_fall, rise = ready_rise(trace, request, half)
        if rise is None:
            edge_errors += 1
            continue
        edge_errors += len(trace.crossings("clk", half, rising=False, start=sleep_fall, stop=rise)) != falls
    figures["ready_edge_errors"] = edge_errors

    # wakes
    wakes = []
    requests = sorted(name for name in marks if name.startswith("wake"))
    if not requests:
        raise ValueError("no wake in the expectations")
    for name in requests:
        sleep_fall, rise = ready_rise(trace, marks[name], half)
        if rise is not None:
            wakes.append(rise - sleep_fall)
        figures[f"vvss_{name}_mv"] = trace.at("vvss", marks[name]) * 1e3
        figures[f"vddp_{name}_mv"] = trace.at("vddp", marks[name]) * 1e3

    # A wake whose READY never rose leaves wakes short of requests.
    if figures["bit_errors"] == 0 and edge_errors == 0 and len(wakes) == len(requests):
        figures["t_wake_ns"] = max(wakes) * 1e9
    return figures


def main():
    bench = sys.argv[1] if len(sys.argv) > 1 else "macro"
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    checks, marks, edges = read_expect(Path(__file__).resolve().parent.parent / "bench" / f"{bench}_expect.txt")
    figures = judge(Trace(folder / f"{bench}.dat"), checks, marks, edges, vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if "t_wake_ns" not in figures:
        print("t_wake_ns is not printed: a read or the READY edge count failed")


if __name__ == "__main__":
    main()
