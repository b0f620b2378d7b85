#!/usr/bin/env python3
# Sequencer SFDR against ideal codes
#
#   w(n)     = sum a_k cos(2 pi k n / N),                  7-term Blackman-Harris, N = 2^18
#   P(b)     = sum |X(c)|^2, c = b - 8 .. b + 8            power in one main lobe
#   SFDR     = 10 log10(P(b0) / max P(b)),                 b more than 16 bins from DC and from b0
import argparse
import sys

import numpy as np

from model import sequencer

SAMPLES = 1 << 18
LOBE = 8
GUARD = 16
FLOOR_DBC = 70.0
AGREEMENT_DB = 1.0
FREQUENCIES_KHZ = (1, 5, 10, 50, 100, 250, 500, 1000)
AMPS = range(4)
BLACKMAN_HARRIS_7 = (0.27105140069342, -0.43329793923448, 0.21812299954311, -0.06592544638803,
                     0.01081174209837, -0.00077658482522, 0.00001388721735)


def window(samples):
    angle = 2 * np.pi * np.arange(samples) / samples
    return sum(weight * np.cos(order * angle) for order, weight in enumerate(BLACKMAN_HARRIS_7))


def sfdr(record, lobe=LOBE):
    """SFDR in dBc of a record that need not be coherent. Each tone's power is summed over
    2 lobe + 1 bins, so lobe = 0 reads the peak bin instead."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 8 * GUARD:
        raise ValueError(f"a record of {record.size} samples is too short")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not finite")
    power = np.abs(np.fft.rfft((record - record.mean()) * window(record.size))) ** 2
    power = np.convolve(power, np.ones(2 * lobe + 1), "same")

    # find the fundamental clear of DC
    fundamental = GUARD + int(np.argmax(power[GUARD:]))
    spurs = np.ones(power.size, bool)
    spurs[:GUARD + 1] = False
    spurs[max(0, fundamental - GUARD):fundamental + GUARD + 1] = False
    if not spurs.any():
        raise ValueError("no bins are left for spurs")
    spur = power[spurs].max()
    if power[fundamental] <= 0 or spur <= 0:
        raise ValueError("the spectrum is empty")
    return 10 * np.log10(power[fundamental] / spur)


def sweep(table=sequencer.TABLE, frequencies_khz=FREQUENCIES_KHZ, amps=AMPS, samples=SAMPLES, lobe=LOBE):
    """Rows of (kHz, AMP, FREQ, sequencer dBc, ideal dBc) over every frequency and AMP."""
    rows = []
    for khz in frequencies_khz:
        freq = sequencer.frequency_word(khz * 1e3)
        for amp in amps:
            played = sfdr(sequencer.record(freq, amp, samples, table), lobe)
            ideal = sfdr(sequencer.ideal_record(freq, amp, samples), lobe)
            rows.append((khz, amp, freq, played, ideal))
    return rows


def worst(rows):
    """Largest shortfall and largest excess of the sequencer against the ideal codes, in dB."""
    if not rows:
        raise ValueError("no rows")
    differences = [played - ideal for _, _, _, played, ideal in rows]
    return min(differences), max(differences)


def floor_misses(rows, floor=FLOOR_DBC):
    return [(khz, played, ideal) for khz, amp, _, played, ideal in rows if amp == 0 and played < floor]


def parse_table(text):
    fields = text.split(",")
    if len(fields) != 3 or not all(field.strip().isdigit() for field in fields):
        raise argparse.ArgumentTypeError(f"expected ENTRY_BITS,FRACTION_BITS,EXTRA_BITS, not {text!r}")
    return sequencer.Table(*(int(field) for field in fields))


def main(argv):
    parser = argparse.ArgumentParser(description="SFDR of the sequencer's codes against ideally rounded codes")
    parser.add_argument("--table", type=parse_table, default=sequencer.TABLE,
                        help="ENTRY_BITS,FRACTION_BITS,EXTRA_BITS of the quarter-wave table (default 7,6,5)")
    parser.add_argument("--lobe", type=int, default=LOBE, help="bins summed either side of a tone (0 for the peak)")
    arguments = parser.parse_args(argv)
    table = arguments.table

    print(f"sfdr: {1 << table.entry_bits} intervals, {table.fraction_bits} fraction bits, "
          f"{table.extra_bits} extra bits, {table.phase_bits} phase bits, {SAMPLES} samples", flush=True)
    rows = []
    for khz in FREQUENCIES_KHZ:
        block = sweep(table, (khz,), lobe=arguments.lobe)
        for row_khz, amp, freq, played, ideal in block:
            print(f"{row_khz:5d} kHz  AMP {amp}  FREQ {freq:8d}  sequencer {played:6.2f}  ideal {ideal:6.2f}  "
                  f"difference {played - ideal:+.2f} dB", flush=True)
        rows += block

    low, high = worst(rows)
    misses = floor_misses(rows)
    print(f"sfdr: difference from {low:+.2f} to {high:+.2f} dB")
    for khz, played, ideal in misses:
        print(f"sfdr: full scale at {khz} kHz is {played:.2f} dBc, below {FLOOR_DBC:g} dBc "
              f"(ideal codes {ideal:.2f} dBc)")
    if max(-low, high) > AGREEMENT_DB:
        print(f"sfdr: the sequencer is more than {AGREEMENT_DB:g} dB from the ideal codes")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
