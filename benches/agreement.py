#!/usr/bin/env python3
# Model against transistors
#
#   S(code)  = I_keep + units on + binaries on         segment currents of the same run, at full scale
#   R_out    = (V(return 3.0 V) - V(return 2.0 V)) / (I(return 3.0 V) - I(return 2.0 V)), at full scale
#   error(c) = (I_measured(c) - I_model(c)) / step,    step = (I(1023) - I(0)) / 1023 of the transistors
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
    return names + ["keepalive", "full_v", "raise_v", "raise_a"]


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
    if not values["raise_a"] > 0:
        raise ValueError(f"full scale did not grow with the output voltage ({values['raise_a']:.3g} A)")
    r_out = values["raise_v"] / values["raise_a"]
    sums = transfer.static_sum(units, binaries, values["keepalive"])
    model = transfer.with_output_resistance(sums, r_out, values["full_v"])[codes]

    step = (measured[-1] - measured[0]) / (transfer.CODES - 1)
    if not step > 0:
        raise ValueError("full scale does not exceed code 0")
    return codes, (measured - model) / step, r_out, step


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
        codes, errors, r_out, step = compare(readout.read(path, expected_names()))
    except (OSError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    for code, error in zip(codes, errors):
        print(f"agreement: code {code:4d} transistors less model {error:+.4f} LSB")
    worst = int(np.argmax(np.abs(errors)))
    print(f"agreement: average step {step * 1e9:.3f} nA, output resistance {r_out / 1e6:.1f} MOhm")
    print(f"agreement: worst at code {codes[worst]}, {errors[worst]:+.4f} LSB")
    print(f"worst_code = {codes[worst]}")
    print(f"worst_error_lsb = {errors[worst]:.5f}")
    print(f"max_error_lsb = {abs(errors[worst]):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
