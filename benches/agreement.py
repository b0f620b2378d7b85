#!/usr/bin/env python3
# Model against transistors
#
#   S(code)  = I_keep + units on + binaries on         segment currents of the same run, at full scale
#   error(c) = (I_measured(c) - S(c)) / step,          step = (I(1023) - I(0)) / 1023 of the transistors
# The prediction leaves out the output resistance. The model bench measures about 360 MOhm at full scale,
# which moves these codes by under 0.001 LSB, while a step of the output in this run kicks the bias for
# microseconds and reads a full-scale change of the wrong sign 50 to 80 ns later.
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import readout, transfer  # noqa: E402

CODES = 16


def expected_names():
    names = [f"code{index}" for index in range(CODES)] + [f"current{index}" for index in range(CODES)]
    names += [f"unit{unit}" for unit in range(transfer.UNITS)] + [f"binary{bit}" for bit in range(transfer.BITS)]
    return names + ["keepalive", "full_v"]


def compare(values):
    codes = []
    for index in range(CODES):
        value = values[f"code{index}"]
        if value != round(value) or not 0 <= value < transfer.CODES:
            raise ValueError(f"code{index} = {value} is not a code")
        codes.append(int(value))
    if len(set(codes)) != CODES or 0 not in codes or transfer.CODES - 1 not in codes:
        raise ValueError("the codes must be distinct and hold both ends")
    measured = np.array(readout.series(values, "current", CODES))
    order = np.argsort(codes)
    codes, measured = np.array(codes)[order], measured[order]

    units = readout.series(values, "unit", transfer.UNITS)
    binaries = readout.series(values, "binary", transfer.BITS)
    if min(units + binaries) <= 0:
        raise ValueError("a segment carries no current at full scale")
    model = transfer.static_sum(units, binaries, values["keepalive"])[codes]

    step = (measured[-1] - measured[0]) / (transfer.CODES - 1)
    if not step > 0:
        raise ValueError("full scale does not exceed code 0")
    return codes, (measured - model) / step, step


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
        codes, errors, step = compare(values)
    except (OSError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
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
