# =============================================================================
# test_macro_check.py : tests of the macro bench's judge
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import macro_check  # noqa: E402

VDD = 1.2
NS = 1e-9


def square(time, rises, falls, high=VDD):
    """A level that is high between each rise and its fall, with 100 ps edges."""
    value = 0.0
    for up, down in zip(rises, falls):
        if up <= time < up + 0.1 * NS:
            return high * (time - up) / (0.1 * NS)
        if up + 0.1 * NS <= time < down:
            return high
        if down <= time < down + 0.1 * NS:
            return high * (1 - (time - down) / (0.1 * NS))
    return value


def write_trace(path, word=0xA3, ready_rise=38.2, clock_stop=100.0):
    """SLEEP falls at 20 ns; CLK falls at 25, 35, 45 ... ns; Q holds one word."""
    clock_rises = [t for t in range(10, int(clock_stop), 10)]
    lines = []
    for step in range(0, 1201):
        time = step * 0.1 * NS
        values = {
            "clk": square(time, [t * NS for t in clock_rises], [(t + 5) * NS for t in clock_rises]),
            "sleep": square(time, [0.0], [20 * NS]),
            "ready": square(time, [ready_rise * NS], [1.0]),
            "foot_on": square(time, [0.0], [8 * NS]),
            "vvss": 0.25 if time < 20 * NS else 0.0,
            "vddp": 0.1 if time < 20 * NS else VDD,
        }
        for bit in range(8):
            values[f"q{bit}"] = VDD if word >> bit & 1 else 0.0
        lines.append(" ".join(f"{time:.6e} {values[name]:.6e}" for name in macro_check.COLUMNS))
    path.write_text("\n".join(lines) + "\n")
    return macro_check.Trace(path)


MARKS = {"stop1": 5 * NS, "wake1": 19.5 * NS}


def test_known_wake_time(tmp_path):
    trace = write_trace(tmp_path / "macro.dat")
    figures = macro_check.judge(trace, [(60 * NS, 0, 0xA3)], MARKS, VDD)
    # SLEEP crosses VDD/2 at 20.05 ns and READY at 38.25 ns
    assert figures["t_wake_ns"] == pytest.approx(18.2, abs=0.01)
    assert figures["bit_errors"] == 0
    assert figures["ready_edge_errors"] == 0
    assert figures["retain_entry_errors"] == 0
    assert figures["vvss_wake1_mv"] == pytest.approx(250, abs=1)


def test_every_wrong_bit_counts(tmp_path):
    trace = write_trace(tmp_path / "macro.dat", word=0x5C)
    figures = macro_check.judge(trace, [(60 * NS, 0, 0xA3)], MARKS, VDD)
    assert figures["bit_errors"] == 8
    assert "t_wake_ns" not in figures


def test_one_wrong_bit_in_either_direction(tmp_path):
    trace = write_trace(tmp_path / "macro.dat", word=0xA2)
    assert macro_check.judge(trace, [(60 * NS, 0, 0xA3)], MARKS, VDD)["bit_errors"] == 1
    trace = write_trace(tmp_path / "macro.dat", word=0xA3)
    assert macro_check.judge(trace, [(60 * NS, 0, 0xA2)], MARKS, VDD)["bit_errors"] == 1


def test_ready_one_edge_early_is_caught(tmp_path):
    # READY after one CLK fall (25 ns) instead of two: the fault of a double-stepping bridge
    trace = write_trace(tmp_path / "macro.dat", ready_rise=28.2)
    figures = macro_check.judge(trace, [(60 * NS, 0, 0xA3)], MARKS, VDD)
    assert figures["ready_edge_errors"] == 1
    assert "t_wake_ns" not in figures


def test_ready_one_edge_late_is_caught(tmp_path):
    trace = write_trace(tmp_path / "macro.dat", ready_rise=48.2)
    assert macro_check.judge(trace, [(60 * NS, 0, 0xA3)], MARKS, VDD)["ready_edge_errors"] == 1


def test_footer_left_on_is_caught(tmp_path):
    trace = write_trace(tmp_path / "macro.dat")
    figures = macro_check.judge(trace, [(60 * NS, 0, 0xA3)], {"stop1": 1 * NS, "wake1": 19.5 * NS}, VDD)
    assert figures["retain_entry_errors"] == 1


def test_longer_wake_is_reported(tmp_path):
    first = write_trace(tmp_path / "a.dat", ready_rise=38.2)
    second = write_trace(tmp_path / "b.dat", ready_rise=38.6)
    fast = macro_check.judge(first, [(60 * NS, 0, 0xA3)], MARKS, VDD)["t_wake_ns"]
    slow = macro_check.judge(second, [(60 * NS, 0, 0xA3)], MARKS, VDD)["t_wake_ns"]
    assert slow - fast == pytest.approx(0.4, abs=0.01)


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "macro.dat"
    path.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(ValueError):
        macro_check.Trace(path)
    path.write_text("0 x " * len(macro_check.COLUMNS) + "\n")
    with pytest.raises(ValueError):
        macro_check.Trace(path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        macro_check.Trace(tmp_path / "absent.dat")


def test_garbled_expectations_fail(tmp_path):
    path = tmp_path / "expect.txt"
    path.write_text("check 1.0 0\n")
    with pytest.raises(ValueError):
        macro_check.read_expect(path)
    path.write_text("# nothing\n")
    with pytest.raises(ValueError):
        macro_check.read_expect(path)


def test_committed_expectations_read(tmp_path):
    checks, marks = macro_check.read_expect(Path(__file__).resolve().parent.parent / "bench" / "macro_expect.txt")
    assert len(checks) == 48
    assert {"stop1", "stop2", "wake1", "wake2", "pulse"} <= set(marks)
    assert checks[0][1:] == (0, 0xA3)


def test_committed_wake_expectations_read():
    checks, marks = macro_check.read_expect(Path(__file__).resolve().parent.parent / "bench" / "wake_expect.txt")
    assert len(checks) == 16
    assert set(marks) == {"stop1", "wake1"}
    assert [word for _, word, _ in checks] == list(range(16))


def test_no_wake_or_no_sleep_entry_fails(tmp_path):
    trace = write_trace(tmp_path / "macro.dat")
    with pytest.raises(ValueError):
        macro_check.judge(trace, [(60 * NS, 0, 0xA3)], {"stop1": 5 * NS}, VDD)
    with pytest.raises(ValueError):
        macro_check.judge(trace, [(60 * NS, 0, 0xA3)], {"wake1": 19.5 * NS}, VDD)
