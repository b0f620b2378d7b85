# Wiring capacitance of extracted nets
import pathlib
import re
import sys

SCALES = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def farads(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)[a-zA-Z]*", word)
    if not match:
        raise ValueError(f"not a capacitance: {word}")
    return float(match[1]) * SCALES[match[2].lower()]


def capacitors(path):
    """Each capacitor of a flat extracted netlist as (net, net, farads), continuation lines joined."""
    text = pathlib.Path(path).read_text().replace("\n+", " ")
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4:
            found.append((words[1], words[2], farads(words[3])))
    return found


def net_totals(found, net):
    """Ground and coupling capacitance of net, and its coupling to each other net."""
    total, ground, coupling = 0.0, 0.0, {}
    for a, b, value in found:
        if net not in (a, b):
            continue
        other = b if a == net else a
        total += value
        if other in ("VSS", "0"):
            ground += value
        else:
            coupling[other] = coupling.get(other, 0.0) + value
    return total, ground, coupling


def main(argv):
    if len(argv) < 3:
        print("usage: net_caps.py NETLIST NET [NET ...]", file=sys.stderr)
        return 2
    found = capacitors(argv[1])
    if not found:
        print(f"net_caps: no capacitor in {argv[1]}", file=sys.stderr)
        return 1
    print(f"net_caps: {len(found)} capacitors in {argv[1]}")
    for net in argv[2:]:
        total, ground, coupling = net_totals(found, net)
        if total == 0:
            print(f"net_caps: no capacitor on {net}", file=sys.stderr)
            return 1
        largest = sorted(coupling.items(), key=lambda item: -item[1])[:4]
        shown = ", ".join(f"{other} {value * 1e15:.2f}" for other, value in largest)
        print(f"{net:6s} {total * 1e15:7.2f} fF, to VSS {ground * 1e15:.2f} fF, largest coupling (fF): {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
