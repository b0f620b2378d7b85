#!/usr/bin/env python3
# Bit sources for a code sequence
#
# Prints one ngspice PWL source a data bit, vd<k> driving node rd<k>, for a list of codes held one
# period each from a start time. Each bit changes only where the code changes it, with a 0.2 ns edge,
# so the simulator gets a breakpoint at every edge.
import argparse
import sys


def bit_sources(codes, start_ns, period_ns, edge_ns=0.2, bits=10, repeat=False, times_ns=None):
    """times_ns, where given, holds the time at which each code takes effect in place of start + k x period."""
    if times_ns is not None and (len(times_ns) != len(codes) or repeat):
        raise ValueError("times_ns needs one time a code and no repeat")
    lines = []
    for bit in range(bits):
        level = [(code >> bit) & 1 for code in codes]
        points = [(0.0, level[0])]
        for index in range(1, len(codes)):
            if level[index] != level[index - 1]:
                time = start_ns + index * period_ns if times_ns is None else times_ns[index]
                points.append((time - edge_ns, level[index - 1]))
                points.append((time, level[index]))
        if repeat:
            end = start_ns + len(codes) * period_ns
            if level[-1] != level[0]:
                points.append((end - edge_ns, level[-1]))
                points.append((end, level[0]))
            else:
                points.append((end, level[0]))
        words = [f"{time:g}n {'{vdd}' if value else '0'}" for time, value in points]
        text = f"vd{bit} rd{bit} 0 pwl(" + " ".join(words) + ")" + (" r=0" if repeat else "")
        lines.extend(wrap(text))
    return lines


def harness_lines():
    """Includes, supplies, steer_harness with FSTRIM 16 and every trim at 8, and the 1 kOhm parallel 5 pF load."""
    return [
        ".include $ROOT/cells/source_array.spice",
        ".include $ROOT/cells/steer_dac.spice",
        ".include $ROOT/benches/steer_harness.spice",
        "",
        "* supplies",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "vddh vddh 0 {vddh}",
        "vdump vdump 0 {vddh}",
        "vdrv vdrv 0 {vdd}",
        "vhi hi 0 {vdd}",
        "",
        "* DUT with FSTRIM 16, trims at 8, normal operation",
        "xh iout vdump vdda vddd vddh vdrv 0",
        "+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rclk 0 0 0 0 hi",
        "+ 0 0 0 hi 0 0 0 0 0 0 0 0 0 0 0 decision steer_harness",
        "",
        "* load: 1 kOhm parallel 5 pF to 2.0 V",
        "rload iout ret 1k",
        "cload iout ret 5p",
        "vret ret 0 2.0",
        "",
    ]


def wrap(text, width=110):
    lines, current = [], ""
    for word in text.split(" "):
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="PWL data bit sources for a code sequence")
    parser.add_argument("--start-ns", type=float, required=True, help="time the first code ends")
    parser.add_argument("--period-ns", type=float, default=100.0)
    parser.add_argument("--repeat", action="store_true", help="repeat the sequence from time 0")
    parser.add_argument("codes", type=int, nargs="+")
    args = parser.parse_args(argv[1:])
    if any(not 0 <= code <= 1023 for code in args.codes):
        parser.error("codes run from 0 to 1023")
    print("\n".join(bit_sources(args.codes, args.start_ns - args.period_ns, args.period_ns, repeat=args.repeat)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
