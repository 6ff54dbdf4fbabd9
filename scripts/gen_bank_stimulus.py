#!/usr/bin/env python3
# =============================================================================
# gen_bank_stimulus.py : pin waveforms and read checks of the bank benches
# =============================================================================
"""Types out the PWL sources and read checks of the bank bench and of its whole-pattern run."""

import sys
from pathlib import Path

from gen_macro_stimulus import MACRO_PINS, SETUP, SHORT_SLEEP, Stimulus, write
from gen_pattern import BANK_WORDS, WORDS, bank_pattern

ADDRESS_BITS = 6
BANK_PINS = MACRO_PINS + ["a4", "a5"]

# Distinct words in rows 0 and 15 of every tile, by tile. None is 00 or FF and
# none is the complement of another, so a word written to the wrong tile or a
# lost overwrite reads back wrong.
ROW_WORDS = {0: [0xA3, 0x35, 0x96, 0x2B], 15: [0xD1, 0x6C, 0x4E, 0xB5]}

# One word of each row is overwritten with its complement (tile, row).
OVERWRITES = [(1, 0), (2, 15)]

# Each read is in another tile and another row than the one before.
READ_ORDER = [(0, 0), (3, 15), (1, 0), (2, 15), (3, 0), (1, 15), (2, 0), (0, 15)]


def address(tile, row):
    return tile * WORDS + row


class BankStimulus(Stimulus):
    """The macro's stimulus with the two tile address bits A4 and A5."""

    def __init__(self, **options):
        super().__init__(pins=BANK_PINS, **options)

    def cycle(self, address=None, write=None, read=False, sleep=None, change=SETUP):
        if address is not None:
            for bit in range(ADDRESS_BITS):
                self.set(f"a{bit}", float(address >> bit & 1), self.time + change)
        super().cycle(None, write, read, sleep, change)


def reset(stimulus):
    """Reset enters WAKE; one cycle there and one idle cycle in ACTIVE."""
    stimulus.set("rst_n", 0.0, 0.0)
    stimulus.cycle()
    stimulus.set("rst_n", 1.0, stimulus.time + SETUP)
    stimulus.cycle()
    stimulus.cycle()


def sleep(stimulus, length=SHORT_SLEEP):
    """Four falls with SLEEP high reach RETAIN, CLK stops, then the wake request."""
    stimulus.cycle(sleep=1.0)
    for _ in range(3):
        stimulus.cycle()
    stimulus.marks.append(("stop1", stimulus.time))
    stimulus.pause(length)
    stimulus.marks.append(("wake1", stimulus.time + SETUP))
    stimulus.withdraw("wake1", 2)
    stimulus.cycle(sleep=0.0)
    stimulus.cycle()


def build():
    stimulus = BankStimulus(hold_steps=True)
    reset(stimulus)
    stimulus.marks.append(("active", stimulus.time))

    words = {}
    for row, values in ROW_WORDS.items():
        for tile, value in enumerate(values):
            words[address(tile, row)] = value
            stimulus.cycle(address=address(tile, row), write=value)

    # the three other words of each row must hold through these writes
    for tile, row in OVERWRITES:
        word = address(tile, row)
        words[word] = ~words[word] & 0xFF
        stimulus.cycle(address=word, write=words[word])

    sleep(stimulus)
    stimulus.read_back([address(tile, row) for tile, row in READ_ORDER], words)
    stimulus.cycle()
    return stimulus


def build_full():
    """The specification's pattern in all 64 words, a sleep, and every word read."""
    data = bank_pattern()
    stimulus = BankStimulus(hold_steps=True)
    reset(stimulus)
    stimulus.marks.append(("active", stimulus.time))
    for word in range(BANK_WORDS):
        stimulus.cycle(address=word, write=data[word])
    sleep(stimulus)
    stimulus.read_back(range(BANK_WORDS), data)
    stimulus.cycle()
    return stimulus


def cycles(stimulus):
    """CLK rises in the stimulus."""
    return sum(1 for (before, low), (after, high) in zip(stimulus.clock, stimulus.clock[1:]) if low == 0 and high == 1)


def main(folder):
    write(build(), Path(folder), "bank", "gen_bank_stimulus.py")
    write(build_full(), Path(folder), "bank_full", "gen_bank_stimulus.py")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "bench")
