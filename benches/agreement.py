#!/usr/bin/env python3
# Model against transistors
#
#   I_keep   = I(0)
#   binary_b = I(2^b) - I(0)
#   unit_k   = I(128 (k + 1)) - I(128 k)                 data_path turns unit k on at code 128 (k + 1)
#   S(code)  = I_keep + units on + binaries on
#   error(c) = (I(c) - S(c)) / step,                     step = (I(1023) - I(0)) / 1023 of the transistors
# Every current is the load current of one run, read at the IOUT pin, so the segments need no device
# inside the IP. The prediction leaves out the output resistance. The model bench measures about
# 360 MOhm at full scale, which moves these codes by under 0.001 LSB.
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import agreement_deck  # noqa: E402
from model import readout, transfer  # noqa: E402


def expected_names(count=len(agreement_deck.CODES)):
    names = [f"code{index}" for index in range(count)] + [f"current{index}" for index in range(count)]
    return names + ["full_v"]


def read_codes(values, count=len(agreement_deck.CODES)):
    """{code: load current} from the deck's results, refusing a value that is not a code or a repeat."""
    codes = []
    for index in range(count):
        value = values[f"code{index}"]
        if value != round(value) or not 0 <= value < transfer.CODES:
            raise ValueError(f"code{index} = {value} is not a code")
        codes.append(int(value))
    if len(set(codes)) != count:
        raise ValueError("the codes must be distinct")
    return dict(zip(codes, readout.series(values, "current", count)))


def segments(currents):
    """Keep-alive, binary and unit currents from the codes that isolate them."""
    needed = [0, transfer.CODES - 1] + agreement_deck.BIT_CODES + agreement_deck.UNIT_CODES
    missing = [code for code in needed if code not in currents]
    if missing:
        raise ValueError(f"the run holds no code {', '.join(map(str, missing))}")

    # unit k is the one that code 128 (k + 1) adds to code 128 k
    keepalive = currents[0]
    binaries = [currents[code] - keepalive for code in agreement_deck.BIT_CODES]
    edges = [0] + agreement_deck.UNIT_CODES
    units = [currents[high] - currents[low] for low, high in zip(edges, edges[1:])]
    if min(units + binaries + [keepalive]) <= 0:
        raise ValueError("a segment or the keep-alive carries no current")
    return keepalive, binaries, units


def compare(values, row=agreement_deck.ROW_CODES):
    currents = read_codes(values)
    keepalive, binaries, units = segments(currents)
    missing = [code for code in row if code not in currents]
    if missing:
        raise ValueError(f"the run holds no code {', '.join(map(str, missing))} of the row")

    step = (currents[transfer.CODES - 1] - currents[0]) / (transfer.CODES - 1)
    if not step > 0:
        raise ValueError("full scale does not exceed code 0")
    codes = np.array(sorted(row))
    measured = np.array([currents[code] for code in codes])
    model = transfer.static_sum(units, binaries, keepalive)[codes]
    return codes, (measured - model) / step, step, (keepalive, binaries, units)


def main(argv):
    if len(argv) > 1:
        path = pathlib.Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("agreement: no file given and SIGNOFF_DIR is unset", file=sys.stderr)
            return 1
        path = pathlib.Path(folder) / "agreement.txt"
    try:
        values = readout.read(path, expected_names())
        codes, errors, step, (keepalive, binaries, units) = compare(values)
    except (OSError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    # segments from the isolating codes
    print(f"agreement: keep-alive {keepalive * 1e9:.3f} nA, binaries "
          + " ".join(f"{value * 1e9:.3f}" for value in binaries) + " nA")
    print("agreement: units " + " ".join(f"{value * 1e6:.5f}" for value in units) + " uA")

    # the row's codes against the model
    for code, error in zip(codes, errors):
        print(f"agreement: code {code:4d} transistors less model {error:+.4f} LSB")
    worst = int(np.argmax(np.abs(errors)))
    print(f"agreement: average step {step * 1e9:.3f} nA, full scale at {values['full_v']:.5f} V")
    print(f"agreement: worst at code {codes[worst]}, {errors[worst]:+.4f} LSB")
    print(f"worst_code = {codes[worst]}")
    print(f"worst_error_lsb = {errors[worst]:.5f}")
    print(f"max_error_lsb = {abs(errors[worst]):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
