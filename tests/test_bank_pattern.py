# =============================================================================
# test_bank_pattern.py : the bank's stored pattern and its generated files
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gen_pattern  # noqa: E402
from test_pattern import VDD, VVSS, count_errors  # noqa: E402



def bank_levels(changes=None):
    nodes = {}
    for cell, value in gen_pattern.bank_cells():
        nodes[gen_pattern.node(cell, "q")] = VDD if value else VVSS
        nodes[gen_pattern.node(cell, "qb")] = VVSS if value else VDD
    nodes.update(changes or {})
    return nodes


def bank_errors(tmp_path, nodes):
    return count_errors(tmp_path, nodes, array=gen_pattern.BANK, stored=gen_pattern.bank_cells())


def test_bank_pattern_is_the_documented_one():
    words = gen_pattern.bank_pattern()
    assert len(words) == 64
    assert words[0] == 0b10100011 and words[63] == 0b01011100
    assert words[1:63] == [0xAA if word % 2 else 0x55 for word in range(1, 63)]


def test_checkerboard_runs_across_tiles():
    # columns 8t + b of one row alternate over the whole bank width
    stored = dict(gen_pattern.bank_cells())
    for row in range(1, 15):
        line = [stored[f"xdut.xt{tile}.xr{row}c{bit}"] for tile in range(4) for bit in range(8)]
        assert all(left != right for left, right in zip(line, line[1:]))


def test_word_sits_in_its_tile_and_row():
    stored = dict(gen_pattern.bank_cells())
    assert len(stored) == 512
    # word 63 is row 15 of tile 3: 01011100, bit 2 is 1 and bit 7 is 0
    assert stored["xdut.xt3.xr15c2"] == 1 and stored["xdut.xt3.xr15c7"] == 0
    # word 0 is row 0 of tile 0: 10100011
    assert [stored[f"xdut.xt0.xr0c{bit}"] for bit in range(8)] == [1, 1, 0, 0, 0, 1, 0, 1]


def test_force_names_are_unique_and_extracted():
    lines = [line for line in gen_pattern.force_lines(stored=gen_pattern.bank_cells(), array=gen_pattern.BANK)
             if line.startswith("s")]
    names = [line.split()[0] for line in lines]
    assert len(names) == 512 and len(set(names)) == 512
    assert all(".xt" in line.split()[1] and line.split()[1].endswith(("_q", "_qb")) for line in lines)


def test_bank_pattern_passes(tmp_path):
    assert bank_errors(tmp_path, bank_levels()) == 0


def test_flipped_cell_in_far_tile_is_caught(tmp_path):
    # word 63, bit 7 stores 0; flipped, both of its nodes are wrong
    flipped = {"xdut.xt3.xr15c7_q": VDD, "xdut.xt3.xr15c7_qb": VVSS}
    assert bank_errors(tmp_path, bank_levels(flipped)) == 2


def test_missing_tile_vector_is_an_error(tmp_path):
    nodes = bank_levels()
    del nodes["xdut.xt2.xr5c3_q"]
    assert bank_errors(tmp_path, nodes) >= 1
