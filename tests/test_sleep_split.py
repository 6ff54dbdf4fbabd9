# ==============================================================================
# test_sleep_split.py : retention current split by block
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sleep_split  # noqa: E402

CORE = """
.subckt davret_core FOOT_ON D VDD VSS
xhdr hdr_n VDDP VDD header
xctl FOOT_ON hdr_n VDD VSS ctl
xfoot FOOT_ON VVSS VSS footer
xper D VDDP VDD VSS per
.ends
.subckt header G VDDP VDD
XMH VDDP G VDD VDD sg13_lv_pmos w=30u l=0.25u ng=10 m=1
.ends
.subckt ctl A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt footer FOOT_ON VVSS VSS
XMSW VVSS FOOT_ON VSS VSS sg13_lv_nmos w=8u l=0.13u
XMD1 VVSS VVSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
.subckt per D VDDP VDD VSS
xw0 D WBL VDDP VDD VSS wcol
.ends
.subckt wcol D WBL VDDP VDD VSS
XMPL WBL D VDD
+ VDD sg13_lv_pmos w=0.6u l=0.13u
XMWL WBL D VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE)
    return sleep_split.read_subcircuits([path])


def figures(**values):
    found = {"retention_errors": 0, "i_sleep_na": 80.0, "i_footer_na": 35.0, "i_header_na": 9.0,
             "i_holders_na": 6.0, "i_control_na": 18.0}
    found.update(values)
    return {name: value for name, value in found.items() if value is not None}


# ------------------------------------------------------------------------------
# Probes from the netlist
# ------------------------------------------------------------------------------

def test_probes_group_every_terminal_on_the_rail(netlist):
    found = sleep_split.probes(netlist)
    by_vector = {vector: (group, sign) for group, sign, vector in found}
    assert by_vector == {
        "@n.xdut.xhdr.xmh.nsg13_lv_pmos[ise]": ("header", -1),
        "@n.xdut.xhdr.xmh.nsg13_lv_pmos[ibe]": ("header", -1),
        "@n.xdut.xctl.xp.nsg13_lv_pmos[ise]": ("control", -1),
        "@n.xdut.xctl.xp.nsg13_lv_pmos[ibe]": ("control", -1),
        "@n.xdut.xfoot.xmsw.nsg13_lv_nmos[ide]": ("footer", 1),
        "@n.xdut.xfoot.xmd1.nsg13_lv_nmos[ide]": ("footer", 1),
        "@n.xdut.xfoot.xmd1.nsg13_lv_nmos[ige]": ("footer", 1),
        "@n.xdut.xper.xw0.xmpl.nsg13_lv_pmos[ise]": ("holders", -1),
        "@n.xdut.xper.xw0.xmpl.nsg13_lv_pmos[ibe]": ("holders", -1),
    }


def test_a_core_without_holders_has_no_holder_probe(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE.replace("XMPL WBL D VDD\n+ VDD", "XMPL WBL D VDDP\n+ VDDP"))
    groups = {group for group, _, _ in sleep_split.probes(sleep_split.read_subcircuits([path]))}
    assert groups == {"header", "control", "footer"}


def test_a_block_on_its_own_vdd_net_is_probed_only_when_named(tmp_path):
    # the bank's column block reaches VDD through a 0 V source on VDD_COLS
    path = tmp_path / "core.spice"
    path.write_text(CORE.replace("xper D VDDP VDD VSS per", "vcols VDD VDD_COLS 0\nxper D VDDP VDD_COLS VSS per"))
    netlist = sleep_split.read_subcircuits([path])
    assert "holders" not in {group for group, _, _ in sleep_split.probes(netlist)}
    found = sleep_split.probes(netlist, vdd_nets=sleep_split.BANK_VDD_NETS)
    assert {vector for group, _, vector in found if group == "holders"} == {
        "@n.xdut.xper.xw0.xmpl.nsg13_lv_pmos[ise]", "@n.xdut.xper.xw0.xmpl.nsg13_lv_pmos[ibe]"}


def test_a_device_on_vdd_outside_every_group_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE.replace("xfoot FOOT_ON VVSS VSS footer", "xfoot FOOT_ON VVSS VSS footer\nxodd VDD VSS ctl"))
    with pytest.raises(sleep_split.SplitError, match="xodd"):
        sleep_split.probes(sleep_split.read_subcircuits([path]))


def test_a_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE.replace(".subckt footer", ".subckt footer_old"))
    with pytest.raises(sleep_split.SplitError, match="footer"):
        sleep_split.probes(sleep_split.read_subcircuits([path]))


# ------------------------------------------------------------------------------
# Split from the figures
# ------------------------------------------------------------------------------

def test_array_is_what_vdd_feeds_beyond_the_groups():
    total, rows, missing = sleep_split.split(figures())
    values = {name: value for name, value, _ in rows}
    assert total == 80.0 and missing == []
    assert values["i_array_na"] == pytest.approx(47.0)
    assert values["i_array_direct_na"] == pytest.approx(12.0)
    shares = {name: share for name, _, share in rows}
    assert shares["i_footer_na"] == pytest.approx(35.0 / 80.0)


def test_probed_array_leaves_the_remainder_unassigned():
    _, rows, _ = sleep_split.split(figures(i_array_na=46.5))
    values = {name: value for name, value, _ in rows}
    assert values["i_array_na"] == 46.5
    assert values["i_unassigned_na"] == pytest.approx(0.5)


def test_missing_holders_are_reported():
    _, rows, missing = sleep_split.split(figures(i_holders_na=None))
    assert missing == ["i_holders_na"]
    assert {name for name, _, _ in rows} >= {"i_footer_na", "i_header_na", "i_control_na", "i_array_na"}


@pytest.mark.parametrize("values", [dict(retention_errors=3), dict(retention_errors=None),
                                    dict(i_sleep_na=None), dict(i_sleep_na=-79.0)])
def test_no_retention_point_fails(values):
    with pytest.raises(sleep_split.SplitError):
        sleep_split.split(figures(**values))


def test_a_garbled_figure_fails():
    with pytest.raises(sleep_split.SplitError, match="i_footer_na"):
        sleep_split.read_figures("retention_errors = 0\ni_footer_na = 3.4.5\n")


def test_report_from_a_log():
    log = "\n".join(f"{name} = {value}" for name, value in figures().items())
    lines, missing = sleep_split.report("Doing analysis at TEMP = 70\n" + log)
    assert missing == []
    assert "i_array_na = 47" in lines and "share_header_pct = 11.2" in lines
