# =============================================================================
# test_bench_steps.py : step control of the macro benches
# =============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_macro_stimulus as stimulus  # noqa: E402

NS = 1e-9


@pytest.fixture(scope="module")
def macro():
    return stimulus.build()


def test_power_up_corners_hold_the_step(macro):
    # After each breakpoint ngspice cuts the step to a tenth of the next gap
    # and then at most doubles it, so gaps of up to 100 ps keep every step
    # near 50 ps.
    times = [time for time, _ in macro.steps if time <= stimulus.START]
    gaps = [after - before for before, after in zip(times, times[1:])]
    assert times[0] == 0 and times[-1] == pytest.approx(stimulus.START)
    assert 80e-12 <= min(gaps) and max(gaps) <= 100e-12


def test_chain_corners_follow_every_clock_fall(macro):
    times = [time for time, _ in macro.steps]
    assert times == sorted(set(times))
    starts = [stimulus.START] + [time - stimulus.EDGE for (_, before), (time, value) in zip(macro.clock, macro.clock[1:])
                                 if before == 1.0 and value == 0.0 and time < macro.time]
    for start in starts:
        window = [time for time in times if start + stimulus.CHAIN_FROM - 1e-15 <= time <= start + stimulus.CHAIN_TO + 1e-15]
        gaps = [after - before for before, after in zip(window, window[1:])]
        assert window[0] == pytest.approx(start + stimulus.CHAIN_FROM)
        assert window[-1] == pytest.approx(start + stimulus.CHAIN_TO)
        assert max(gaps) <= 200e-12 + 1e-15


def test_no_corners_while_the_clock_is_stopped(macro):
    marks = dict(macro.marks)
    restart = marks["wake1"] - stimulus.SETUP
    assert not [time for time, _ in macro.steps if marks["stop1"] + stimulus.CHAIN_TO + 1e-15 < time < restart]


def test_only_the_macro_benches_hold_the_step():
    assert stimulus.build_wake().steps is None
    assert stimulus.build_inputs().steps is None


def test_decks_with_xspice_devices_set_their_trtol():
    body = (ROOT / "bench" / "macro_body.spice").read_text() + (ROOT / "spice" / "davret.spice").read_text()
    assert re.search(r"(?m)^a\w+ ", body)
    for deck in ["macro.sp", "macro_long.sp"]:
        control = re.search(r"(?ms)^\.control$(.*?)^run$", (ROOT / "bench" / deck).read_text())[1]
        assert re.search(r"(?m)^set xtrtol=\d+$", control), deck
