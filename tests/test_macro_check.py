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
WAKE_EDGES = [("wake1", 19.5 * NS, 2)]
READ_A3 = [(60 * NS, 0, 0xA3, "read")]


def judge(trace, checks=READ_A3, marks=MARKS, edges=WAKE_EDGES):
    return macro_check.judge(trace, checks, marks, edges, VDD)


def test_known_wake_time(tmp_path):
    trace = write_trace(tmp_path / "macro.dat")
    figures = judge(trace)
    # SLEEP crosses VDD/2 at 20.05 ns and READY at 38.25 ns
    assert figures["t_wake_ns"] == pytest.approx(18.2, abs=0.01)
    assert figures["bit_errors"] == 0
    assert figures["ready_edge_errors"] == 0
    assert figures["retain_entry_errors"] == 0
    assert figures["vvss_wake1_mv"] == pytest.approx(250, abs=1)


def test_every_wrong_bit_counts(tmp_path):
    trace = write_trace(tmp_path / "macro.dat", word=0x5C)
    figures = judge(trace)
    assert figures["bit_errors"] == 8
    assert "t_wake_ns" not in figures


def test_one_wrong_bit_in_either_direction(tmp_path):
    trace = write_trace(tmp_path / "macro.dat", word=0xA2)
    assert judge(trace)["bit_errors"] == 1
    trace = write_trace(tmp_path / "macro.dat", word=0xA3)
    assert judge(trace, [(60 * NS, 0, 0xA2, "read")])["bit_errors"] == 1


def test_ready_one_edge_early_is_caught(tmp_path):
    # READY after one CLK fall (25 ns) instead of two: the fault of a double-stepping bridge
    trace = write_trace(tmp_path / "macro.dat", ready_rise=28.2)
    figures = judge(trace)
    assert figures["ready_edge_errors"] == 1
    assert "t_wake_ns" not in figures


def test_ready_one_edge_late_is_caught(tmp_path):
    trace = write_trace(tmp_path / "macro.dat", ready_rise=48.2)
    assert judge(trace)["ready_edge_errors"] == 1


def test_footer_left_on_is_caught(tmp_path):
    trace = write_trace(tmp_path / "macro.dat")
    figures = judge(trace, marks={"stop1": 1 * NS, "wake1": 19.5 * NS})
    assert figures["retain_entry_errors"] == 1


def test_longer_wake_is_reported(tmp_path):
    first = write_trace(tmp_path / "a.dat", ready_rise=38.2)
    second = write_trace(tmp_path / "b.dat", ready_rise=38.6)
    fast = judge(first)["t_wake_ns"]
    slow = judge(second)["t_wake_ns"]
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
    # a READY edge count that is not a positive whole number
    path.write_text("check 1.0 0 163 read\nedges wake1 2.0 two\n")
    with pytest.raises(ValueError):
        macro_check.read_expect(path)
    path.write_text("check 1.0 0 163 read\nedges wake1 2.0 0\n")
    with pytest.raises(ValueError):
        macro_check.read_expect(path)


def test_expectations_without_ready_edges_fail(tmp_path):
    path = tmp_path / "expect.txt"
    path.write_text("check 1.0 0 163 read\nmark wake1 2.0\n")
    with pytest.raises(ValueError):
        macro_check.read_expect(path)


BENCH = Path(__file__).resolve().parent.parent / "bench"


def test_committed_expectations_read():
    checks, marks, edges = macro_check.read_expect(BENCH / "macro_expect.txt")
    # 16 after the SLEEP pulse, one after each withdrawal, 16 after the wake
    assert len(checks) == 34
    assert {"stop1", "wake1", "pulse"} <= set(marks)
    assert "wake2" not in marks
    assert checks[0][1:] == (0, 0xA3, "read")
    assert dict((name, falls) for name, _, falls in edges) == {"drain": 1, "isolate": 1, "gate": 2, "wake1": 2}


def test_committed_long_expectations_read():
    checks, marks, edges = macro_check.read_expect(BENCH / "macro_long_expect.txt")
    assert len(checks) == 50
    assert marks["wake2"] - marks["stop2"] == pytest.approx(1e-3 + 2 * NS)
    assert [falls for name, _, falls in edges if name.startswith("wake")] == [2, 2]


def test_ignored_write_is_read_back_unchanged():
    checks, marks, _ = macro_check.read_expect(BENCH / "macro_expect.txt")
    ignored = [check for check in checks if check[3] == "ignored"]
    assert len(ignored) == 1
    when, word, value, _ = ignored[0]
    # read in the cycle after the write that SLEEP's pulse ignores, with the stored word
    assert marks["pulse"] < when < marks["pulse"] + 3 * 10 * NS
    assert (word, value) == (8, 0x55)


def test_committed_wake_expectations_read():
    checks, marks, edges = macro_check.read_expect(BENCH / "wake_expect.txt")
    assert len(checks) == 16
    assert set(marks) == {"stop1", "wake1"}
    assert [word for _, word, _, _ in checks] == list(range(16))
    assert edges == [("wake1", marks["wake1"], 2)]


def test_no_wake_or_no_sleep_entry_fails(tmp_path):
    trace = write_trace(tmp_path / "macro.dat")
    with pytest.raises(ValueError):
        judge(trace, marks={"stop1": 5 * NS})
    with pytest.raises(ValueError):
        judge(trace, marks={"wake1": 19.5 * NS})


# ------------------------------------------------------------------------------
# Access presented with SLEEP, and READY's return by state
# ------------------------------------------------------------------------------

def test_changed_word_after_ignored_write_is_caught(tmp_path):
    # the write of the complement went through: every bit of the read differs
    trace = write_trace(tmp_path / "macro.dat", word=0x5C)
    checks = [(60 * NS, 0, 0xA3, "ignored")]
    figures = judge(trace, checks)
    assert figures["ignored_write_errors"] == 8
    assert figures["bit_errors"] == 8
    assert "t_wake_ns" not in figures


def test_unchanged_word_after_ignored_write_passes(tmp_path):
    trace = write_trace(tmp_path / "macro.dat")
    figures = judge(trace, [(60 * NS, 0, 0xA3, "ignored"), (60 * NS, 0, 0xA3, "read")])
    assert figures["ignored_write_errors"] == 0
    assert figures["bit_errors"] == 0


def test_one_changed_bit_of_ignored_write_counts_once(tmp_path):
    trace = write_trace(tmp_path / "macro.dat", word=0xA7)
    figures = judge(trace, [(60 * NS, 0, 0xA3, "ignored"), (70 * NS, 0, 0xA7, "read")])
    assert figures["ignored_write_errors"] == 1
    assert figures["bit_errors"] == 1


def test_drain_return_at_sampling_fall_passes(tmp_path):
    # SLEEP falls at 20 ns; READY at the fall at 25 ns, the sampling edge
    trace = write_trace(tmp_path / "macro.dat", ready_rise=25.2)
    figures = judge(trace, edges=[("drain", 19.5 * NS, 1)], marks={"stop1": 5 * NS, "wake1": 19.5 * NS})
    assert figures["ready_edge_errors"] == 0


def test_drain_return_one_fall_late_is_caught(tmp_path):
    trace = write_trace(tmp_path / "macro.dat", ready_rise=35.2)
    assert judge(trace, edges=[("drain", 19.5 * NS, 1)])["ready_edge_errors"] == 1


def test_gate_return_one_fall_early_is_caught(tmp_path):
    trace = write_trace(tmp_path / "macro.dat", ready_rise=25.2)
    assert judge(trace, edges=[("gate", 19.5 * NS, 2)])["ready_edge_errors"] == 1


def test_gate_return_one_fall_late_is_caught(tmp_path):
    trace = write_trace(tmp_path / "macro.dat", ready_rise=45.2)
    assert judge(trace, edges=[("gate", 19.5 * NS, 2)])["ready_edge_errors"] == 1


def test_every_edge_record_is_judged(tmp_path):
    # READY at the second fall meets the GATE record and misses the DRAIN one
    trace = write_trace(tmp_path / "macro.dat", ready_rise=38.2)
    edges = [("drain", 19.5 * NS, 1), ("gate", 19.5 * NS, 2)]
    figures = judge(trace, edges=edges)
    assert figures["ready_edge_errors"] == 1
    assert "t_wake_ns" not in figures


def test_ready_that_never_rises_is_an_edge_error(tmp_path):
    trace = write_trace(tmp_path / "macro.dat", ready_rise=500.0)
    figures = judge(trace)
    assert figures["ready_edge_errors"] == 1
    assert "t_wake_ns" not in figures
