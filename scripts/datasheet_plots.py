#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py : datasheet figures from bench runs and the model
# ==============================================================================

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import snm  # noqa: E402

CORNERS = ["tt_1p20V_27C", "ss_1p08V_0C", "ff_1p32V_70C", "sf_1p08V_70C", "fs_1p08V_70C"]
PLOTS = ["hold", "read", "retention", "bitfail"]

BITFAIL_HEADER = ["corner", "cell_supply_mv", "snm_mean_mv", "snm_sigma_mv",
                  "p_bit", "p_128", "p_512", "p_64k"]
PROBABILITY_FLOOR = 1e-30

# CLK rises of the read bench: read 1, write 0, read 0
CLOCK_RISES_NS = (2, 12, 22)

WIDTH_IN = 8.0
DPI      = 100

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


class InputError(Exception):
    pass


# ==============================================================================
# Readers
# ==============================================================================

def read_figures(path):
    """Every "name = number" line of a run log, as a dict."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise InputError(f"{path}:{number}: {name} is not finite: {text!r}")
        if name in figures and figures[name] != value:
            raise InputError(f"{path}:{number}: {name} printed twice with different values")
        figures[name] = value
    return figures


def need(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise InputError(f"{path}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]


def read_columns(path, count):
    """A wrdata file of count vectors, as time and one array per vector."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise InputError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 2 * count:
        raise InputError(f"{path}: expected at least 10 rows of {2 * count} columns")
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: values that are not finite")
    time = data[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.array_equal(time, data[:, column]):
            raise InputError(f"{path}: the time columns differ")
    if np.any(np.diff(time) < 0):
        raise InputError(f"{path}: time runs backwards")
    return time, [data[:, column] for column in range(1, 2 * count, 2)]


def read_butterfly(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    try:
        return snm.read_butterfly(path)
    except ValueError as error:
        raise InputError(str(error)) from None


def read_bitfail(path):
    """Rows of the model's bit-fail sweep, grouped by corner in file order."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [field.strip() for field in rows[0]] != BITFAIL_HEADER:
        raise InputError(f"{path}:1: header is not {','.join(BITFAIL_HEADER)}")

    corners = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(BITFAIL_HEADER):
            raise InputError(f"{path}:{number}: expected {len(BITFAIL_HEADER)} fields")
        corner = row[0].strip()
        if not corner:
            raise InputError(f"{path}:{number}: no corner")
        try:
            values = [float(field) for field in row[1:]]
        except ValueError:
            raise InputError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}:{number}: a field is not finite")
        entry = dict(zip(BITFAIL_HEADER[1:], values))
        if not all(0.0 <= entry[name] <= 1.0 for name in BITFAIL_HEADER[4:]):
            raise InputError(f"{path}:{number}: a probability lies outside 0 to 1")
        corners.setdefault(corner, []).append(entry)
    if not corners:
        raise InputError(f"{path}: no data rows")
    return corners


def clip_probability(values):
    return np.maximum(np.asarray(values, dtype=float), PROBABILITY_FLOOR)


def corner_label(corner):
    """tt_1p20V_27C reads as tt 1.20 V 27 C"""
    parts = corner.split("_")
    if len(parts) < 3:
        return corner
    supply = parts[1].replace("p", ".").replace("V", " V")
    return f"{parts[0]} {supply} {parts[2].replace('C', ' C')}"


# ==============================================================================
# Plots
# ==============================================================================

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Description": "written by scripts/datasheet_plots.py"})
    plt.close(figure)


def plot_hold(run, corners, path):
    figure, axis = plt.subplots(figsize=(WIDTH_IN, 5.0))
    for corner in corners:
        folder = run / "hold" / corner
        x, left, right = read_butterfly(folder / "butterfly.txt")
        (vvss,) = need(read_figures(folder / "run.log"), ["vvss_mv"], folder / "run.log")
        margin = snm.snm(x, left, right) * 1000
        label = f"{corner_label(corner)}\nVVSS {vvss:.0f} mV, SNM {margin:.0f} mV"
        line, = axis.plot(x, right, label=label)
        axis.plot(left, x, color=line.get_color())

    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_aspect("equal", adjustable="box")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=9)
    save(figure, path)


def plot_read(run, folder_name, path):
    folder = run / "read" / folder_name
    time, traces = read_columns(folder / "read_wave.txt", 4)
    names = ["RWL15", "LAT", "RBL", "Q"]

    figure, axes = plt.subplots(len(names), 1, sharex=True, figsize=(WIDTH_IN, 5.5))
    for axis, name, trace in zip(axes, names, traces):
        axis.plot(time * 1e9, trace, linewidth=1.0)
        for start in CLOCK_RISES_NS:
            axis.axvline(start, color="grey", linestyle=":", linewidth=0.8)
        axis.set_ylabel(f"{name} (V)")
        axis.grid(True, alpha=0.3)
    for start, text in zip(CLOCK_RISES_NS, ("read 1", "write 0", "read 0")):
        axes[0].annotate(text, (start + 0.2, 0.5), xycoords=("data", "axes fraction"), fontsize=9)
    axes[-1].set_xlabel("time (ns)")
    save(figure, path)


def plot_retention(run, corners, path):
    current, vvss, vddp = [], [], []
    for corner in corners:
        log = run / "sleep" / corner / "run.log"
        values = need(read_figures(log), ["i_sleep_na", "vvss_mv", "vddp_mv"], log)
        if values[0] <= 0:
            raise InputError(f"{log}: i_sleep_na is not positive")
        current.append(values[0])
        vvss.append(values[1])
        vddp.append(values[2])

    position = np.arange(len(corners))
    labels = [corner_label(corner) for corner in corners]
    figure, (left, right) = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.6))

    left.semilogy(position, current, "o")
    left.set_ylabel("sleep current (nA)")
    left.grid(True, which="both", alpha=0.3)

    right.plot(position, vvss, "o", label="VVSS")
    right.plot(position, vddp, "s", label="VDDP")
    right.set_ylabel("voltage (mV)")
    right.set_ylim(bottom=0)
    right.grid(True, alpha=0.3)
    right.legend(fontsize=9)

    for axis in (left, right):
        axis.set_xticks(position, labels, rotation=30, ha="right", fontsize=8)
        axis.set_xlim(-0.5, len(corners) - 0.5)
    save(figure, path)


def plot_bitfail(csv_path, path):
    corners = read_bitfail(csv_path)
    figure, axis = plt.subplots(figsize=(WIDTH_IN, 4.5))
    for corner, rows in corners.items():
        rows = sorted(rows, key=lambda row: row["cell_supply_mv"])
        supply = [row["cell_supply_mv"] for row in rows]
        line, = axis.semilogy(supply, clip_probability([row["p_bit"] for row in rows]),
                              label=f"{corner_label(corner)}, bit")
        axis.semilogy(supply, clip_probability([row["p_512"] for row in rows]),
                      linestyle="--", color=line.get_color(), label=f"{corner_label(corner)}, 512 bits")

    axis.set_ylim(PROBABILITY_FLOOR, 3.0)
    axis.set_xlabel("retention cell supply VDD - VVSS (mV)")
    axis.set_ylabel("fail probability")
    axis.grid(True, which="major", alpha=0.3)
    axis.legend(fontsize=8, ncol=2)
    save(figure, path)


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet figures")
    parser.add_argument("run", type=Path, help="spec folder of a signoff run or of signoff sim runs")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    # A whole signoff run keeps only the hold bench's mismatch samples, so the
    # nominal butterflies may come from another run's spec folder.
    parser.add_argument("--hold-run", type=Path)
    parser.add_argument("--hold-corners", default="sf_1p08V_70C,tt_1p20V_27C")
    # The read row runs at 0 and 70 C, so its folders carry the temperature.
    parser.add_argument("--read-folder", default="ss_1p08V_0C_temp_0")
    parser.add_argument("--sleep-corners", default=",".join(CORNERS))
    parser.add_argument("--bitfail", type=Path, default=Path("build/model_sweep/bitfail.csv"))
    parser.add_argument("--skip", action="append", default=[], choices=PLOTS)
    args = parser.parse_args(argv)

    hold_run = args.hold_run or args.run
    for folder in (args.run, hold_run):
        if not folder.is_dir():
            raise InputError(f"{folder}: no such folder")
    args.out.mkdir(parents=True, exist_ok=True)

    jobs = {
        "hold":      (lambda path: plot_hold(hold_run, args.hold_corners.split(","), path), "hold_butterfly.png"),
        "read":      (lambda path: plot_read(args.run, args.read_folder, path), "read_waveforms.png"),
        "retention": (lambda path: plot_retention(args.run, args.sleep_corners.split(","), path),
                      "retention_by_corner.png"),
        "bitfail":   (lambda path: plot_bitfail(args.bitfail, path), "bitfail_vs_supply.png"),
    }
    for name in PLOTS:
        if name in args.skip:
            print(f"{name}: skipped (--skip)")
            continue
        plot, file_name = jobs[name]
        plot(args.out / file_name)
        print(f"{name}: {args.out / file_name}")


if __name__ == "__main__":
    try:
        main()
    except InputError as error:
        sys.exit(f"datasheet_plots.py: {error}")
