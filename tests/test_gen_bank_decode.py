# =============================================================================
# test_gen_bank_decode.py : address sequence of the bank decode bench
# =============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_bank_decode as decode  # noqa: E402


def test_committed_stimulus_is_current():
    assert (ROOT / "bench" / "bank_decode_stimulus.spice").read_text() == decode.stimulus()


def test_every_word_is_written_and_read_once():
    cycles = decode.cycles()
    assert len(cycles) == 128
    assert sorted(cycles) == sorted((tile, row, kind) for tile in range(4)
                                    for row in range(16) for kind in "wr")


def test_every_tile_change_follows_a_write_and_a_read():
    cycles = decode.cycles()
    changes = {(old[0], new[0], old[2]) for old, new in zip(cycles, cycles[1:])
               if old[0] != new[0]}
    assert changes == {(old, new, kind) for old in range(4) for new in range(4)
                       for kind in "wr" if old != new}


def test_rows_change_within_a_tile_too():
    cycles = decode.cycles()
    alone = [(old, new) for old, new in zip(cycles, cycles[1:])
             if old[0] == new[0] and old[1] != new[1]]
    assert {old[2] for old, _ in alone} == {"w", "r"}


def test_inputs_move_only_while_the_latches_are_shut():
    for pin, values in decode.levels().items():
        for point in decode.pwl(values)[1:]:
            start = float(point.split()[0].rstrip("n"))
            since_rise = (start - decode.FIRST_RISE) % decode.PERIOD
            assert abs(since_rise - decode.AFTER_RISE) < 1e-9, pin
