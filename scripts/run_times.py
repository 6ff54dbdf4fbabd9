#!/usr/bin/env python3
# =============================================================================
# run_times.py : where a sign-off run's simulation time went
# =============================================================================
"""Tabulates the runs of a signoff out folder, bench by bench.

Each bench writes ngspice's resource use after its analyses (rusage_*.txt).
A run's time is ngspice's elapsed time, which with one ngspice thread a run
is also its processor time on a machine with a core free for every run. The
time that sign-off itself and the benches' scripts take is left out."""

import argparse
import re
import statistics
import sys
from pathlib import Path

# rusage field, short name
FIELDS = [
    ("Total elapsed time (seconds)", "elapsed_s"),
    ("Transient timepoints", "points"),
    ("Rejected timepoints", "rejected"),
    ("Total iterations", "iterations"),
    ("Circuit Equations", "equations"),
    ("Matrix load time", "load_s"),
    ("Matrix factor time", "factor_s"),
    ("Matrix solve time", "solve_s"),
    ("Total analysis time (seconds)", "analysis_s"),
    ("Subckt and Param expansion time", "setup_s"),
    ("Netlist parsing time", "parse_s"),
]

# log of a plain bench, and of a command bench
RUN_LOGS = ["run.log", "command.log"]


class RunTimesError(RuntimeError):
    pass


def read_rusage(path):
    """The fields of one rusage file; a missing field or a garbled value fails."""
    text = Path(path).read_text()
    values = {}
    for field, name in FIELDS:
        match = re.search(r"^" + re.escape(field) + r"\s*=\s*(\S+)\s*$", text, re.M)
        if not match:
            raise RunTimesError(f"{path}: no '{field}'")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise RunTimesError(f"{path}: '{field}' is {match.group(1)!r}") from None
    return values


def process_usage(files):
    """Usage of one ngspice process from its rusage files, in the order written.

    A circuit's counts and times are totals so far, so the last file written
    for it holds them. A reset or a new circuit starts them again, which shows
    as another size of circuit or fewer iterations than before. The elapsed
    time runs from the start of the process."""
    usages = [read_rusage(path) for path in files]
    circuits = [usages[0]]
    for usage in usages[1:]:
        last = circuits[-1]
        if usage["equations"] != last["equations"] or usage["iterations"] < last["iterations"]:
            circuits.append(usage)
        else:
            circuits[-1] = usage
    total = {name: sum(circuit[name] for circuit in circuits) for _, name in FIELDS}
    total["elapsed_s"] = usages[-1]["elapsed_s"]
    total["equations"] = max(circuit["equations"] for circuit in circuits)
    return total


def run_usage(folder):
    """Usage summed over every ngspice process under a run folder, its own
    deck's and those of nested decks, one folder each."""
    total = {name: 0.0 for _, name in FIELDS}
    folders = sorted({path.parent for path in Path(folder).rglob("rusage_*.txt")})
    for process in folders:
        files = sorted(process.glob("rusage_*.txt"), key=lambda path: path.stat().st_mtime_ns)
        for name, value in process_usage(files).items():
            total[name] += value
    return total if folders else None


def run_end(folder):
    """Last write of a run's log, in seconds since the epoch."""
    for log in RUN_LOGS:
        if (Path(folder) / log).is_file():
            return (Path(folder) / log).stat().st_mtime
    return None


def bench_runs(out):
    """{bench: [(run name, start, end, usage)]} for every run under OUT/spec.

    A run lasts as long as ngspice's elapsed time, summed over its circuits,
    and ends at its log's last write. A run with no rusage file has no span."""
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise RunTimesError(f"{spec}: missing")
    benches = {}
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        end = run_end(folder)
        if end is None:
            raise RunTimesError(f"{folder}: no log")
        usage = run_usage(folder)
        start = end - usage["elapsed_s"] if usage else end
        benches.setdefault(folder.parent.name, []).append((folder.name, start, end, usage))
    if not benches:
        raise RunTimesError(f"{spec}: no runs")
    return benches


def summary(benches):
    """One row a bench: runs, start and end in minutes from the first run, one run's
    median and range in seconds, minutes in all, and the usage summed over its runs."""
    origin = min(start for runs in benches.values() for _, start, _, _ in runs)
    rows = []
    for bench, runs in benches.items():
        spans = [end - start for _, start, end, _ in runs]
        usages = [usage for *_, usage in runs if usage is not None]
        usage = {name: sum(item[name] for item in usages) for _, name in FIELDS} if usages else None
        rows.append({
            "bench": bench,
            "runs": len(runs),
            "start_min": (min(start for _, start, _, _ in runs) - origin) / 60,
            "end_min": (max(end for _, _, end, _ in runs) - origin) / 60,
            "median_s": statistics.median(spans),
            "least_s": min(spans),
            "greatest_s": max(spans),
            "total_min": sum(spans) / 60,
            "measured_runs": len(usages),
            "usage": usage,
        })
    return sorted(rows, key=lambda row: row["start_min"])


def table(rows):
    lines = ["bench            runs  start   end  median  range_s        minutes  points  rejected  iterations  load_s  matrix_s  setup_s"]
    for row in rows:
        usage = row["usage"]
        if usage:
            matrix = usage["factor_s"] + usage["solve_s"]
            measured = (f"{usage['points']:7.0f}  {usage['rejected']:8.0f}  {usage['iterations']:10.0f}  "
                        f"{usage['load_s']:6.0f}  {matrix:8.0f}  {usage['setup_s'] + usage['parse_s']:7.0f}")
            if row["measured_runs"] != row["runs"]:
                measured += f"  ({row['measured_runs']} of {row['runs']} runs)"
        else:
            measured = "no rusage files"
        lines.append(f"{row['bench']:<16} {row['runs']:4d}  {row['start_min']:5.1f}  {row['end_min']:5.1f}  "
                     f"{row['median_s']:6.1f}  {row['least_s']:6.1f}-{row['greatest_s']:<6.1f}  "
                     f"{row['total_min']:7.1f}  {measured}")
    total = sum(row["total_min"] for row in rows)
    lines.append(f"{'all':<16} {sum(row['runs'] for row in rows):4d}  {'':5}  "
                 f"{max(row['end_min'] for row in rows):5.1f}  {'':6}  {'':13}  {total:7.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="+", help="signoff out folder, such as build/signoff/davret")
    args = parser.parse_args(argv)
    try:
        for out in args.out:
            print(f"== {out}")
            print(table(summary(bench_runs(out))))
    except (RunTimesError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
