#!/usr/bin/env python3
# =============================================================================
# gen_macro_stimulus.py : pin waveforms and read checks of the core benches
# =============================================================================
"""Types out the PWL sources and read checks of the macro, wake and inputs benches."""

import sys
from pathlib import Path

from gen_pattern import BITS, WORDS, pattern

PERIOD = 10e-9          # CLK period, low half first
EDGE = 100e-12          # every source edge
SETUP = 2e-9            # inputs change this long after the cycle starts
START = 20e-9           # first cycle, after the supply ramp
OUTPUT_DELAY = 100e-12  # sequencer output after CLK fall, as in d_cosim
SHORT_SLEEP = 2e-6
LONG_SLEEP = 1e-3
CAPTURE_SETUP = 1.0e-9  # inputs bench: valid from this long before CLK rise
CAPTURE_HOLD = 0.3e-9   # until this long after it
PLAIN_MOVE = 0.3e-9     # plain bench: inputs move this long after CLK rise

# Breakpoints that hold the step of the whole-macro benches
POWER_UP_GAP = 90e-12   # through the supply ramp and settling, until START
CHAIN_GAP = 200e-12     # over the phase delay chain after each CLK fall
CHAIN_FROM = 1.0e-9
CHAIN_TO = 3.4e-9

MACRO_PINS = ["rst_n", "sleep", "we", "re"] + [f"a{i}" for i in range(4)] + [f"d{i}" for i in range(BITS)]
SEQUENCER_OUTPUTS = ["acc_en", "iso_n", "pre_en", "foot_on", "ready"]


class Stimulus:
    def __init__(self, pins=MACRO_PINS, high=(), hold_steps=False):
        self.time = START
        self.clock = [(0.0, 0.0)]
        self.pins = {name: [(0.0, float(name in high))] for name in pins}
        self.steps = None   # flat corners (time, 0) of the step source, if held
        if hold_steps:
            count = round(START / POWER_UP_GAP)
            self.steps = [(index * START / count, 0.0) for index in range(count + 1)]
        self.checks = []    # (time, word, expected value, group)
        self.marks = []     # (name, time)
        self.words = {}     # contents written by captured accesses
        self.edges = []     # (name, time of the request, CLK falls to READY)

    def set(self, name, value, at):
        points = self.pins[name]
        if points[-1][1] != value:
            points.append((at, points[-1][1]))
            points.append((at + EDGE, value))

    def hold_chain(self, start):
        """Corners over the window after a CLK fall at the given time."""
        if self.steps is not None:
            count = round((CHAIN_TO - CHAIN_FROM) / CHAIN_GAP)
            self.steps += [(start + CHAIN_FROM + index * CHAIN_GAP, 0.0) for index in range(count + 1)]

    def cycle(self, address=None, write=None, read=False, sleep=None, change=SETUP):
        """One clock cycle: inputs change at start + change, CLK is high in the second half.

        A negative change moves the inputs in the high half of the cycle before."""
        start = self.time
        moment = start + change
        self.hold_chain(start)
        if sleep is not None:
            self.set("sleep", sleep, moment)
        self.set("we", float(write is not None), moment)
        self.set("re", float(read), moment)
        if address is not None:
            for bit in range(4):
                self.set(f"a{bit}", float(address >> bit & 1), moment)
        if write is not None:
            for bit in range(BITS):
                self.set(f"d{bit}", float(write >> bit & 1), moment)
        rise = start + PERIOD / 2
        self.clock += [(rise, 0.0), (rise + EDGE, 1.0), (start + PERIOD, 1.0), (start + PERIOD + EDGE, 0.0)]
        self.time = start + PERIOD

    def tick(self):
        """One clock cycle with every pin left as it is."""
        self.hold_chain(self.time)
        rise = self.time + PERIOD / 2
        self.clock += [(rise, 0.0), (rise + EDGE, 1.0), (self.time + PERIOD, 1.0), (self.time + PERIOD + EDGE, 0.0)]
        self.time += PERIOD

    def captured(self, address, write=None, read=False, setup=CAPTURE_SETUP, hold=CAPTURE_HOLD):
        """One access whose inputs are valid only from the setup edge to the hold edge.

        Outside that window every input carries its complement, so a capture
        a little early or late takes the wrong row, data and command. An input
        whose value changes from the last access moves to the new complement
        halfway between the hold edge and the setup edge, so every input moves
        at both edges."""
        start = self.time
        rise = start + PERIOD / 2
        values = {"we": float(write is not None), "re": float(read)}
        values.update({f"a{bit}": float(address >> bit & 1) for bit in range(4)})
        values.update({f"d{bit}": float((write or 0) >> bit & 1) for bit in range(BITS)})
        for name, value in values.items():
            self.set(name, 1.0 - value, rise - setup - (PERIOD - setup - hold) / 2)
            self.set(name, value, rise - setup)
            self.set(name, 1.0 - value, rise + hold)
        self.tick()
        if read:
            self.checks.append((self.time + PERIOD / 2 - 200e-12, address, self.words[address], "read"))
        if write is not None:
            self.words[address] = write

    def read_back(self, words, expected, group="read", change=SETUP):
        """Each read is checked just before the next CLK rise, so Q is held across the precharge."""
        for word in words:
            self.cycle(address=word, read=True, change=change)
            self.checks.append((self.time + PERIOD / 2 - 200e-12, word, expected[word], group))

    def withdraw(self, name, falls):
        """SLEEP falls in the next cycle; READY must rise at the given CLK fall, the sampling one first."""
        self.edges.append((name, self.time + SETUP, falls))

    def pause(self, seconds):
        self.hold_chain(self.time)
        self.time += seconds


def build(sleeps=(SHORT_SLEEP,)):
    data = pattern()
    complement = [~word & 0xFF for word in data]
    stimulus = Stimulus(hold_steps=True)

    # reset, then one cycle in WAKE and one idle cycle in ACTIVE
    stimulus.set("rst_n", 0.0, 0.0)
    stimulus.cycle()
    stimulus.set("rst_n", 1.0, stimulus.time + SETUP)
    stimulus.cycle()
    stimulus.cycle()

    # every cell flips both ways
    for word in range(WORDS):
        stimulus.cycle(address=word, write=complement[word])
    for word in range(WORDS):
        stimulus.cycle(address=word, write=data[word])

    # Read back, with a one-cycle SLEEP pulse during the read of word 7. The
    # write presented in the next cycle meets DRAIN and must change no word,
    # and READY returns at the fall that samples SLEEP low.
    stimulus.read_back(range(7), data)
    stimulus.set("sleep", 1.0, stimulus.time + SETUP)
    stimulus.read_back([7], data)
    stimulus.marks.append(("pulse", stimulus.time))
    stimulus.withdraw("drain", 1)
    stimulus.cycle(address=8, write=complement[8], sleep=0.0)
    stimulus.read_back([8], data, group="ignored")
    stimulus.read_back(range(9, WORDS), data)

    # SLEEP withdrawn in ISOLATE returns at the sampling fall, in GATE one fall later
    for name, samples, falls, word in [("isolate", 2, 1, 3), ("gate", 3, 2, 12)]:
        stimulus.cycle(sleep=1.0)
        for _ in range(samples - 1):
            stimulus.cycle()
        stimulus.withdraw(name, falls)
        stimulus.cycle(sleep=0.0)
        for _ in range(falls - 1):
            stimulus.cycle()
        stimulus.read_back([word], data)

    for number, length in enumerate(sleeps, start=1):
        # Four falling edges take the sequencer to RETAIN. CLK stops low
        # straight after the fourth, as a host that waits for no pin would.
        stimulus.cycle(sleep=1.0)
        for _ in range(3):
            stimulus.cycle()
        stimulus.marks.append((f"stop{number}", stimulus.time))
        stimulus.pause(length)
        stimulus.marks.append((f"wake{number}", stimulus.time + SETUP))
        stimulus.withdraw(f"wake{number}", 2)
        stimulus.cycle(sleep=0.0)
        stimulus.cycle()
        stimulus.read_back(range(WORDS), data)
    stimulus.cycle()
    return stimulus


def build_wake():
    """From the DC retention point: one wake request, then every word read.

    The sequencer's outputs are sources here, stepped at the CLK falls at which
    the sequencer would enter WAKE and ACTIVE."""
    data = pattern()
    pins = [name for name in MACRO_PINS if name != "rst_n"] + SEQUENCER_OUTPUTS
    stimulus = Stimulus(pins, high=["sleep"])
    stimulus.marks.append(("stop1", 0.0))

    stimulus.marks.append(("wake1", stimulus.time + SETUP))
    stimulus.withdraw("wake1", 2)
    stimulus.cycle(sleep=0.0)
    for name in ["foot_on", "pre_en"]:
        stimulus.set(name, 1.0, stimulus.time + OUTPUT_DELAY)
    stimulus.cycle()
    for name in ["acc_en", "iso_n", "ready"]:
        stimulus.set(name, 1.0, stimulus.time + OUTPUT_DELAY)
    stimulus.read_back(range(WORDS), data)
    stimulus.cycle()
    return stimulus


# Rows in complementary pairs (0 and 15, 1 and 14, 3 and 12). No word is 00
# or FF, and no word is its partner's complement, so a capture of the
# complement address or of the complement data reads back wrong. The first
# read follows the last write on another row.
INPUT_WRITES = [(0, 0xA3), (1, 0x35), (3, 0x96), (12, 0x2B), (14, 0xD1), (15, 0x6C)]
INPUT_READS = [0, 15, 1, 14, 3, 12]


def build_inputs(setup=CAPTURE_SETUP, hold=CAPTURE_HOLD):
    """Every input valid only between the setup and hold edges of each access.

    The sequencer's outputs are held in ACTIVE by the deck."""
    first_address, first_word = INPUT_WRITES[0]
    pins = ["we", "re"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)]
    high = ["re"] + [f"a{bit}" for bit in range(4) if not first_address >> bit & 1]
    high += [f"d{bit}" for bit in range(BITS) if not first_word >> bit & 1]
    stimulus = Stimulus(pins, high=high)

    for address, word in INPUT_WRITES:
        stimulus.captured(address, write=word, setup=setup, hold=hold)
    for address in INPUT_READS:
        stimulus.captured(address, read=True, setup=setup, hold=hold)
    stimulus.tick()
    return stimulus


# Writes on both rows of each complementary pair, reads of all of them, then
# reads straight after writes and a write straight after a read of its row.
PLAIN_WRITES = INPUT_WRITES + [(6, 0x4E), (9, 0xB5)]
PLAIN_MIXED = [("write", 7, 0x1D), ("read", 7), ("write", 8, 0xE2), ("read", 0),
               ("read", 8), ("write", 0, 0x5A), ("read", 0), ("read", 9)]


def build_plain():
    """Writes and reads with every input moved 0.3 ns after the CLK rise before its access.

    The input latches are closed when the inputs move and open onto the new
    values once CLK, WCLK and RCLK are all low. The sequencer's outputs are
    held in ACTIVE by the deck."""
    change = PLAIN_MOVE - PERIOD / 2
    pins = ["we", "re"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(BITS)]
    stimulus = Stimulus(pins)
    words = {}
    accesses = [("write", address, word) for address, word in PLAIN_WRITES]
    accesses += [("read", address) for address in INPUT_READS + [6, 9]]
    accesses += PLAIN_MIXED

    for kind, address, *word in accesses:
        if kind == "write":
            stimulus.cycle(address=address, write=word[0], change=change)
            words[address] = word[0]
        else:
            stimulus.read_back([address], words, change=change)
    stimulus.cycle(change=change)
    return stimulus


def pwl(name, points, node):
    body = " ".join(f"{time * 1e9:.4f}n " + ("{vdd}" if value else "0") for time, value in points)
    lines, line = [], f"v{name} {node} 0 pwl("
    for word in body.split(" "):
        if len(line) + len(word) > 78:
            lines.append(line.rstrip())
            line = "+ "
        line += word + " "
    return "\n".join(lines + [line.rstrip() + ")"])


def write(stimulus, folder, bench, script="gen_macro_stimulus.py"):
    text = [f"* {bench}_stimulus.spice : pin waveforms of the {bench} bench",
            "*" + "=" * 78,
            f"* Generated by scripts/{script}; do not edit.",
            f".param t_stop={stimulus.time * 1e9:.4f}n",
            ""]
    text.append(pwl("clk_src", stimulus.clock, "clk_src"))
    for name, points in stimulus.pins.items():
        text.append(pwl(f"{name}_src", points, f"{name}_src"))
    if stimulus.steps is not None:
        text.append(pwl("steps", stimulus.steps, "steps"))
    (folder / f"{bench}_stimulus.spice").write_text("\n".join(text) + "\n")

    expect = [f"# {bench}_expect.txt : read checks and event times of the {bench} bench",
              f"# Generated by scripts/{script}; do not edit.",
              "# check TIME_NS WORD VALUE GROUP, mark NAME TIME_NS, or edges NAME TIME_NS FALLS"]
    expect += [f"check {time * 1e9:.4f} {word} {value} {group}" for time, word, value, group in stimulus.checks]
    expect += [f"mark {name} {time * 1e9:.4f}" for name, time in stimulus.marks]
    expect += [f"edges {name} {time * 1e9:.4f} {falls}" for name, time, falls in stimulus.edges]
    (folder / f"{bench}_expect.txt").write_text("\n".join(expect) + "\n")


def main(folder):
    write(build(), Path(folder), "macro")
    write(build((SHORT_SLEEP, LONG_SLEEP)), Path(folder), "macro_long")
    write(build_wake(), Path(folder), "wake")
    write(build_inputs(), Path(folder), "inputs")
    write(build_plain(), Path(folder), "plain")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "bench")
