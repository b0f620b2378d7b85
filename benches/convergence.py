#!/usr/bin/env python3
# Halved-reltol check
#
#   shift = |figure(reltol / 2) - figure(reltol)|, which must stay under limit / 10
#
# Each named bench is run at one corner (tt unless --corner names another) as it stands and once more
# with every reltol in its .control block halved, through `signoff sim` on a scratch configuration
# under build/convergence/. A bench's post script runs after both. Every binding row of the bench is checked, the locked ones and the
# project's own.
import argparse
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


def figure_from_logs(folder, bench, corner, name):
    """A figure as the bench's post script or deck printed it, from the run folder. signoff's own summary
    line leaves out all but the first figures of a bench that prints many."""
    run = pathlib.Path(folder) / "spec" / bench / corner
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    for log in ("post.log", "run.log"):
        path = run / log
        if not path.exists():
            continue
        found = pattern.findall(path.read_text())
        if len(found) > 1:
            raise ValueError(f"{bench}: figure {name} printed {len(found)} times in {path}")
        if found:
            return float(found[0])
    raise ValueError(f"{bench}: figure {name} is not in the logs under {run}")


def figure_value(output, bench, name):
    # signoff sim prints "BENCH CORNER: name=value, name=value, ..."
    pattern = re.compile(rf"^{re.escape(bench)} \S+: .*?\b{re.escape(name)}=([-+0-9.eE]+)(?:,|$)", re.M)
    found = pattern.findall(output)
    if len(found) != 1:
        raise ValueError(f"{bench}: figure {name} found {len(found)} times in the output")
    return float(found[0])


def limits_of(bench, rows):
    found = []
    for row in rows:
        figure_bench, name = row["figure"].split(".", 1)
        if figure_bench != bench or row.get("stretch"):
            continue
        bound = abs(row.get("max", row.get("min")))
        # A zero bound (a margin row) gives no scale for the shift.
        if bound > 0:
            found.append((name, bound))
    if not found:
        raise ValueError(f"no binding row with a nonzero limit reads bench {bench}")
    return found


def bench_entry(name, deck, post=None):
    """A [[bench]] table of the scratch configuration, with the bench's post script where it has one."""
    text = f'[[bench]]\nname = "{name}"\ndeck = "{deck}"\n'
    if post:
        text += f'post = "{post}"\n'
    return text


def corner_names(limits):
    return [corner["name"] for corner in limits["corner"]]


def sim_command(config, benches, corner, out):
    # Both runs go side by side. Mismatch stays off, so a row run over samples gives one figure here too.
    return ["signoff", "sim", str(config), *benches, "--samples", "0", "-j", str(len(benches)), "--out", str(out),
            "--corner", corner]


def run(config, benches, corner, out):
    result = subprocess.run(sim_command(config, benches, corner, out), cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"signoff sim {' '.join(benches)} at {corner} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def parse_arguments(arguments, corners):
    parser = argparse.ArgumentParser(prog="convergence")
    parser.add_argument("--corner", default="tt", choices=corners)
    parser.add_argument("benches", nargs="+")
    return parser.parse_args(arguments)


def main(arguments):
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    options = parse_arguments(arguments, corner_names(limits))
    corner = options.corner
    rows = limits["spec"] + config.get("spec", [])
    decks = {entry["name"]: entry["deck"] for entry in config["bench"] if "deck" in entry}
    posts = {entry["name"]: entry.get("post") for entry in config["bench"]}
    scratch = ROOT / "build" / "convergence"
    scratch.mkdir(parents=True, exist_ok=True)
    failed = False
    for bench in options.benches:
        checked = limits_of(bench, rows)
        halved = scratch / f"{bench}_half.sp"
        halved.write_text(halve_reltol((ROOT / decks[bench]).read_text()))

        # one scratch configuration a bench and corner, so that corners can run side by side
        scratch_config = scratch / f"{bench}_{corner}.toml"
        # keep each drawn cell's layout and extraction, so the drawn array is simulated as in sign-off
        cells = ""
        for cell in config["cell"]:
            cells += "\n[[cell]]\n" + "".join(f'{key} = "{value}"\n' for key, value in cell.items())
        variables = "".join(f'{key} = "{value}"\n' for key, value in config.get("vars", {}).items())
        scratch_config.write_text(
            f'include = "signoff/steer.limits.toml"\n\n[vars]\n{variables}{cells}\n'
            + bench_entry(bench, decks[bench], posts[bench]) + "\n"
            + bench_entry(f"{bench}_half", halved.relative_to(ROOT), posts[bench]))

        print(f"convergence: {bench} at {corner}, as written and with reltol halved", flush=True)
        out = scratch / f"{bench}_{corner}_runs"
        run(scratch_config, [bench, f"{bench}_half"], corner, out)
        for name, limit in checked:
            base = figure_from_logs(out, bench, corner, name)
            tight = figure_from_logs(out, f"{bench}_half", corner, name)
            shift = abs(tight - base)
            verdict = "within" if shift < limit / 10 else "NOT within"
            failed |= shift >= limit / 10
            print(f"convergence: {bench}.{name} at {corner} = {base:.6g}, halved {tight:.6g}, "
                  f"shift {shift:.3g} {verdict} a tenth of the limit ({limit / 10:g})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
