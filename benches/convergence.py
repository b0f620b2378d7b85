#!/usr/bin/env python3
# Halved-reltol check
#
#   shift = |figure(reltol / 2) - figure(reltol)|, which must stay under limit / 10
#
# Each named bench is run at tt as it stands and once more with every reltol in its .control block
# halved, through `signoff sim` on a scratch configuration under build/convergence/.
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "steer.toml"
LIMITS = ROOT / "signoff" / "steer.limits.toml"
RELTOL = re.compile(r"(reltol\s*=\s*)([0-9.eE+-]+)")


def halve_reltol(deck_text):
    count = 0

    def half(match):
        nonlocal count
        count += 1
        return f"{match.group(1)}{float(match.group(2)) / 2:g}"

    text = RELTOL.sub(half, deck_text)
    if count == 0:
        raise ValueError("the deck sets no reltol")
    return text


def figure_value(output, bench, name):
    # signoff sim prints "BENCH CORNER: name=value, name=value, ..."
    pattern = re.compile(rf"^{re.escape(bench)} \S+: .*?\b{re.escape(name)}=([-+0-9.eE]+)(?:,|$)", re.M)
    found = pattern.findall(output)
    if len(found) != 1:
        raise ValueError(f"{bench}: figure {name} found {len(found)} times in the output")
    return float(found[0])


def limit_of(bench, limits):
    for row in limits["spec"]:
        figure_bench, name = row["figure"].split(".", 1)
        if figure_bench == bench and not row.get("stretch"):
            bound = row.get("max", row.get("min"))
            return name, abs(bound)
    raise ValueError(f"no binding row reads bench {bench}")


def run(config, bench):
    result = subprocess.run(["signoff", "sim", str(config), bench, "--corner", "tt"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"signoff sim {bench} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def main(benches):
    if not benches:
        print("convergence: name at least one bench", file=sys.stderr)
        return 1
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    decks = {entry["name"]: entry["deck"] for entry in config["bench"]}
    scratch = ROOT / "build" / "convergence"
    scratch.mkdir(parents=True, exist_ok=True)
    failed = False
    for bench in benches:
        name, limit = limit_of(bench, limits)
        halved = scratch / f"{bench}_half.sp"
        halved.write_text(halve_reltol((ROOT / decks[bench]).read_text()))
        scratch_config = scratch / f"{bench}.toml"
        cells = "".join(f'\n[[cell]]\nname = "{cell["name"]}"\nschematic = "{cell["schematic"]}"\n'
                        for cell in config["cell"])
        scratch_config.write_text(
            f'include = "signoff/steer.limits.toml"\n{cells}\n'
            f'[[bench]]\nname = "{bench}"\ndeck = "{decks[bench]}"\n\n'
            f'[[bench]]\nname = "{bench}_half"\ndeck = "{halved.relative_to(ROOT)}"\n')
        print(f"convergence: {bench} at tt, as written and with reltol halved")
        base = figure_value(run(scratch_config, bench), bench, name)
        tight = figure_value(run(scratch_config, f"{bench}_half"), f"{bench}_half", name)
        shift = abs(tight - base)
        verdict = "within" if shift < limit / 10 else "NOT within"
        failed |= shift >= limit / 10
        print(f"convergence: {bench}.{name} = {base:.6g}, halved {tight:.6g}, shift {shift:.3g} "
              f"{verdict} a tenth of the limit ({limit / 10:g})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
