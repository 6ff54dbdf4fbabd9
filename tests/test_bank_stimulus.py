# =============================================================================
# test_bank_stimulus.py : the bank bench's accesses, replayed on a model
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gen_bank_stimulus as bank  # noqa: E402
from gen_pattern import bank_pattern  # noqa: E402

NS = 1e-9


def level(points, when):
    value = points[0][1]
    for time, new in points:
        if time <= when:
            value = new
    return value


def rises(stimulus):
    return [after for (before, low), (after, high) in zip(stimulus.clock, stimulus.clock[1:])
            if low == 0 and high == 1]


def replay(stimulus):
    """Accesses captured at each CLK rise, in order: (time, kind, address, data)."""
    accesses = []
    for rise in rises(stimulus):
        pins = {name: level(points, rise) for name, points in stimulus.pins.items()}
        address = sum(int(pins[f"a{bit}"]) << bit for bit in range(bank.ADDRESS_BITS))
        data = sum(int(pins[f"d{bit}"]) << bit for bit in range(8))
        if pins["we"]:
            accesses.append((rise, "write", address, data))
        elif pins["re"]:
            accesses.append((rise, "read", address, None))
    return accesses


def memory_checks(stimulus):
    """Each read's expected word from a memory model of the captured writes."""
    memory, expected = {}, []
    for _rise, kind, address, data in replay(stimulus):
        if kind == "write":
            memory[address] = data
        else:
            expected.append((address, memory[address]))
    return expected


@pytest.fixture(scope="module")
def short():
    return bank.build()


def test_at_most_thirty_cycles(short):
    assert bank.cycles(short) == len(rises(short)) <= 30


def test_reads_expect_what_was_written(short):
    assert memory_checks(short) == [(word, value) for _, word, value, _ in short.checks]


def test_rows_zero_and_fifteen_of_every_tile_are_written(short):
    writes = [address for _, kind, address, _ in replay(short) if kind == "write"]
    first = {bank.address(tile, row) for tile in range(4) for row in (0, 15)}
    assert set(writes[:8]) == first and len(writes) == 10


def test_one_word_of_each_row_takes_its_complement(short):
    writes = [(address, data) for _, kind, address, data in replay(short) if kind == "write"]
    first = dict(writes[:8])
    for address, data in writes[8:]:
        assert data == ~first[address] & 0xFF
    assert sorted(address % 16 for address, _ in writes[8:]) == [0, 15]


def test_words_are_distinct_and_no_complement_of_another(short):
    words = [value for values in bank.ROW_WORDS.values() for value in values]
    assert len(set(words)) == 8
    assert not {~value & 0xFF for value in words} & set(words)
    assert not {0x00, 0xFF} & set(words)


def test_every_written_word_is_read_after_the_wake(short):
    marks = dict(short.marks)
    reads = [(time, address) for time, kind, address, _ in replay(short) if kind == "read"]
    assert all(time > marks["wake1"] for time, _ in reads)
    assert sorted(address for _, address in reads) == sorted(
        bank.address(tile, row) for tile in range(4) for row in (0, 15))
    tiles = [address // 16 for _, address in reads]
    assert all(left != right for left, right in zip(tiles, tiles[1:]))


def test_clock_stops_for_the_sleep(short):
    marks = dict(short.marks)
    assert marks["wake1"] - marks["stop1"] == pytest.approx(2e-6 + bank.SETUP)
    assert not [rise for rise in rises(short) if marks["stop1"] < rise < marks["wake1"]]
    assert level(short.pins["sleep"], marks["stop1"] - 1 * NS) == 1.0
    assert level(short.pins["sleep"], marks["wake1"] + 1 * NS) == 0.0


def test_full_run_writes_and_reads_the_whole_pattern():
    full = bank.build_full()
    writes = [(address, data) for _, kind, address, data in replay(full) if kind == "write"]
    assert writes == list(enumerate(bank_pattern()))
    assert [(word, value) for _, word, value, _ in full.checks] == list(enumerate(bank_pattern()))
    assert memory_checks(full) == list(enumerate(bank_pattern()))


def test_committed_files_are_the_generated_ones(tmp_path):
    bank.main(tmp_path)
    folder = Path(__file__).resolve().parent.parent / "bench"
    for name in ["bank_stimulus.spice", "bank_expect.txt", "bank_full_stimulus.spice", "bank_full_expect.txt"]:
        assert (folder / name).read_text() == (tmp_path / name).read_text(), name
