#!/usr/bin/env python3
# steer_logic through the OpenROAD flow
import json
import os
import re
import subprocess
import sys

PLATFORM = "sky130hd"
DESIGN = "steer_logic"
CORNERS = ("slow", "fast")


def read_json(path):
    with open(path) as handle:
        try:
            return json.load(handle)
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: {error}") from None


def metric(metrics, name, path):
    if name not in metrics:
        raise ValueError(f"{path}: no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{path}: {name} is not a number: {value!r}")
    return float(value)


def read_count(path):
    with open(path) as handle:
        text = handle.read().strip()
    if not re.fullmatch(r"\d+", text):
        raise ValueError(f"{path}: expected a count, got {text[:40]!r}")
    return int(text)


def check_corners(path):
    """The final report must have timed both corners."""
    with open(path) as handle:
        text = handle.read()
    missing = [corner for corner in CORNERS if f"read_liberty -corner {corner} " not in text]
    if missing:
        raise ValueError(f"{path}: corner {', '.join(missing)} not read")


def read_figures(work):
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")

    route_path = os.path.join(logs, "5_2_route.json")
    final_path = os.path.join(logs, "6_report.json")
    route = read_json(route_path)
    final = read_json(final_path)
    check_corners(os.path.join(logs, "6_report.log"))

    figures = {
        "route_drc_errors": metric(route, "detailedroute__route__drc_errors", route_path),
        "antenna_nets": metric(route, "detailedroute__antenna__violating__nets", route_path),
        "antenna_pins": metric(route, "detailedroute__antenna__violating__pins", route_path),
        "drc_errors": read_count(os.path.join(reports, "6_drc_count.rpt")),
        "setup_slack_ns": metric(final, "finish__timing__setup__ws", final_path),
        "hold_slack_ns": metric(final, "finish__timing__hold__ws", final_path),
        "cells": metric(final, "finish__design__instance__count__stdcell", final_path),
        "area_um2": metric(final, "finish__design__instance__area__stdcell", final_path),
    }
    figures["violations"] = (figures["route_drc_errors"] + figures["drc_errors"] + figures["antenna_nets"]
                             + figures["antenna_pins"])
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = os.path.abspath(os.path.join(folder, "flow") if folder else os.path.join("build", "flow"))
    if not os.environ.get("FLOW_HOME"):
        print("flow: FLOW_HOME is not set", file=sys.stderr)
        return 1

    print(f"flow: running the OpenROAD flow in {work}", flush=True)
    log_path = os.path.join(os.path.dirname(work), "flow.log")
    os.makedirs(work, exist_ok=True)
    with open(log_path, "w") as log:
        result = subprocess.run(["make", "flow", f"FLOW_WORK={work}"], stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"flow: make flow exited with {result.returncode}, see {log_path}", file=sys.stderr)
        return 1

    try:
        figures = read_figures(work)
    except (OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
