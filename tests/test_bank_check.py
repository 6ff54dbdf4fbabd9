# =============================================================================
# test_bank_check.py : VDDP ramp and VVSS discharge in the bank's wake
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import bank_check  # noqa: E402
import macro_check  # noqa: E402

VDD = 1.2
NS = 1e-9


def ramp(time, start, length, low, high):
    """A straight ramp from low to high over length, from start."""
    if time <= start:
        return low
    if time >= start + length:
        return high
    return low + (high - low) * (time - start) / length


def write_trace(path, foot_on_rise=25 * NS, vddp_ramp=9 * NS, vvss_fall=2 * NS, vddp_top=VDD):
    """FOOT_ON rises at 25 ns; VDDP ramps from 0 and VVSS falls from 0.35 V after it."""
    lines = []
    for step in range(0, 601):
        time = step * 0.1 * NS
        values = {name: 0.0 for name in macro_check.COLUMNS}
        values["foot_on"] = ramp(time, foot_on_rise, 0.1 * NS, 0.0, VDD)
        values["vddp"] = ramp(time, foot_on_rise, vddp_ramp, 0.0, vddp_top)
        values["vvss"] = ramp(time, foot_on_rise, vvss_fall, 0.35, 0.0)
        lines.append(" ".join(f"{time:.6e} {values[name]:.6e}" for name in macro_check.COLUMNS))
    path.write_text("\n".join(lines) + "\n")
    return macro_check.Trace(path)


def test_known_ramps(tmp_path):
    figures = bank_check.wake_ramps(write_trace(tmp_path / "bank.dat"), 22 * NS, VDD)
    # FOOT_ON crosses VDD/2 at 25.05 ns, VDDP reaches 90% at 25 + 8.1 ns,
    # VVSS reaches 10% of 0.35 V at 25 + 1.8 ns
    assert figures["vddp_ramp_ns"] == pytest.approx(8.05, abs=0.01)
    assert figures["vvss_discharge_ns"] == pytest.approx(1.75, abs=0.01)


def test_ramp_that_never_ends_gives_no_figure(tmp_path):
    trace = write_trace(tmp_path / "bank.dat", vddp_top=0.8 * VDD)
    figures = bank_check.wake_ramps(trace, 22 * NS, VDD)
    assert "vddp_ramp_ns" not in figures
    assert "vvss_discharge_ns" in figures


def test_no_foot_on_rise_gives_nothing(tmp_path):
    trace = write_trace(tmp_path / "bank.dat", foot_on_rise=70 * NS)
    assert bank_check.wake_ramps(trace, 22 * NS, VDD) == {}


def test_active_vvss_is_the_highest_between_the_marks(tmp_path):
    trace = write_trace(tmp_path / "bank.dat")
    # VVSS stands at 0.35 V before FOOT_ON rises at 25 ns and falls to 0 by 27 ns
    assert bank_check.active_vvss(trace, 30 * NS, 50 * NS) == pytest.approx(0.0, abs=1e-9)
    assert bank_check.active_vvss(trace, 10 * NS, 50 * NS) == pytest.approx(0.35, abs=1e-9)
