# =============================================================================
# test_bank_columns.py : the generated column block of the bank
# =============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_bank_columns  # noqa: E402

PORTS = ("D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 TSEL0 TSEL1 TSEL2 TSEL3 "
         "WCLK PRE_N LAT ISO_N FOOT_ON INLAT INLAT_N").split()
for _tile in range(4):
    for _prefix in ("WBL", "WBLB", "SO"):
        PORTS += [f"T{_tile}_{_prefix}{bit}" for bit in range(8)]
PORTS += ["VDDP", "VDD", "VSS"]


def instances(lines):
    return [line.split() for line in lines if line.startswith("x")]


def test_committed_netlist_is_current():
    committed = (ROOT / "spice" / "bank_columns.spice").read_text().splitlines()
    assert committed == gen_bank_columns.lines()


def test_ports_in_order():
    lines = gen_bank_columns.lines()
    start = lines.index(".subckt bank_columns")
    ports = []
    for line in lines[start + 1:]:
        if not line.startswith("+ "):
            break
        ports += line[2:].split()
    assert ports == PORTS


def test_each_tile_writes_on_its_own_clock():
    rows = instances(gen_bank_columns.lines())
    gates = {row[2]: row[3] for row in rows if row[-1] == "wgate"}
    assert gates == {f"TSEL{tile}": f"twclk{tile}" for tile in range(4)}
    for row in rows:
        if row[-1] == "wcol":
            tile = int(row[4][1])
            assert row[2] == f"twclk{tile}" and row[3] == f"wpre_n{tile}"
    assert sum(row[-1] == "wcol" for row in rows) == 32


def test_multiplexer_takes_every_tile():
    rows = instances(gen_bank_columns.lines())
    muxes = [row for row in rows if row[-1] == "colmux"]
    assert len(muxes) == 8
    for bit, row in enumerate(muxes):
        assert row[1:5] == [f"T{tile}_SO{bit}" for tile in range(4)]
        assert row[5] == f"so{bit}"


def test_tile_three_has_the_longest_sense_wire():
    assert gen_bank_columns.sense_wire_um(3, 7) == max(
        gen_bank_columns.sense_wire_um(tile, bit) for tile in range(4) for bit in range(8))
    assert 180 < gen_bank_columns.sense_wire_um(3, 0) < 220
