#!/usr/bin/env python3
# Cycle vectors for the sine_seq testbench
import argparse
import random
import sys

from model import sequencer
from model.sequencer import IDLE, MID, RAMP_IN, RAMP_OUT, SINE

DEFAULT_PATH = "tests/cases/sine_seq_vectors.txt"
SEED = 20261
RANDOM_CYCLES = 4000
LARGEST = (1 << sequencer.ACC_BITS) - 1
WORDS = {
    "100k": sequencer.frequency_word(100e3),
    "250k": sequencer.frequency_word(250e3),
    "1m": sequencer.frequency_word(1e6),
    "50k": sequencer.frequency_word(50e3),
    "below_nyquist": (1 << 23) - 1,
    "above_nyquist": (1 << 23) + 1,
    "back_100k": (1 << 24) - sequencer.frequency_word(100e3),
}


class Stimulus:
    """Inputs one CLK edge at a time, with the reference run alongside so that a scenario can wait for a state."""

    def __init__(self):
        self.model = sequencer.Sequencer()
        self.inputs = {"rst_n": 0, "seq_en": 0, "freq": 0, "amp": 0, "d": MID}
        self.lines = []

    def set(self, **changes):
        unknown = set(changes) - set(self.inputs)
        if unknown:
            raise KeyError(f"no input {', '.join(sorted(unknown))}")
        self.inputs.update(changes)

    def comment(self, text):
        self.lines.append(f"# {text}")

    def hold(self, cycles=1, **changes):
        self.set(**changes)
        cycle = tuple(self.inputs[name] for name in ("rst_n", "seq_en", "freq", "amp", "d"))
        for _ in range(cycles):
            code, busy = self.model.clock(*cycle)
            self.lines.append(" ".join(str(value) for value in cycle) + f" {code} {int(busy)}")

    def until(self, condition, limit, **changes):
        """Clock until the reference meets the condition, and fail if it never does."""
        self.set(**changes)
        for _ in range(limit):
            if condition(self.model):
                return
            self.hold()
        raise RuntimeError(f"condition not met within {limit} cycles: {self.lines[-1]}")

    @property
    def cycles(self):
        return sum(1 for line in self.lines if not line.startswith("#"))


def in_state(state):
    return lambda model: model.state == state


def at_phase(quarter):
    """First sample of a sine in the given quarter of its period."""
    return lambda model: model.state == SINE and model.acc >> 22 == quarter


def scenarios(stimulus):
    s = stimulus

    s.comment("reset, then a start from D = 300 at 100 kHz and full scale")
    s.hold(4, rst_n=0, d=300, freq=WORDS["100k"])
    s.hold(6, rst_n=1)
    s.hold(1, seq_en=1)
    s.until(at_phase(2), 400)
    s.hold(130)

    s.comment("SEQ_EN falls in the middle of a period and rises again before it ends")
    s.until(at_phase(1), 100)
    s.hold(20, seq_en=0)
    s.hold(150, seq_en=1)

    s.comment("SEQ_EN falls, the period ends at mid-scale, and the code ramps to D, which moves")
    s.hold(1, seq_en=0)
    s.until(in_state(RAMP_OUT), 120)
    s.hold(80)
    s.until(in_state(IDLE), 400, d=200)
    s.hold(10)

    s.comment("every AMP at 250 kHz, each from D at mid-scale")
    for amp in range(4):
        s.hold(3, d=MID, amp=amp, freq=WORDS["250k"])
        s.hold(90, seq_en=1)
        s.hold(1, seq_en=0)
        s.until(in_state(IDLE), 100)

    s.comment("AMP changes at a peak and a trough take effect at the next crossings of mid-scale")
    s.hold(2, d=600, amp=0, freq=WORDS["50k"])
    s.hold(1, seq_en=1)
    s.until(at_phase(1), 400)
    s.until(at_phase(2), 100, amp=2)
    s.until(at_phase(3), 100)
    s.until(at_phase(0), 100, amp=1)
    s.hold(120, amp=3)
    s.hold(30, amp=0)

    s.comment("FREQ of zero holds the code, and with SEQ_EN low ends the period at once")
    s.until(at_phase(1), 200)
    s.hold(8)
    s.hold(20, freq=0)
    s.hold(1, seq_en=0)
    s.until(in_state(IDLE), 600)

    s.comment("FREQ of one, then 1 MHz from the same phase")
    s.hold(2, d=512, freq=1, amp=0)
    s.hold(300, seq_en=1)
    s.hold(40, freq=WORDS["1m"])

    s.comment("the largest word, then a backward 100 kHz sine that ends where acc[23] falls")
    s.hold(300, freq=LARGEST)
    s.hold(60, freq=WORDS["back_100k"])
    s.hold(1, seq_en=0)
    s.until(in_state(IDLE), 300)

    s.comment("words on either side of half the sample rate")
    s.hold(1, seq_en=1, freq=WORDS["below_nyquist"])
    s.hold(40)
    s.hold(40, freq=WORDS["above_nyquist"], amp=1)
    s.hold(1, seq_en=0, freq=WORDS["100k"], amp=0)
    s.until(in_state(IDLE), 300)

    s.comment("SEQ_EN falls and rises during the ramp in, from D = 0")
    s.hold(3, d=0)
    s.hold(60, seq_en=1)
    s.hold(25, seq_en=0)
    s.hold(1, seq_en=1)
    s.until(in_state(SINE), 600)
    s.hold(150)

    s.comment("SEQ_EN rises during the ramp out to D = 1023, and the sine starts again at phase zero")
    s.hold(1, seq_en=0, d=1023)
    s.until(in_state(RAMP_OUT), 200)
    s.hold(40)
    s.hold(1, seq_en=1)
    s.until(in_state(SINE), 100)
    s.hold(60)
    s.hold(1, seq_en=0)
    s.until(in_state(IDLE), 700)
    s.hold(5)

    s.comment("RST_N falls in the middle of a period with SEQ_EN held, and the sine starts again")
    s.hold(2, d=480, freq=WORDS["100k"])
    s.hold(1, seq_en=1)
    s.until(at_phase(1), 200)
    s.hold(12)
    s.hold(3, rst_n=0)
    s.hold(1, rst_n=1)
    s.until(in_state(SINE), 100)
    s.hold(120)
    s.hold(1, seq_en=0)
    s.until(in_state(IDLE), 200)

    s.comment("random inputs")
    generator = random.Random(SEED)
    for _ in range(RANDOM_CYCLES):
        draw = generator.random()
        if draw < 0.01:
            s.set(seq_en=1 - s.inputs["seq_en"])
        elif draw < 0.015:
            s.set(freq=generator.choice([0, 1, LARGEST, generator.randrange(1 << 24), *WORDS.values()]))
        elif draw < 0.025:
            s.set(amp=generator.randrange(4))
        elif draw < 0.05:
            s.set(d=min(1023, max(0, s.inputs["d"] + generator.randint(-40, 40))))
        elif draw < 0.0515:
            s.hold(generator.randint(1, 3), rst_n=0)
            s.set(rst_n=1)
        s.hold()
    s.hold(1, seq_en=0, freq=WORDS["1m"])
    s.until(in_state(IDLE), 1200)
    s.hold(5)


def write(path):
    stimulus = Stimulus()
    scenarios(stimulus)
    with open(path, "w") as handle:
        handle.write("# Generated by model/seq_cases.py from model.sequencer; do not edit.\n")
        handle.write("# rst_n seq_en freq amp d dac_code seq_busy, one line a rising edge of CLK\n")
        for line in stimulus.lines:
            handle.write(line + "\n")
    return stimulus.cycles


def main(argv):
    parser = argparse.ArgumentParser(description="write the sine_seq testbench's cycle vectors")
    parser.add_argument("path", nargs="?", default=DEFAULT_PATH)
    arguments = parser.parse_args(argv)
    cycles = write(arguments.path)
    print(f"vectors: {cycles} cycles written to {arguments.path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
