# ----------------------------------------------------------------------
# dnl.py  Array DNL and gain from the leg currents
# ----------------------------------------------------------------------

import os
import pathlib
import re
import sys

import numpy as np

from .measure import BITS, MeasureError, array_dnl, gain_error_pct, worst

IREF = 508e-12
LINE = re.compile(r"^(leg[0-5h])_pa = (\S+)$")


def leg_currents(log):
    """Leg currents in A from the bench's log, pedestal last."""
    found = {}
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if match:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2)) * 1e-12
    names = [f"leg{bit}" for bit in range(BITS)] + ["legh"]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("no current for " + ", ".join(missing))
    return np.array([found[name] for name in names[:-1]]), found["legh"]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    legs, pedestal = leg_currents((folder / "run.log").read_text())
    print(f"dnl_lsb = {abs(worst(array_dnl(legs, pedestal))):.4f}")
    print(f"gain_error_pct = {gain_error_pct(legs, IREF):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"dnl: {error}", file=sys.stderr)
        sys.exit(1)
