# ==============================================================================
# test_model.py : model equations, known answers and bad inputs
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import access, bitline, probability, retention  # noqa: E402
from model.extraction import wire_capacitance  # noqa: E402
from model.spice import Corner, SimulationError, figures, mismatch_header, need, read_table  # noqa: E402

HEADER = """* tt_1p20V_27C
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.option seed=1
"""


# ------------------------------------------------------------------------------
# Probabilities
# ------------------------------------------------------------------------------

def test_tail_at_three_sigma():
    assert probability.gaussian_tail(3.0) == pytest.approx(1.35e-3, rel=1e-3)


def test_tail_at_zero_is_half():
    assert probability.gaussian_tail(0.0) == pytest.approx(0.5)


@pytest.mark.parametrize("z", [29.0, 30.0, 31.0, 35.0])
def test_log_tail_joins_the_exact_tail(z):
    exact = math.log10(0.5 * math.erfc(z / math.sqrt(2.0)))
    series = (-z * z / 2 - math.log(z * math.sqrt(2 * math.pi))
              + math.log(1 - z**-2 + 3 * z**-4 - 15 * z**-6)) * probability.LOG10_E
    assert probability.log10_gaussian_tail(z) == pytest.approx(exact, rel=1e-7)
    assert series == pytest.approx(exact, rel=1e-6)


def test_log_tail_beyond_a_double():
    # Q(50) is about 1.08e-545, far below the smallest double
    assert probability.log10_gaussian_tail(50.0) == pytest.approx(-544.966, abs=0.001)


@pytest.mark.parametrize("p, bits", [(1e-3, 128), (1e-3, 512), (2e-6, 65536), (0.5, 2)])
def test_array_fail_is_one_minus_all_pass(p, bits):
    assert probability.array_fail(p, bits) == pytest.approx(1 - (1 - p) ** bits, rel=1e-9)


def test_array_fail_of_tiny_bits_is_n_times_p():
    assert probability.log10_array_fail(-40.0, 512) == pytest.approx(-40.0 + math.log10(512))
    assert probability.log10_array_fail(-3.0, 512) == pytest.approx(math.log10(1 - (1 - 1e-3) ** 512))


@pytest.mark.parametrize("p, bits", [(-0.1, 10), (1.5, 10), (0.1, 0)])
def test_array_fail_rejects_nonsense(p, bits):
    with pytest.raises(ValueError):
        probability.array_fail(p, bits)


@pytest.mark.parametrize("mean, sigma", [(0.1, 0.0), (0.1, -1.0), (float("nan"), 0.01), (0.1, float("inf"))])
def test_fail_probability_needs_a_spread(mean, sigma):
    with pytest.raises(ValueError):
        probability.fail_probability(mean, sigma)


def test_fail_probability_of_a_margin_at_three_sigma():
    assert 10 ** probability.fail_probability(0.3, 0.1) == pytest.approx(1.35e-3, rel=1e-3)


# ------------------------------------------------------------------------------
# Worst of several
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.45, 0.82], [0.82, 0.45]])
def test_worst_in_both_orders(values):
    assert bitline.worst(values) == 0.45


@pytest.mark.parametrize("values", [[], [0.4, float("nan")], [None, 0.3]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(ValueError):
        bitline.worst(values)


# ------------------------------------------------------------------------------
# Read bitline
# ------------------------------------------------------------------------------

def column(i_on=50e-6, i_held=0.0, i_off=0.0, i_keep=0.0, c=20e-15, t1=4e-9, t0=1e-9):
    grid = np.linspace(0.0, 1.4, 281)
    flat = np.ones_like(grid)
    return bitline.Bitline(vddp=1.2, c_rbl=c, t_read1=t1, t_read0=t0, v_trip=0.7, rbl=grid,
                           i_on=i_on * flat, i_held=i_held * flat, i_off=i_off * flat,
                           i_sense=-i_keep * flat)


def test_read1_droop_without_keeper():
    # 15 x 10 nA + 50 nA for 4 ns on 20 fF is 40 mV
    model = column(i_held=50e-9, i_off=10e-9)
    assert model.read1_level() == pytest.approx(1.2 - 0.04, abs=1e-3)


def test_read1_clamped_at_hold_point():
    grid = np.linspace(0.0, 1.4, 281)
    model = column(i_off=10e-9, t1=1e-6)
    # keeper grows by 1 uA per volt below VDDP, so it carries 150 nA at 1.05 V
    model.i_sense = -np.clip(1.2 - grid, 0.0, None) * 1e-6
    assert model.hold_level() == pytest.approx(1.05, abs=0.006)
    assert model.read1_level() == pytest.approx(model.hold_level())


def keeper_column(keeper_per_volt, i_off):
    grid = np.linspace(0.0, 1.4, 281)
    model = column(i_off=i_off)
    model.i_sense = -np.clip(1.2 - grid, 0.0, None) * keeper_per_volt
    return model


def test_hold_level_between_grid_points():
    # 15 x 10.13 nA against 1 uA per volt: 151.95 mV below VDDP, off the 5 mV grid
    model = keeper_column(1e-6, 10.13e-9)
    assert model.hold_level() == pytest.approx(1.2 - 0.15195, abs=1e-6)


def test_hold_level_close_to_vddp():
    # 4.8 nA against 20 uA per volt: 0.24 mV below VDDP, inside the top grid step
    model = keeper_column(20e-6, 0.32e-9)
    assert model.hold_level() == pytest.approx(1.2 - 0.24e-3, abs=1e-7)


def test_hold_level_at_vddp_when_the_keeper_wins_there():
    model = keeper_column(1e-6, 0.0)
    model.i_sense = model.i_sense - 1e-9
    assert model.hold_level() == 1.2


def test_hold_level_without_keeper_falls_to_the_grid_foot():
    model = keeper_column(0.0, 10e-9)
    assert model.hold_level() == 0.0


@pytest.mark.parametrize("upper, lower", [(5e-9, 200e-9), (200e-9, 5e-9)])
def test_hold_level_takes_the_highest_crossing(upper, lower):
    # the keeper carries the leakage from 1.0 to 1.1 V and from 0.3 to 0.5 V,
    # with surpluses of either size, and RBL stops at the upper band's top,
    # within the grid step above it
    grid = np.linspace(0.0, 1.4, 281)
    model = column(i_off=10e-9)
    keep = np.full_like(grid, 100e-9)
    keep[(grid >= 1.0) & (grid <= 1.1)] = 150e-9 + upper
    keep[(grid >= 0.3) & (grid <= 0.5)] = 150e-9 + lower
    model.i_sense = -keep
    level = model.hold_level()
    assert 1.1 <= level < 1.105


@pytest.mark.parametrize("garble", ["nan", "short_grid", "falling_grid", "lengths"])
def test_hold_level_refuses_garbled_tables(garble):
    model = keeper_column(1e-6, 10e-9)
    if garble == "nan":
        model.i_sense = model.i_sense.copy()
        model.i_sense[100] = np.nan
    elif garble == "short_grid":
        model.rbl = np.linspace(0.0, 1.0, 281)
    elif garble == "falling_grid":
        model.rbl = model.rbl[::-1].copy()
    else:
        model.i_off = model.i_off[:-1]
    with pytest.raises(ValueError):
        model.hold_level()


@pytest.mark.parametrize("model, extracted", [(0.45, 0.5), (0.55, 0.5), (-0.45, -0.5), (-0.55, -0.5)])
def test_error_pct_in_both_directions(model, extracted):
    assert bitline.error_pct(model, extracted) == pytest.approx(10.0)


@pytest.mark.parametrize("model, extracted", [(0.5, 0.0), (float("nan"), 0.5), (0.5, float("inf"))])
def test_error_pct_of_nonsense_fails(model, extracted):
    with pytest.raises(ValueError):
        bitline.error_pct(model, extracted)


def test_read0_linear_discharge():
    # 50 uA for 0.2 ns on 20 fF is 0.5 V
    model = column(t0=0.2e-9)
    assert model.read0_level() == pytest.approx(0.7, abs=2e-3)


def test_read0_stops_at_ground():
    assert column(t0=5e-9).read0_level() == 0.0


def test_margin_takes_the_smaller_side():
    model = column(i_held=50e-9, i_off=10e-9, t0=0.2e-9)
    read1, read0 = model.margins()
    assert read1 == pytest.approx(0.46, abs=2e-3)
    assert read0 == pytest.approx(0.0, abs=3e-3)
    assert model.margin() == min(read1, read0)


def test_trip_point_interpolates():
    rbl = np.linspace(0, 1.2, 121)
    so = np.where(rbl < 0.7, 1.2, 0.0) + 0.0
    so = 1.2 * 0.5 * (1 - np.tanh(40 * (rbl - 0.7)))
    assert bitline.trip_point(rbl, so, 1.2) == pytest.approx(0.7, abs=1e-3)


def test_trip_point_needs_one_crossing():
    rbl = np.linspace(0, 1.2, 121)
    with pytest.raises(ValueError):
        bitline.trip_point(rbl, np.full_like(rbl, 1.2), 1.2)


def test_capacitance_of_a_ramp():
    # 100 uA on 25 fF discharges at 4 V/ns
    time = np.linspace(0, 2e-9, 2001)
    source = 100e-6 * np.clip((time - 1e-9) / 20e-12, 0, 1)
    charge = np.concatenate([[0.0], np.cumsum((source[1:] + source[:-1]) / 2 * np.diff(time))])
    wave = 1.2 - charge / 25e-15
    found = bitline.capacitance(time, wave, 100e-6, 1e-9, 20e-12, lambda v: 0.0, 1.18, 0.7)
    assert found == pytest.approx(25e-15, rel=1e-3)


# ------------------------------------------------------------------------------
# Retention and access
# ------------------------------------------------------------------------------

def test_hold_point_statistics():
    point = retention.hold_point(1.0, [0.30, 0.32, 0.28, 0.31, 0.29, 0.30, 0.33, 0.27, 0.30, 0.30])
    assert point.snm_mean == pytest.approx(0.30)
    assert point.snm_sigma == pytest.approx(np.std([0.30, 0.32, 0.28, 0.31, 0.29, 0.30, 0.33, 0.27, 0.30, 0.30], ddof=1))


def test_hold_point_needs_samples():
    with pytest.raises(ValueError):
        retention.hold_point(1.0, [0.3, 0.3])
    with pytest.raises(ValueError):
        retention.hold_point(1.0, [0.3] * 11 + [float("nan")])


def test_supply_grid_runs_from_active_to_floor():
    grid = retention.supply_grid(1.32, 1.106)
    assert grid[0] == 1.32 and 1.106 in grid and grid[-1] == 0.2
    assert len(grid) >= 5 and grid == sorted(grid, reverse=True)


def test_access_times_and_miss():
    time = np.linspace(0, 4e-9, 4001)
    wordline = 1.2 * np.clip((time - 1.5e-9) / 50e-12, 0, 1)
    outputs = np.column_stack([1.2 * (time < 1.525e-9 + d) for d in (0.4e-9, 0.5e-9)]).astype(float)
    times = access.access_times(time, wordline, outputs, 1.2, after=1e-9)
    assert times == pytest.approx([0.4e-9, 0.5e-9], abs=2e-12)
    spread = access.Access(mean=2e-9, sigma=1e-9, samples=20)
    assert 10 ** spread.log10_miss == pytest.approx(1.35e-3, rel=1e-3)


def test_access_needs_a_wordline():
    time = np.linspace(0, 4e-9, 401)
    with pytest.raises(ValueError):
        access.access_times(time, np.zeros_like(time), np.ones((401, 1)), 1.2, after=0)


def test_column_that_never_reads_has_no_spread():
    time = np.linspace(0, 4e-9, 4001)
    wordline = 1.2 * np.clip((time - 1.5e-9) / 50e-12, 0, 1)
    outputs = np.column_stack([1.2 * (time < 2e-9), np.full_like(time, 1.2)])
    times = access.access_times(time, wordline, outputs, 1.2, after=1e-9)
    assert np.isfinite(times[0]) and np.isnan(times[1])
    with pytest.raises(ValueError):
        access.spread(list(times) * 10)


# ------------------------------------------------------------------------------
# Inputs: missing or garbled ones fail
# ------------------------------------------------------------------------------

def test_mismatch_header_switches_the_lv_models():
    text = mismatch_header(HEADER)
    assert "mos_tt_mismatch" in text.splitlines()[1]
    assert text.splitlines()[2].endswith("mos_tt")


def test_mismatch_header_without_models_fails():
    with pytest.raises(SimulationError):
        mismatch_header("* nokit\n.option seed=1\n")


def test_figures_and_missing_figure():
    found = figures("margin_mv = 495.0\nnoise here\nt_access_ns = 0.39\nlabel = text\n")
    assert found == {"margin_mv": 495.0, "t_access_ns": 0.39}
    with pytest.raises(SimulationError):
        need(found, "margin_mv", "vvss_mv", where="test")


def test_figure_that_is_not_finite_fails():
    with pytest.raises(SimulationError):
        figures("margin_mv = nan\n")


def test_table_missing_or_garbled(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "none.txt", 1)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1.2\n1e-12 garbled\n")
    with pytest.raises(ValueError):
        read_table(bad, 1)
    short = tmp_path / "short.txt"
    short.write_text("0 1.2 0 1.1\n1e-12 1.2 1e-12 1.1\n")
    with pytest.raises(SimulationError):
        read_table(short, 1)


def test_wire_capacitance(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt array_core RBL7 RWL15 VSS\nC1 RBL7 VSS 1.5e-15\nC2 RWL15 RBL7 0.5f\n"
                       "C3 RWL15 VSS 2f\n.ends\n.subckt other RBL7\nC9 RBL7 0 1p\n.ends\n")
    assert wire_capacitance(netlist, "array_core", "RBL7") == pytest.approx(2.0e-15)
    with pytest.raises(ValueError):
        wire_capacitance(netlist, "nocore", "RBL7")
    with pytest.raises(ValueError):
        wire_capacitance(netlist, "array_core", "SO7")


def test_corner_needs_its_files(tmp_path):
    with pytest.raises(SimulationError):
        Corner(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2)


# ------------------------------------------------------------------------------
# Array fail with VVSS shared by every bit
# ------------------------------------------------------------------------------

def grid_points():
    # SNM falls by 0.5 mV per mV of cell supply, sigma 10 mV everywhere
    return [retention.HoldPoint(s, 0.5 * s - 0.1, 0.01, 100) for s in (0.3, 0.5, 0.7, 0.9, 1.1)]


def test_shared_vvss_without_spread_is_the_plain_array_fail():
    points = grid_points()
    plain = probability.log10_array_fail(retention.log10_bit_fail_at(points, 0.9), 512)
    assert retention.log10_bank_fail(points, 1.2, 0.3, 0.0, 512) == pytest.approx(plain)


def test_bit_fail_between_grid_points():
    # at 0.8 V the SNM is 300 mV, 30 sigma
    assert retention.log10_bit_fail_at(grid_points(), 0.8) == pytest.approx(
        probability.log10_gaussian_tail(30.0), rel=1e-9)


def test_shared_vvss_spread_raises_the_fail():
    points = grid_points()
    values = [retention.log10_bank_fail(points, 1.2, 0.3, sigma, 512) for sigma in (0.0, 0.01, 0.03, 0.1)]
    assert values == sorted(values)
    assert values[-1] > values[0] + 10


def test_shared_vvss_of_flat_cells_is_the_plain_array_fail():
    # a bit fail that does not depend on supply comes out the same whatever VVSS does
    flat = [retention.HoldPoint(s, 0.05, 0.01, 100) for s in (0.3, 0.7, 1.1)]
    plain = probability.log10_array_fail(probability.log10_gaussian_tail(5.0), 512)
    assert retention.log10_bank_fail(flat, 1.2, 0.3, 0.05, 512) == pytest.approx(plain, abs=1e-3)


def test_mismatch_header_takes_a_seed():
    text = mismatch_header(HEADER, seed=7)
    assert ".option seed=7" in text
    with pytest.raises(SimulationError):
        mismatch_header(HEADER.replace(".option seed=1", ""), seed=7)
