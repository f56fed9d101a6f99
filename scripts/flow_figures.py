#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flow_figures.py  Slack and violations of the routed SAR logic
# ----------------------------------------------------------------------
"""Print the slack of each corner and the route and antenna violations of
the routed lumen_sar from the flow's reports, as name = number lines."""

import argparse
import json
import os
import re
import shutil
import sys
from pathlib import Path

DESIGN = "sky130hd/lumen_sar/base"
CORNERS = ("slow", "fast")
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def find(pattern, text, path):
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise ReportError(f"{path}: expected one match of {pattern!r}, found {len(found)}")
    return float(found[0])


# ---- Reports ------------------------------------------------------------

def corner_figures(path, corner):
    """Setup and hold slack and antenna violations from one corner's report."""
    text = read(path)
    return {
        f"{corner}_setup_slack_ns": find(r"^worst slack max " + NUMBER + r"$", text, path),
        f"{corner}_hold_slack_ns": find(r"^worst slack min " + NUMBER + r"$", text, path),
        "antenna_violations": find(r"^antenna violations (\d+)$", text, path),
    }


def route_violations(path):
    try:
        metrics = json.loads(read(path))
        count = metrics["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise ReportError(f"{path} holds no detailed-route violation count")
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"{path}: violation count {count!r} is not a count")
    return count


def figures(work):
    reports = Path(work) / "reports" / DESIGN
    found = {}
    antennas = []
    for corner in CORNERS:
        values = corner_figures(reports / f"lumen_{corner}.rpt", corner)
        antennas.append(values.pop("antenna_violations"))
        found.update(values)
    found["route_violations"] = route_violations(Path(work) / "logs" / DESIGN / "5_2_route.json")
    found["antenna_violations"] = int(max(antennas))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", default="build/flow", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)

    try:
        found = figures(args.work)
    except ReportError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1

    # Copies of the reports stay with a signoff run.
    if os.environ.get("SIGNOFF_DIR"):
        for corner in CORNERS:
            shutil.copy(Path(args.work) / "reports" / DESIGN / f"lumen_{corner}.rpt",
                        os.environ["SIGNOFF_DIR"])
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
