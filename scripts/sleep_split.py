#!/usr/bin/env python3
# ==============================================================================
# sleep_split.py : retention current split between the macro's blocks
# ==============================================================================
"""deck: writes the split deck from the sleep bench and the netlists (--bank: the bank's).
Without a command: reads the split run's log in $SIGNOFF_DIR and prints the split."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORE = "davret_core"
DEVICES = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}
TERMINALS = "dgsb"

# Blocks of davret_core by instance path, first match wins. The footer is
# measured on its VVSS side, every other group on VDD.
GROUPS = [
    ("header", ("xhdr.",)),
    ("holders", ("xper.xw",)),
    ("control", ("xctl.", "xper.", "xdec.")),
    ("array", ("xarr.",)),
]
FOOTER = "xfoot."

# The bank's core, by the same rules. The write columns of every tile hold
# their bitlines at VDD.
BANK_CORE = "davret64_core"
BANK_GROUPS = [
    ("header", ("xhdr.",)),
    ("holders", ("xcols.xw",)),
    ("control", ("xctl.", "xcols.", "xdec.", "xrows.")),
    ("array", ("xt0.", "xt1.", "xt2.", "xt3.")),
]
# The column block's VDD reaches it through a 0 V source on a net of its own.
BANK_VDD_NETS = ("vdd_cols",)
BANK_NETLISTS = ["davret64.spice", "decoder.spice", "bank_rows.spice", "bank_columns.spice", "array_core.spice"]
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$")


class SplitError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line):
    """Name, nodes and subcircuit of an X line; parameters (a=b) are dropped."""
    words = [word for word in line.split() if "=" not in word]
    return words[0], words[1:-1], words[-1]


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            if line.startswith(".subckt"):
                words = [word for word in line.split() if "=" not in word]
                current = subcircuits[words[1]] = (words[2:], [])
            elif line.startswith(".ends"):
                current = None
            elif current is not None and line.startswith("x"):
                current[1].append(instance(line))
    return subcircuits


def devices(subcircuits, name, nets, path):
    """Every kit MOS below subcircuit name, as (path, kind, {terminal: net})."""
    ports, instances = subcircuits[name]
    found = []
    for inst, nodes, target in instances:
        outer = [nets.get(node, path + node) for node in nodes]
        if target in DEVICES:
            if len(nodes) != 4:
                raise SplitError(f"{path}{inst}: {len(nodes)} terminals")
            found.append((path + inst, target, dict(zip(TERMINALS, outer))))
        elif target in subcircuits:
            inner_ports = subcircuits[target][0]
            if len(inner_ports) != len(nodes):
                raise SplitError(f"{path}{inst}: {len(nodes)} nodes for {target}")
            found += devices(subcircuits, target, dict(zip(inner_ports, outer)), f"{path}{inst}.")
        else:
            raise SplitError(f"{path}{inst}: subcircuit {target} not found")
    return found


def probes(subcircuits, core_vdd="vdd", core=CORE, groups=GROUPS, vdd_nets=()):
    """Terminal currents by group, as (group, sign, vector).

    The kit's PSP reports a PMOS's terminal currents with the opposite sign,
    so sign turns every probe into the current entering the device."""
    ports = subcircuits[core][0]
    nets = {port: "top." + port for port in ports}
    vdd, vvss = {"top." + core_vdd, *vdd_nets}, "vvss"
    found = []
    for path, kind, terminals in devices(subcircuits, core, nets, ""):
        vector = f"@n.xdut.{path}.n{kind}"
        if path.startswith(FOOTER):
            group, rail = "footer", {vvss}
        else:
            group = next((label for label, prefixes in groups if path.startswith(prefixes)), None)
            rail = vdd
        for terminal, net in terminals.items():
            if net not in rail:
                continue
            if group is None:
                raise SplitError(f"{path} draws from VDD and is in no group")
            found.append((group, DEVICES[kind], f"{vector}[i{terminal}e]"))
    return found


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

CONTROL = """.control
* DC retention point, as in the sleep bench
save v(vdd) v(xdut.vvss) i(vvdd)
.include {save}
{saves}
dc vpattern 1 0 -0.5
rusage all > rusage_split.txt
let vdd_rail = v(vdd)
let vvss_rail = v(xdut.vvss)
.include {check}
let retention_errors = pattern_errors
echo "retention_errors = $&retention_errors"

* group sums, in nA
let i_sleep_na = -i(vvdd)[last]*1e9
let vvss_mv = v(xdut.vvss)[last]*1000
{sums}
if retention_errors = 0
  echo "vvss_mv = $&vvss_mv"
{echoes}
end
.endc
.end
"""


def pattern_files(folder):
    """Force and check files for the schematic core, whose storage nodes keep their dots."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import gen_pattern

    shape = dict(array="xdut.xarr", form="{cell}.{node}", prefix="split")
    files = {"pattern_force.spice": gen_pattern.force_lines(**shape),
             "pattern_check.spice": gen_pattern.check_lines(**shape),
             "pattern_save.spice": gen_pattern.save_lines(**shape)}
    for name, lines in files.items():
        (folder / name.replace("pattern", "split")).write_text("\n".join(lines) + "\n")


def deck(sleep_deck, netlists, out, schematic=False, bank=False):
    """The sleep bench's circuit with its own DC point and the group probes.

    The drawn core's devices are renumbered in its extraction, so the array is
    probed only on the schematic core; on the extraction it is what VDD feeds
    beyond the other groups."""
    text = Path(sleep_deck).read_text()
    circuit = text.split(".control")[0]
    bench = Path(sleep_deck).resolve().parent
    folder = Path(out).resolve().parent
    if schematic and bank:
        raise SplitError("the bank's split runs on the extracted tiles only")
    if schematic:
        pattern_files(folder)

    # includes become absolute, since the deck is written under build/
    lines = []
    for line in circuit.splitlines():
        if line.strip().lower().startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            if schematic and target == "pattern_force.spice":
                line = f".include {folder / 'split_force.spice'}"
            else:
                line = f".include {(bench / target).resolve()}"
        lines.append(line)

    core, rules = (BANK_CORE, BANK_GROUPS) if bank else (CORE, GROUPS)
    found = probes(read_subcircuits(netlists), core=core, groups=rules, vdd_nets=BANK_VDD_NETS if bank else ())
    groups = ["footer"] + [label for label, _ in rules if schematic or label != "array"]
    sums, echoes = [], []
    for group in groups:
        members = [(sign, vector) for label, sign, vector in found if label == group]
        if not members:
            continue
        sums.append(f"let i_{group}_na = 0")
        for sign, vector in members:
            sums.append(f"let probe = {vector}")
            sums.append(f"let i_{group}_na = i_{group}_na + {sign}e9*probe[last]")
        echoes.append(f'  echo "i_{group}_na = $&i_{group}_na"')
    echoes.insert(0, '  echo "i_sleep_na = $&i_sleep_na"')
    saves = "\n".join(f"save {vector}" for _, _, vector in found)
    patterns = folder / "split" if schematic else bench / ("bank_pattern" if bank else "pattern")
    control = CONTROL.format(saves=saves, check=f"{patterns}_check.spice", save=f"{patterns}_save.spice", sums="\n".join(sums), echoes="\n".join(echoes))
    return "\n".join(lines) + "\n" + control


# ------------------------------------------------------------------------------
# Split from a run's log
# ------------------------------------------------------------------------------

def read_figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SplitError(f"figure {match.group(1)} is {match.group(2)}") from None
    return found


def split(found):
    """Rows of the split, and the figures that the run did not print.

    Without array probes (the extracted core) the array's figure is what VDD
    feeds beyond the other groups; with them, that remainder is printed as
    unassigned and should be near zero."""
    if found.get("retention_errors") != 0:
        raise SplitError(f"retention_errors = {found.get('retention_errors')}: no retention point")
    if "i_sleep_na" not in found:
        raise SplitError("no figure i_sleep_na")
    total = found["i_sleep_na"]
    if total <= 0:
        raise SplitError(f"sleep current {total} nA")

    groups = ["i_header_na", "i_holders_na", "i_control_na"]
    missing = [name for name in ["i_footer_na"] + groups if name not in found]
    beyond = total - sum(found[name] for name in groups if name in found)
    values = {name: found[name] for name in ["i_footer_na"] + groups if name in found}
    if "i_array_na" in found:
        values["i_array_na"] = found["i_array_na"]
        values["i_unassigned_na"] = beyond - found["i_array_na"]
    else:
        values["i_array_na"] = beyond
    if "i_footer_na" in values:
        values["i_array_direct_na"] = values["i_array_na"] - values["i_footer_na"]
    rows = [(name, value, value / total) for name, value in values.items()]
    return total, rows, missing


def report(log):
    total, rows, missing = split(read_figures(log))
    lines = [f"i_sleep_na = {total:.4g}"]
    lines += [f"{name} = {value:.4g}" for name, value, _ in rows]
    lines += [f"share_{name[2:-3]}_pct = {100 * share:.3g}" for name, _, share in rows]
    return lines, missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", nargs="?", choices=["deck"])
    parser.add_argument("out", nargs="?", help="split deck to write")
    parser.add_argument("--sleep", default=str(ROOT / "bench/sleep.sp"))
    parser.add_argument("--schematic", action="store_true", help="probe the schematic core's devices too")
    parser.add_argument("--bank", action="store_true", help="the bank's core and its sleep bench")
    args = parser.parse_args()

    try:
        if args.command == "deck":
            if args.bank:
                netlists = [ROOT / "spice" / name for name in BANK_NETLISTS]
                sleep_deck = ROOT / "bench/bank_sleep.sp" if args.sleep == parser.get_default("sleep") else args.sleep
            else:
                netlists = [ROOT / "spice/davret.spice", ROOT / "spice/decoder.spice",
                            ROOT / "spice/periphery.spice", ROOT / "spice/array_core.spice"]
                sleep_deck = args.sleep
            netlists += sorted((ROOT / "build/cells").glob("*.spice"))
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(deck(sleep_deck, netlists, args.out, args.schematic, args.bank))
            return 0
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        lines, missing = report((folder / "run.log").read_text())
    except (SplitError, OSError, KeyError) as failure:
        print(f"sleep_split: {failure}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if missing:
        print(f"sleep_split: no figure {', '.join(missing)} in the run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
