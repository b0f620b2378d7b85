#!/usr/bin/env python3
# 16-code linearity
#
#   step     = (I(1023) - I(0)) / 1023
#   INL(c)   = (I(c) - I(0) - c * step) / step           endpoint line, in average steps
#   fs_error = ((I(1023) - I(0)) / (1023 * 250 nA) - 1) * 100 %
import os
import sys

LSB_A = 250e-9
FULL_SCALE_CODE = 1023
CODES_EXPECTED = 16


def read_codes(path):
    currents = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            fields = text.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 'code current_a', got {text!r}")
            code_value, current = float(fields[0]), float(fields[1])
            code = round(code_value)
            if abs(code_value - code) > 0.01 or not 0 <= code <= FULL_SCALE_CODE:
                raise ValueError(f"{path}:{number}: {fields[0]} is not a code")
            if code in currents:
                raise ValueError(f"{path}:{number}: code {code} appears twice")
            currents[code] = current
    return currents


def linearity(currents):
    if len(currents) != CODES_EXPECTED:
        raise ValueError(f"expected {CODES_EXPECTED} codes, got {len(currents)}")
    for end in (0, FULL_SCALE_CODE):
        if end not in currents:
            raise ValueError(f"code {end} is missing, so the endpoint line is undefined")
    span = currents[FULL_SCALE_CODE] - currents[0]
    step = span / FULL_SCALE_CODE
    if step <= 0:
        raise ValueError("full scale does not exceed code 0")
    inl = {code: (current - currents[0] - code * step) / step for code, current in currents.items()}
    worst = max(inl.values(), key=abs)
    fs_error_pct = (span / (FULL_SCALE_CODE * LSB_A) - 1) * 100
    return fs_error_pct, abs(worst), inl


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("inl16: no file given and SIGNOFF_DIR is unset", file=sys.stderr)
            return 1
        path = os.path.join(folder, "function_codes.txt")
    try:
        fs_error_pct, inl16, inl = linearity(read_codes(path))
    except (OSError, ValueError) as error:
        print(f"inl16: {error}", file=sys.stderr)
        return 1
    for code in sorted(inl):
        print(f"inl16: code {code:4d} INL {inl[code]:+.3f} LSB")
    print(f"fs_error_pct = {fs_error_pct:.4f}")
    print(f"inl16_lsb = {inl16:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
