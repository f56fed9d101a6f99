#!/usr/bin/env python3
# ----------------------------------------------------------------------
# device_area.py  Device area of SPICE subcircuits
# ----------------------------------------------------------------------
"""Sum the drawn device area of each subcircuit in SPICE files: gate area
and source and drain areas of MOS devices, the body of poly resistors and
the plate of MIM capacitors. Spacing, wells and wiring are left out."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
RESISTOR = re.compile(r"sky130_fd_pr__res_")
MIM = re.compile(r"sky130_fd_pr__cap_mim_")


class AreaError(ValueError):
    pass


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            try:
                values[key.lower()] = float(value)
            except ValueError as error:
                raise AreaError(f"{word} is not a number") from error
    return values


def device_area(line):
    """Area in um² of one instance line, or None for a line that is no kit device."""
    words = line.split()
    model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
    if model is None:
        return None
    values = parameters(words)
    try:
        if MOS.match(model):
            return values["w"] * values["l"] + values["ad"] + values["as"]
        if RESISTOR.match(model) or MIM.match(model):
            return values["w"] * values["l"]
    except KeyError as error:
        raise AreaError(f"{words[0]} has no {error.args[0]}") from error
    raise AreaError(f"{words[0]}: no area rule for {model}")


def subcircuit_areas(text):
    areas, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            areas[current] = 0.0
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "Xx":
            area = device_area(line)
            if area is not None:
                areas[current] += area
    if not areas:
        raise AreaError("no subcircuit found")
    return areas


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spice", nargs="+")
    args = parser.parse_args(argv)
    try:
        for path in args.spice:
            for name, area in subcircuit_areas(Path(path).read_text()).items():
                print(f"{name}_device_um2 = {area:.0f}")
    except (AreaError, OSError) as error:
        print(f"device_area.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
