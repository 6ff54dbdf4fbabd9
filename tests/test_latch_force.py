# =============================================================================
# test_latch_force.py : switches of the VDDP-domain storage in the sleep bench
# =============================================================================

import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_latch_force  # noqa: E402

SWITCH = re.compile(r"^s([ab])([hl])_(\w+) (\S+) (\S+) (latch_[ab]_on) 0 latch_switch$")


def switches():
    for line in gen_latch_force.force_lines():
        if line.startswith("s"):
            match = SWITCH.match(line)
            assert match, line
            yield match.groups()


def subcircuits():
    """Nets and instances of every subcircuit of the SPICE levels and leaf schematics."""
    cells = {}
    for path in (ROOT / "spice").glob("*.spice"):
        text = re.sub(r"\n\+", " ", path.read_text())
        name = None
        for line in text.splitlines():
            words = line.lower().split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                name = words[1]
                cells[name] = {"nets": set(words[2:]), "instances": {}}
            elif words[0].startswith(".ends"):
                name = None
            elif name and words[0][0] in "xmcr":
                cells[name]["nets"].update(words[1:-1] if words[0][0] == "x" else words[1:3])
                if words[0][0] == "x":
                    cells[name]["instances"][words[0]] = words[-1]
    for path in (ROOT / "cells").glob("*.sch"):
        labels = re.findall(r"\blab=(\w+)", path.read_text())
        cells[path.stem] = {"nets": {label.lower() for label in labels}, "instances": {}}
    return cells


def resolves(node, cells):
    """Whether a dotted node name from xdut names a net that the netlist has."""
    parts = node.lower().split(".")
    assert parts[0] == "xdut"
    cell = "davret_core"
    for instance in parts[1:-1]:
        cell = cells[cell]["instances"].get(instance)
        if cell is None:
            return False
    return parts[-1] in cells[cell]["nets"]


def test_committed_file_is_the_generated_one():
    committed = (ROOT / "bench" / "latch_force.spice").read_text()
    assert committed == "\n".join(gen_latch_force.force_lines()) + "\n"


def test_every_loop_is_forced_both_ways():
    found = {}
    for state, side, name, node, rail, control, in switches():
        assert control == f"latch_{state}_on"
        assert rail == ("xdut.vddp" if side == "h" else "0")
        found[(state, side, name)] = node
    for name, first, second in gen_latch_force.storage():
        assert found[("a", "h", name)] == first and found[("a", "l", name)] == second
        assert found[("b", "h", name)] == second and found[("b", "l", name)] == first
    assert len(found) == 4 * len(gen_latch_force.storage())


def test_storage_covers_every_vddp_loop():
    names = Counter(name.split("_")[0].rstrip("0123456789") for name, _, _ in gen_latch_force.storage())
    # 6 input latches in the decoder, 8 in the periphery, 2 enable latches,
    # 8 output latches and 8 keeper loops
    assert names == Counter({"dec": 6, "per": 8, "phase": 2, "rout": 8, "rsense": 8})
    nodes = [node for _, first, second in gen_latch_force.storage() for node in (first, second)]
    assert len(nodes) == len(set(nodes))


def test_every_forced_node_exists_in_the_netlist():
    # A switch on a misspelt node would force a new floating net and leave the
    # latch alone, as the pattern switches once did (design notes, item 2.18).
    cells = subcircuits()
    for _, first, second in gen_latch_force.storage():
        assert resolves(first, cells), first
        assert resolves(second, cells), second


def test_resolver_refuses_a_wrong_node():
    cells = subcircuits()
    assert not resolves("xdut.xdec.xla0.y", cells)
    assert not resolves("xdut.xper.xr8.x", cells)
    assert resolves("xdut.xdec.xphase.wren_q", cells)
