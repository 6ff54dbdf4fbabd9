# =============================================================================
# test_bank_read_ic.py : stored data of the bank read bench
# =============================================================================

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_bank_read_ic  # noqa: E402


def levels():
    found = {}
    for line in gen_bank_read_ic.lines():
        for node, value in re.findall(r"v\(([\w.]+)\)=(\S+)", line):
            assert node not in found
            found[node] = value
    return found


def test_committed_file_is_current():
    committed = (ROOT / "bench" / "bank_read_ic.spice").read_text().splitlines()
    assert committed == gen_bank_read_ic.lines()


def test_every_cell_set_once_and_opposite():
    found = levels()
    assert len(found) == 4 * 16 * 8 * 2
    for node, value in found.items():
        if node.endswith(".q"):
            assert {value, found[node + "b"]} == {"0", "{vdd}"}


def test_row_fifteen_column_seven_holds_one():
    found = levels()
    ones = {node[:-2] for node, value in found.items() if node.endswith(".q") and value == "{vdd}"}
    assert ones == {f"xt{tile}.xr15c7" for tile in range(4)}
