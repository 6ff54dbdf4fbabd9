# =============================================================================
# test_bank_latch_force.py : switches of the bank's VDDP-domain storage
# =============================================================================

import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import gen_latch_force  # noqa: E402
from test_latch_force import subcircuits  # noqa: E402

SWITCH = re.compile(r"^sa([hl])_(\w+) (\S+) (\S+) latch_a_on 0 latch_switch$")


def resolves(node, cells):
    parts = node.lower().split(".")
    assert parts[0] == "xdut"
    cell = "davret64_core"
    for instance in parts[1:-1]:
        cell = cells[cell]["instances"].get(instance)
        if cell is None:
            return False
    return parts[-1] in cells[cell]["nets"]


def test_committed_file_is_the_generated_one():
    committed = (ROOT / "bench" / "bank_latch_force.spice").read_text()
    lines = gen_latch_force.force_lines(gen_latch_force.bank_storage(), "a", "bank_latch_force.spice")
    assert committed == "\n".join(lines) + "\n"


def test_set_a_alone_forces_every_loop():
    lines = gen_latch_force.force_lines(gen_latch_force.bank_storage(), "a", "bank_latch_force.spice")
    found = {}
    for line in lines:
        if line.startswith("s"):
            match = SWITCH.match(line)
            assert match, line
            side, name, node, rail = match.groups()
            assert rail == ("xdut.vddp" if side == "h" else "0")
            found[(side, name)] = node
    for name, first, second in gen_latch_force.bank_storage():
        assert found[("h", name)] == first and found[("l", name)] == second
    assert len(found) == 2 * len(gen_latch_force.bank_storage())


def test_bank_storage_covers_every_vddp_loop():
    names = Counter(name.split("_")[0].rstrip("0123456789") for name, _, _ in gen_latch_force.bank_storage())
    # 6 latches in the decoder, 2 in the tile decoder, 8 data latches, the
    # 2 enable latches of phase, 8 output latches and 32 keeper loops
    assert names == Counter({"dec": 6, "rows": 2, "cols": 8, "phase": 2, "rout": 8, "rsense": 32})
    nodes = [node for _, first, second in gen_latch_force.bank_storage() for node in (first, second)]
    assert len(nodes) == len(set(nodes))


def test_every_forced_node_exists_in_the_bank_netlist():
    cells = subcircuits()
    for _, first, second in gen_latch_force.bank_storage():
        assert resolves(first, cells), first
        assert resolves(second, cells), second
    assert not resolves("xdut.xcols.xr8.x", cells)
    assert not resolves("xdut.t4_rbl0", cells)
