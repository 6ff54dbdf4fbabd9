# =============================================================================
# test_gen_bank_rows.py : the typed-out tile decoder netlist
# =============================================================================

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_bank_rows as bank  # noqa: E402


def subckt_ports(text):
    header = text.split(".subckt bank_rows", 1)[1].split("\n\n", 1)[0]
    return header.replace("+", " ").split()


def test_committed_netlist_is_current():
    assert (ROOT / "spice" / "bank_rows.spice").read_text() == bank.netlist()


def test_port_order():
    expected = ["A4", "A5", "INLAT", "INLAT_N", "WL_HOLD"]
    expected += [f"GWWL{row}" for row in range(16)]
    expected += [f"GRWL{row}" for row in range(16)]
    expected += [f"TSEL{tile}" for tile in range(4)]
    for tile in range(4):
        expected += [f"T{tile}_WWL{row}" for row in range(16)]
        expected += [f"T{tile}_RWL{row}" for row in range(16)]
    expected += ["VDDP", "VSS"]
    assert subckt_ports(bank.netlist()) == expected


def test_every_driver_gates_its_own_row_and_tile():
    drivers = [line.split() for line in bank.netlist().splitlines()
               if line.endswith(" lwdrv")]
    assert len(drivers) == 64
    seen = set()
    for name, gwwl, grwl, tsel, hold, wwl, rwl, vddp, vss, _ in drivers:
        tile, row = map(int, re.fullmatch(r"xt(\d)r(\d+)", name).groups())
        assert (gwwl, grwl, tsel, hold) == (f"GWWL{row}", f"GRWL{row}", f"TSEL{tile}", "WL_HOLD")
        assert (wwl, rwl, vddp, vss) == (f"T{tile}_WWL{row}", f"T{tile}_RWL{row}", "VDDP", "VSS")
        seen.add((tile, row))
    assert len(seen) == 64


def test_tsel_load_grows_with_distance():
    loads = [float(re.search(rf"^cwtsel{tile}\s+TSEL{tile}\s+VSS ([\d.]+)f", bank.netlist(),
                             re.M).group(1)) for tile in range(4)]
    assert loads == sorted(loads)
    assert abs(loads[3] - 0.2 * bank.tsel_length(3)) < 0.05
