# ==============================================================================
# spice.py : ngspice runs of the characterisation decks
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "bench"

FAILURE = re.compile(r"^\s*error|\berror:|timestep too small|simulation\(s\) aborted",
                     re.IGNORECASE)
# a node of the extracted core, named as in its schematic (xarr.xr15c7.q)
CORE_NODE = re.compile(r"(xarr\.xr\d+c\d+)\.(\w+)")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


class Corner:
    """Header, netlist and folder that sign-off hands a command bench."""

    def __init__(self, header, netlist, folder, vdd, name=""):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.vdd = float(vdd)
        self.name = name
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: missing")

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_VDD"],
                       os.environ.get("SIGNOFF_CORNER", ""))
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: run under signoff") from None


def mismatch_header(text, seed=None):
    """The same corner with the kit's per-device mismatch switched on, at a fixed seed."""
    lines = []
    found = seeds = 0
    for line in text.splitlines():
        match = re.match(r"(\.lib\s+\S*cornerMOSlv\.lib\s+)(mos_\w\w)\s*$", line, re.IGNORECASE)
        if match:
            line = match.group(1) + match.group(2) + "_mismatch"
            found += 1
        if seed is not None and re.match(r"\.option.*\bseed=\d+", line, re.IGNORECASE):
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
            seeds += 1
        lines.append(line)
    if found != 1:
        raise SimulationError("header: no single cornerMOSlv.lib line to switch to mismatch")
    if seed is not None and seeds != 1:
        raise SimulationError("header: no single .option line with a seed")
    return "\n".join(lines) + "\n"


def compose(deck, corner, params=None, mismatch=False, extra="", seed=None):
    """Deck text behind the corner's header and netlist.

    The deck's own .param vdd and cell includes are dropped, as sign-off drops
    them, and its other includes are made absolute.
    """
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    title, body = lines[0], lines[1:]
    header = corner.header.read_text()
    if mismatch:
        header = mismatch_header(header, seed)

    kept = []
    for line in body:
        stripped = line.strip().lower()
        if stripped.startswith(".param vdd"):
            continue
        if stripped.startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            if target.endswith("array_core.spice") or "build/cells" in target:
                continue
            line = f".include {(deck.parent / target).resolve()}"
        kept.append(CORE_NODE.sub(r"\1_\2", line))

    text = [title, header, f".include {corner.netlist.resolve()}"]
    for name, value in (params or {}).items():
        text.append(f".param {name}={value}")
    if extra:
        text.append(extra)
    text.extend(kept)
    return "\n".join(text) + "\n"


def run(deck, corner, name, params=None, mismatch=False, extra="", minutes=20, seed=None):
    """Runs one deck in its own folder under the corner's; returns the folder and log."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "run.sp"
    netlist.write_text(compose(deck, corner, params, mismatch, extra, seed))
    try:
        done = subprocess.run(["ngspice", "-b", str(netlist)], cwd=folder, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}, see {folder / 'run.log'}")
    for line in log.splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"{name}: '{line.strip()}' in {folder / 'run.log'}")
    return folder, log


def figures(log):
    """Figures printed as 'name = number'.

    ngspice also prints 'name = text' lines, which are passed over; a number
    that is not finite is an error.
    """
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            continue
        if not math.isfinite(number):
            raise SimulationError(f"figure {name} is {value}")
        found[name] = number
    return found


def need(found, *names, where=""):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{where}: no figure {', '.join(missing)}")
    return [found[name] for name in names]


def read_table(path, vectors):
    """wrdata output of `vectors` vectors: the scale once, then each vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * vectors or data.shape[0] < 2:
        raise SimulationError(f"{path}: expected {2 * vectors} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-numeric values")
    return data[:, 0], data[:, 1::2]
