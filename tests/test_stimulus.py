# =============================================================================
# test_stimulus.py : the macro stimulus around the SLEEP pulse
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gen_macro_stimulus as stimulus  # noqa: E402

NS = 1e-9


def level(points, when):
    """Value of a PWL pin, as (time, value) corners, at a time between edges."""
    value = points[0][1]
    for time, new in points:
        if time <= when:
            value = new
    return value


def word(pins, prefix, when, bits):
    return sum(int(level(pins[f"{prefix}{bit}"], when)) << bit for bit in range(bits))


@pytest.fixture(scope="module")
def macro():
    return stimulus.build()


def test_write_is_presented_at_the_ignored_rise(macro):
    pulse = dict(macro.marks)["pulse"]
    rise = pulse + stimulus.PERIOD / 2
    assert level(macro.pins["we"], rise) == 1.0
    assert word(macro.pins, "a", rise, 4) == 8
    assert word(macro.pins, "d", rise, 8) == ~stimulus.pattern()[8] & 0xFF


def test_sleep_is_sampled_high_once_before_the_write(macro):
    pulse = dict(macro.marks)["pulse"]
    # high at the fall that ends the read of word 7, low at the next fall
    assert level(macro.pins["sleep"], pulse - 0.5 * NS) == 1.0
    assert level(macro.pins["sleep"], pulse + stimulus.PERIOD - 0.5 * NS) == 0.0


def test_edge_counts_follow_the_state_left(macro):
    assert [(name, falls) for name, _, falls in macro.edges] == [
        ("drain", 1), ("isolate", 1), ("gate", 2), ("wake1", 2)]


def test_sleep_lengths():
    short = dict(stimulus.build().marks)
    long = dict(stimulus.build((stimulus.SHORT_SLEEP, stimulus.LONG_SLEEP)).marks)
    assert "wake2" not in short
    assert short["wake1"] - short["stop1"] == pytest.approx(2e-6 + stimulus.SETUP)
    assert long["wake2"] - long["stop2"] == pytest.approx(1e-3 + stimulus.SETUP)
