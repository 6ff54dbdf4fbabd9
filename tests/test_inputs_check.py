# =============================================================================
# test_inputs_check.py : tests of the inputs bench's judge and stimulus
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gen_macro_stimulus  # noqa: E402
import inputs_check  # noqa: E402

VDD = 1.2
NS = 1e-9


def level(time, changes):
    """A logic level from (time, high) changes, each a 100 ps ramp."""
    value = 0.0
    for start, high in changes:
        target = VDD if high else 0.0
        if time >= start + 0.1 * NS:
            value = target
        elif time >= start:
            value = value + (target - value) * (time - start) / (0.1 * NS)
    return value


def write_trace(path, words, stop=40.0):
    """CLK rises at 10, 20 and 30 ns; Q takes each word at its time in ns."""
    clock = []
    for rise in (10, 20, 30):
        clock += [(rise * NS, True), ((rise + 5) * NS, False)]
    lines = []
    for step in range(0, int(stop * 10) + 1):
        time = step * 0.1 * NS
        values = [level(time, clock)]
        for bit in range(8):
            values.append(level(time, [(when * NS, word >> bit & 1) for when, word in words]))
        lines.append(" ".join(f"{time:.6e} {value:.6e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return inputs_check.Trace(path, inputs_check.COLUMNS)


def test_known_reads_and_settle(tmp_path):
    # Q moves 0.8 ns after the rise at 10 ns and 1.3 ns after the one at 20 ns.
    trace = write_trace(tmp_path / "inputs.dat", [(10.8, 0xA3), (21.3, 0x5C)])
    figures = inputs_check.judge(trace, [(19.8 * NS, 0, 0xA3, "read"), (29.8 * NS, 15, 0x5C, "read")], VDD)
    assert figures["input_errors"] == 0
    # the 50% point of the second ramp lies 1.35 ns after CLK's 50% point at 20.05 ns
    assert figures["q_settle_ns"] == pytest.approx(1.3, abs=0.01)


def test_later_settle_wins_in_either_order(tmp_path):
    early_then_late = write_trace(tmp_path / "a.dat", [(10.8, 0xA3), (21.3, 0x5C)])
    late_then_early = write_trace(tmp_path / "b.dat", [(11.3, 0xA3), (20.8, 0x5C)])
    checks = [(19.8 * NS, 0, 0xA3, "read"), (29.8 * NS, 15, 0x5C, "read")]
    assert inputs_check.judge(early_then_late, checks, VDD)["q_settle_ns"] == pytest.approx(1.3, abs=0.01)
    assert inputs_check.judge(late_then_early, checks, VDD)["q_settle_ns"] == pytest.approx(1.3, abs=0.01)


def test_every_wrong_bit_counts_both_ways(tmp_path):
    trace = write_trace(tmp_path / "inputs.dat", [(10.8, 0xA3), (21.3, 0x5C)])
    assert inputs_check.judge(trace, [(19.8 * NS, 0, 0xA2, "read")], VDD)["input_errors"] == 1
    assert inputs_check.judge(trace, [(29.8 * NS, 0, 0x5D, "read")], VDD)["input_errors"] == 1
    figures = inputs_check.judge(trace, [(19.8 * NS, 0, 0x5C, "read"), (29.8 * NS, 15, 0xA3, "read")], VDD)
    assert figures["input_errors"] == 16
    assert "q_settle_ns" not in figures


def test_read_past_the_end_counts_as_errors(tmp_path):
    trace = write_trace(tmp_path / "inputs.dat", [(10.8, 0xA3)], stop=25.0)
    figures = inputs_check.judge(trace, [(19.8 * NS, 0, 0xA3, "read"), (29.8 * NS, 15, 0x5C, "read")], VDD)
    assert figures["input_errors"] == 8


def test_read_before_any_clock_fails(tmp_path):
    trace = write_trace(tmp_path / "inputs.dat", [(10.8, 0xA3)])
    with pytest.raises(ValueError):
        inputs_check.judge(trace, [(5 * NS, 0, 0x00, "read")], VDD)


def test_garbled_or_missing_trace_fails(tmp_path):
    path = tmp_path / "inputs.dat"
    path.write_text("0 0 1 1\n1 1 2 2\n")
    with pytest.raises(ValueError):
        inputs_check.Trace(path, inputs_check.COLUMNS)
    path.write_text("")
    with pytest.raises(ValueError):
        inputs_check.Trace(path, inputs_check.COLUMNS)
    with pytest.raises(FileNotFoundError):
        inputs_check.Trace(tmp_path / "absent.dat", inputs_check.COLUMNS)


def test_committed_expectations_match_the_writes():
    checks, _marks, _edges = inputs_check.read_expect(
        Path(__file__).resolve().parent.parent / "bench" / "inputs_expect.txt", need_edges=False)
    written = dict(gen_macro_stimulus.INPUT_WRITES)
    assert [word for _, word, _, _ in checks] == gen_macro_stimulus.INPUT_READS
    assert [value for _, _, value, _ in checks] == [written[word] for word in gen_macro_stimulus.INPUT_READS]
    assert checks[0][1:] == (0, 0xA3, "read")


def test_every_input_moves_at_both_edges():
    stimulus = gen_macro_stimulus.build_inputs()
    rises = [time for time, value in stimulus.clock[1::2] if value == 0.0][:-1]
    assert len(rises) == 12
    for name, points in stimulus.pins.items():
        starts = {round(time / NS, 4) for time, _ in points[1::2]}
        for rise in rises:
            assert round((rise - 1.0 * NS) / NS, 4) in starts, (name, rise)
            assert round((rise + 0.3 * NS) / NS, 4) in starts, (name, rise)


def test_inputs_hold_valid_values_only_inside_the_window():
    stimulus = gen_macro_stimulus.build_inputs()
    points = stimulus.pins["a0"]

    def value(time):
        last = points[0][1]
        for when, level_value in points:
            if when <= time:
                last = level_value
        return last

    # first access writes row 0, so A0 is 0 inside its window and 1 outside it
    rise = 25 * NS
    assert value(rise - 1.05 * NS) == 1.0
    assert value(rise - 0.85 * NS) == 0.0
    assert value(rise + 0.25 * NS) == 0.0
    assert value(rise + 0.45 * NS) == 1.0


# ------------------------------------------------------------------------------
# Plain bench: inputs moved just after CLK rise
# ------------------------------------------------------------------------------

def test_plain_inputs_move_only_after_a_rise():
    stimulus = gen_macro_stimulus.build_plain()
    rises = [time for time, value in stimulus.clock[1::2] if value == 0.0]
    # the first access is presented before the first rise, every later one 0.3 ns after a rise
    first_rise = rises[0]
    moves = 0
    for name, points in stimulus.pins.items():
        for time, _ in points[1::2]:
            if time < first_rise:
                continue
            assert any(abs(time - rise - 0.3 * NS) < 1e-15 for rise in rises), (name, time)
            moves += 1
    assert moves > 0


def test_plain_reads_expect_the_last_write():
    stimulus = gen_macro_stimulus.build_plain()
    words, expected = {}, []
    for kind, address, *word in ([("write", a, w) for a, w in gen_macro_stimulus.PLAIN_WRITES]
                                 + [("read", a) for a in gen_macro_stimulus.INPUT_READS + [6, 9]]
                                 + gen_macro_stimulus.PLAIN_MIXED):
        if kind == "write":
            words[address] = word[0]
        else:
            expected.append((address, words[address]))
    assert [(word, value) for _, word, value, _ in stimulus.checks] == expected
    # a word read back after it was written again gives the new value
    assert (0, 0x5A) in expected and (0, 0xA3) in expected


def test_plain_checks_sit_before_a_rise():
    stimulus = gen_macro_stimulus.build_plain()
    rises = {round(time / NS, 4) for time, value in stimulus.clock[1::2] if value == 0.0}
    for when, _word, _value, _group in stimulus.checks:
        assert round(when / NS + 0.2, 4) in rises


def test_committed_plain_expectations_match_the_generator():
    checks, _marks, _edges = inputs_check.read_expect(
        Path(__file__).resolve().parent.parent / "bench" / "plain_expect.txt", need_edges=False)
    built = gen_macro_stimulus.build_plain().checks
    assert [(round(time / NS, 4), word, value) for time, word, value, _ in checks] == \
        [(round(time / NS, 4), word, value) for time, word, value, _ in built]


def test_judge_reads_the_named_bench(tmp_path, monkeypatch, capsys):
    write_trace(tmp_path / "plain.dat", [(10.8, 0xA3), (21.3, 0x5C)])
    expect = tmp_path / "bench" / "plain_expect.txt"
    expect.parent.mkdir()
    expect.write_text("check 19.8000 0 163 read\ncheck 29.8000 15 92 read\n")
    scripts = tmp_path / "scripts"
    scripts.mkdir()
    monkeypatch.setattr(inputs_check, "__file__", str(scripts / "inputs_check.py"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    inputs_check.main("plain")
    assert "input_errors = 0" in capsys.readouterr().out
