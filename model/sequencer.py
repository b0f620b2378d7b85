# Sine sequencer reference
#
#   acc(k)   = acc(k-1) + FREQ mod 2^24,                  f = FREQ x 10 MHz / 2^24
#   q, u     = acc[23:22], acc[21:9]                       quadrant and 13-bit phase in it
#   u'       = u in quadrants 0 and 2, 2^13 - 1 - u in 1 and 3
#   j, r     = u'[12:6], u'[5:0]                           table entry and fraction
#   T(j)     = round(511 x 2^5 sin(pi/2 j / 128)),         j = 0 .. 128
#   m        = 2^7 T(j) + (T(j+1) - T(j)) (2r + 1)         magnitude, 12 bits below the LSB
#   offset   = (m + 2^(11 + AMP)) >> (12 + AMP)
#   code     = 512 + offset in quadrants 0 and 1, 512 - offset in 2 and 3
#
# The sine's period ends where acc[23] falls, a rising crossing of mid-scale. AMP is taken wherever acc[23]
# changes. One clock() is one rising edge of CLK, with the inputs set up before it.
import dataclasses

import numpy as np

ACC_BITS = 24
MID = 512
HALF_SCALE = 511
SAMPLE_RATE = 10e6
SYNC_STAGES = 2

IDLE, RAMP_IN, SINE, RAMP_OUT = range(4)
STATE_NAMES = ("IDLE", "RAMP_IN", "SINE", "RAMP_OUT")


@dataclasses.dataclass(frozen=True)
class Table:
    """Quarter-wave table of 2^entry_bits intervals, interpolated over 2^fraction_bits steps each."""
    entry_bits: int = 7
    fraction_bits: int = 6
    extra_bits: int = 5

    @property
    def phase_bits(self):
        return 2 + self.entry_bits + self.fraction_bits

    @property
    def shift(self):
        return self.extra_bits + self.fraction_bits + 1

    def levels(self):
        """T(j) for j = 0 .. 2^entry_bits, extra_bits below the code's LSB."""
        entry = np.arange((1 << self.entry_bits) + 1)
        scale = HALF_SCALE << self.extra_bits
        return np.rint(scale * np.sin(np.pi / 2 * entry / (1 << self.entry_bits))).astype(np.int64)

    def code(self, acc, amp):
        """Code of the sine at a phase word, or an array of them, and an AMP setting."""
        acc = np.asarray(acc, dtype=np.int64)
        levels = self.levels()
        slopes = np.diff(levels)
        index_bits = self.entry_bits + self.fraction_bits

        # fold the phase into the first quadrant
        quadrant = (acc >> (ACC_BITS - 2)) & 3
        phase = (acc >> (ACC_BITS - 2 - index_bits)) & ((1 << index_bits) - 1)
        phase = np.where(quadrant & 1, (1 << index_bits) - 1 - phase, phase)

        # interpolate at the middle of the phase step
        entry = phase >> self.fraction_bits
        fraction = phase & ((1 << self.fraction_bits) - 1)
        magnitude = (levels[entry] << (self.fraction_bits + 1)) + slopes[entry] * (2 * fraction + 1)

        # scale by AMP with one rounding
        shift = self.shift + amp
        offset = (magnitude + (1 << (shift - 1))) >> shift
        code = np.where(quadrant & 2, MID - offset, MID + offset)
        return int(code) if code.ndim == 0 else code


TABLE = Table()


def sine_code(acc, amp):
    return TABLE.code(acc, amp)


def ideal_code(acc, amp):
    """Ideally rounded code of the same sine, from the whole phase word."""
    phase = 2 * np.pi * np.asarray(acc, dtype=np.int64) / (1 << ACC_BITS)
    return np.rint(MID + HALF_SCALE / 2 ** amp * np.sin(phase)).astype(np.int64)


def frequency_word(hertz):
    return int(round(hertz * (1 << ACC_BITS) / SAMPLE_RATE))


def toward(code, target):
    return code + (target > code) - (target < code)


def msb(acc):
    return acc >> (ACC_BITS - 1)


@dataclasses.dataclass
class Sequencer:
    state: int = IDLE
    acc: int = 0
    code: int = MID
    amp: int = 0
    enable: bool = False
    released: int = 0

    @property
    def busy(self):
        return self.state != IDLE

    def reset(self):
        self.__init__()

    def clock(self, rst_n, seq_en, freq, amp, d):
        """Registers after one rising edge of CLK; returns (DAC_CODE, SEQ_BUSY)."""
        if not (0 <= freq < (1 << ACC_BITS) and 0 <= amp < 4 and 0 <= d < 1024):
            raise ValueError(f"input out of range: FREQ {freq}, AMP {amp}, D {d}")

        # hold the core in reset until the synchroniser releases it
        if not rst_n:
            self.reset()
        elif self.released < SYNC_STAGES:
            self.released += 1
        else:
            self.step(bool(seq_en), freq, amp, d)
        return (self.code if self.busy else d), self.busy

    def step(self, seq_en, freq, amp, d):
        start = seq_en and not self.enable
        self.enable = seq_en

        if self.state == IDLE:
            if start:
                self.ramp_in(d, amp)

        elif self.state == RAMP_IN:
            if seq_en:
                self.ramp_in(self.code, amp)
            else:
                self.state = RAMP_OUT
                self.code = toward(self.code, d)

        elif self.state == SINE:
            if not seq_en and freq == 0:
                self.state = RAMP_OUT
                self.code = toward(self.code, d)
            else:
                acc = (self.acc + freq) % (1 << ACC_BITS)
                if msb(acc) != msb(self.acc):
                    self.amp = amp
                period_end = msb(self.acc) and not msb(acc)
                self.acc = acc
                if period_end and not seq_en:
                    self.state = RAMP_OUT
                    self.code = MID
                else:
                    self.code = sine_code(acc, self.amp)

        elif self.state == RAMP_OUT:
            if start:
                self.ramp_in(self.code, amp)
            elif self.code == d:
                self.state = IDLE
            else:
                self.code = toward(self.code, d)

    def ramp_in(self, code, amp):
        self.code = toward(code, MID)
        if self.code == MID:
            self.state = SINE
            self.acc = 0
            self.amp = amp
        else:
            self.state = RAMP_IN


def run(inputs, sequencer=None):
    """DAC_CODE and SEQ_BUSY for a list of (RST_N, SEQ_EN, FREQ, AMP, D), one a CLK edge."""
    sequencer = sequencer or Sequencer()
    return [sequencer.clock(*cycle) for cycle in inputs]


def record(freq, amp, samples, table=TABLE):
    """Codes of a steady sine from phase zero, as the sequencer plays them."""
    acc = (np.arange(1, samples + 1, dtype=np.int64) * freq) % (1 << ACC_BITS)
    return table.code(acc, amp)


def ideal_record(freq, amp, samples):
    acc = (np.arange(1, samples + 1, dtype=np.int64) * freq) % (1 << ACC_BITS)
    return ideal_code(acc, amp)
