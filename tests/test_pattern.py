# =============================================================================
# test_pattern.py : the generated pattern check, run in ngspice
# =============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gen_pattern  # noqa: E402

VDD = 1.2
VVSS = 0.25



HOLD = dict(array=gen_pattern.HOLD_ARRAY, form=gen_pattern.HOLD_NODE)


def levels(changes=None, array=gen_pattern.ARRAY, form=gen_pattern.NODE):
    """Storage node voltages of the stored pattern, with some nodes moved."""
    nodes = {}
    for cell, value in gen_pattern.cells(array):
        nodes[gen_pattern.node(cell, "q", form)] = VDD if value else VVSS
        nodes[gen_pattern.node(cell, "qb", form)] = VVSS if value else VDD
    nodes.update(changes or {})
    return nodes


def count_errors(tmp_path, nodes, vdd=VDD, vvss=VVSS, **where):
    """Runs the generated check on fixed node voltages and returns pattern_errors.

    A two-point DC sweep stands in for the benches' analyses, since ngspice
    cannot index the scalars of an operating point."""
    (tmp_path / "pattern_check.spice").write_text("\n".join(gen_pattern.check_lines(**where)) + "\n")
    deck = ["pattern check test", f"vvdd vdd 0 {vdd}", f"vvvss vvss 0 {vvss}", "vstep step 0 0"]
    deck += [f"v{index} {node} 0 {value}" for index, (node, value) in enumerate(nodes.items())]
    deck += [".control", "dc vstep 0 1 1", "let vdd_rail = v(vdd)", "let vvss_rail = v(vvss)",
             ".include pattern_check.spice", 'echo "pattern_errors = $&pattern_errors"', ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.findall(r"pattern_errors = (\S+)", run.stdout)
    assert found, run.stdout + run.stderr
    return float(found[-1])


def test_pattern_is_the_documented_one():
    words = gen_pattern.pattern()
    assert words[0] == 0b10100011 and words[15] == 0b01011100
    assert words[1] == 0xAA and words[2] == 0x55


def test_every_cell_is_checked_on_both_nodes():
    text = "\n".join(gen_pattern.check_lines())
    assert text.count("high_floor\n") == gen_pattern.WORDS * gen_pattern.BITS
    assert text.count("low_ceiling\n") == gen_pattern.WORDS * gen_pattern.BITS


def test_held_pattern_passes(tmp_path):
    assert count_errors(tmp_path, levels()) == 0


def test_high_node_below_its_rail_is_caught(tmp_path):
    # word 0 bit 0 stores 1: its Q is the high node
    assert count_errors(tmp_path, levels({"xdut.xarr.xr0c0_q": VDD - 0.15})) == 1
    assert count_errors(tmp_path, levels({"xdut.xarr.xr0c0_q": VDD - 0.05})) == 0


def test_low_node_above_virtual_ground_is_caught(tmp_path):
    # word 0 bit 2 stores 0: its Q is the low node, judged against VVSS and not VSS
    assert count_errors(tmp_path, levels({"xdut.xarr.xr0c2_q": VVSS + 0.15})) == 1
    assert count_errors(tmp_path, levels({"xdut.xarr.xr0c2_q": VVSS + 0.05})) == 0


def test_flipped_cell_counts_both_nodes(tmp_path):
    flipped = {"xdut.xarr.xr15c7_q": VDD, "xdut.xarr.xr15c7_qb": VVSS}
    assert gen_pattern.pattern()[15] >> 7 & 1 == 0
    assert count_errors(tmp_path, levels(flipped)) == 2


def test_metastable_cell_is_caught(tmp_path):
    # nodes 0.2 V apart in the right direction, as a loose check would pass
    middle = {"xdut.xarr.xr7c3_q": 0.8, "xdut.xarr.xr7c3_qb": 0.6}
    assert count_errors(tmp_path, levels(middle)) == 2


def test_rails_come_from_the_bench(tmp_path):
    # the same nodes against a supply 0.2 V higher fail on every high node
    assert count_errors(tmp_path, levels(), vdd=VDD + 0.2) == gen_pattern.WORDS * gen_pattern.BITS


def test_missing_rail_vector_fails(tmp_path):
    (tmp_path / "pattern_check.spice").write_text("\n".join(gen_pattern.check_lines()) + "\n")
    deck = ["missing rails", "vstep step 0 0"]
    deck += [f"v{index} {node} 0 {value}" for index, (node, value) in enumerate(levels().items())]
    deck += [".control", "dc vstep 0 1 1", ".include pattern_check.spice", 'echo "pattern_errors = $&pattern_errors"', ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.findall(r"pattern_errors = (\S+)", run.stdout)
    assert found and float(found[-1]) == 2 * gen_pattern.WORDS * gen_pattern.BITS


def test_missing_node_fails(tmp_path):
    nodes = levels()
    del nodes["xdut.xarr.xr9c4_qb"]
    assert count_errors(tmp_path, nodes) == 1


def test_committed_files_are_the_generated_ones(tmp_path):
    gen_pattern.main(tmp_path)
    bench = Path(__file__).resolve().parent.parent / "bench"
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == ["bank_hold_check.spice", "bank_hold_force.spice", "bank_hold_save.spice",
                       "bank_pattern_check.spice", "bank_pattern_force.spice", "bank_pattern_save.spice",
                       "hold_array.spice", "hold_check.spice", "hold_force.spice", "hold_save.spice",
                       "pattern_check.spice", "pattern_force.spice", "pattern_save.spice"]
    for name in written:
        assert (bench / name).read_text() == (tmp_path / name).read_text(), name


def test_hold_array_has_every_cell_once_on_shared_lines():
    lines = gen_pattern.hold_array_lines()
    instances = [line.split() for line in lines if line.startswith("x")]
    assert len(instances) == gen_pattern.WORDS * gen_pattern.BITS
    assert [words[0] for words in instances] == [cell.split(".")[-1] for cell, _ in gen_pattern.cells()]
    # WWL RWL WBL WBLB RBL VDD VVSS VSS of the bitcell, write bitlines held at VDD
    assert all(words[1:] == ["wl", "wl", "vdd", "vdd", "rbl", "vdd", "vvss", "vss", "bitcell"] for words in instances)
    assert lines[4] == ".subckt hold_array wl rbl vdd vvss vss" and lines[-1] == ".ends hold_array"


def test_hold_switches_and_nodesets_follow_the_pattern():
    lines = gen_pattern.force_lines(prefix="hold", nodeset=0.2, **HOLD)
    switches = [line.split() for line in lines if line.startswith("s")]
    nodesets = [line.split() for line in lines if line.startswith(".nodeset")]
    assert len(switches) == len(nodesets) == gen_pattern.WORDS * gen_pattern.BITS
    for (cell, value), switch, nodeset in zip(gen_pattern.cells(HOLD["array"]), switches, nodesets):
        high, low = ("q", "qb") if value else ("qb", "q")
        assert switch[1] == f"{cell}.{high}" and switch[2] == "vdd"
        assert nodeset[1:] == [f"v({cell}.{high})={{vdd}}", f"v({cell}.{low})=0.2"]
    # word 15 bit 7 stores 0, so its QB is the node pulled up
    assert switches[-1][1] == "xdut.xr15c7.qb"


def test_hold_check_passes_and_catches_a_flipped_cell(tmp_path):
    assert count_errors(tmp_path, levels(**HOLD), **HOLD) == 0
    flipped = {"xdut.xr15c7.q": VDD, "xdut.xr15c7.qb": VVSS}
    assert count_errors(tmp_path, levels(flipped, **HOLD), **HOLD) == 2
