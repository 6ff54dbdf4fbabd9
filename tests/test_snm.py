# ==============================================================================
# test_snm.py : butterfly SNM and retention voltage extraction
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import snm  # noqa: E402


def inverter(x, supply, trip, gain=2000.0):
    """A smooth inverter from supply to 0 V with its trip point at trip."""
    return supply * 0.5 * (1.0 - np.tanh(0.5 * gain * (x - trip)))


def sweep(supply, left_trip, right_trip, points=241):
    x = np.linspace(-0.1, supply + 0.1, points)
    return x, inverter(x, supply, left_trip), inverter(x, supply, right_trip)


def write(path, x, left, right):
    np.savetxt(path, np.column_stack([x, left, x, right]))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_inverters_give_half_the_supply():
    # step inverters tripping at mid-rail fit a square of half the supply
    x, left, right = sweep(1.0, 0.5, 0.5, points=2001)
    assert snm.snm(x, left, right) == pytest.approx(0.5, abs=0.01)


def test_offset_trip_points_shrink_the_smaller_lobe():
    # trips at 0.4 and 0.6 give lobes of 0.4 and 0.6 for step inverters
    x, left, right = sweep(1.0, 0.4, 0.6, points=2001)
    lobes = sorted(side for _, side in snm.lobes(x, left, right))
    assert lobes[0] == pytest.approx(0.4, abs=0.01)
    assert lobes[-1] == pytest.approx(0.6, abs=0.01)
    assert snm.snm(x, left, right) == pytest.approx(0.4, abs=0.01)


def test_smaller_lobe_is_taken_in_both_orders():
    x, left, right = sweep(1.0, 0.4, 0.6, points=2001)
    assert snm.snm(x, left, right) == pytest.approx(snm.snm(x, right, left), abs=1e-3)
    x, left, right = sweep(1.0, 0.6, 0.4, points=2001)
    assert snm.snm(x, left, right) == pytest.approx(0.4, abs=0.01)


def test_scales_with_supply():
    x, left, right = sweep(0.5, 0.25, 0.25, points=2001)
    assert snm.snm(x, left, right) == pytest.approx(0.25, abs=0.01)


def test_weak_inverters_have_no_margin():
    # a gain below 1 leaves one crossing and no lobe
    x = np.linspace(-0.1, 1.1, 241)
    left = inverter(x, 1.0, 0.5, gain=2.0)
    assert snm.snm(x, left, left) == 0.0


# ------------------------------------------------------------------------------
# Retention voltage
# ------------------------------------------------------------------------------

def steps(lowest_holding):
    """Supplies 300 down to 10 mV; strong inverters from lowest_holding up."""
    curves = {}
    for supply_mv in range(300, 0, -10):
        supply = supply_mv / 1000
        gain = 200.0 if supply_mv >= lowest_holding else 1.0
        x = np.linspace(-0.1, supply + 0.1, 201)
        curve = inverter(x, supply, supply / 2, gain / supply)
        curves[supply_mv] = (x, curve, curve)
    return curves


def test_retention_voltage_is_the_lowest_holding_step():
    assert snm.retention_voltage(steps(120)) == 120
    assert snm.retention_voltage(steps(60)) == 60


def test_retention_voltage_ignores_a_lower_island():
    curves = steps(150)
    curves[50] = curves[300]
    assert snm.retention_voltage(curves) == 150


def test_retention_voltage_out_of_range_fails():
    with pytest.raises(ValueError):
        snm.retention_voltage(steps(5))
    with pytest.raises(ValueError):
        snm.retention_voltage(steps(400))


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def run_script(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "snm.py"), *args],
                          env=env, capture_output=True, text=True)


def test_script_prints_snm(tmp_path):
    write(tmp_path / "butterfly.txt", *sweep(1.0, 0.4, 0.6, points=2001))
    done = run_script(tmp_path)
    assert done.returncode == 0
    name, value = done.stdout.split("=")
    assert name.strip() == "snm_mv"
    assert float(value) == pytest.approx(400, abs=10)


def test_missing_file_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "snm_mv" not in done.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "butterfly.txt").write_text("0.0 1.2 0.0\nnot numbers\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "snm_mv" not in done.stdout


def test_short_or_nan_file_fails(tmp_path):
    x, left, right = sweep(1.0, 0.5, 0.5)
    left[5] = np.nan
    write(tmp_path / "butterfly.txt", x, left, right)
    assert run_script(tmp_path).returncode != 0
    write(tmp_path / "butterfly.txt", x[:5], left[:5], right[:5])
    assert run_script(tmp_path).returncode != 0


def test_no_drv_steps_fails(tmp_path):
    done = run_script(tmp_path, "--drv")
    assert done.returncode != 0
    assert "drv_mv" not in done.stdout


def test_drv_script_prints_steps(tmp_path):
    for supply_mv, (x, left, right) in steps(90).items():
        write(tmp_path / f"drv_{supply_mv}.txt", x, left, right)
    done = run_script(tmp_path, "--drv")
    assert done.returncode == 0
    assert done.stdout.strip() == "drv_mv = 90"
