# ----------------------------------------------------------------------
# convert.py  Code and supply current of a conversion
# ----------------------------------------------------------------------

import os
import pathlib
import sys

import numpy as np

from .measure import BITS, MeasureError, code_error, code_from_bits
from .raw import read_traces

IREF = 508e-12
CONVERSION = 12 * 0.5e-3


def edges(time, wave, level, rising=True):
    """Times at which wave crosses level, linearly interpolated."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising:
        index = index[above[index + 1]]
    else:
        index = index[~above[index + 1]]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_level(value, vdd):
    if value < 0.1 * vdd:
        return 0
    if value > 0.9 * vdd:
        return 1
    raise MeasureError(f"{value:.3f} V is not a logic level at {vdd} V")


def first_result(time, traces, vdd):
    """Code read in the middle of the first valid pulse, and its time."""
    valid = traces["v(valid)"]
    rises = edges(time, valid, vdd / 2, rising=True)
    falls = edges(time, valid, vdd / 2, rising=False)
    if rises.size == 0:
        raise MeasureError("valid never rises")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasureError("valid never falls after it rises")
    middle = (rises[0] + falls[0]) / 2
    bits = [logic_level(np.interp(middle, time, traces[f"v(code{bit})"]), vdd)
            for bit in range(BITS)]
    return code_from_bits(bits), rises[0]


def average_supply(time, current, start, stop):
    """Mean of a supply current over a window, by the trapezoid rule."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("supply window lies outside the run")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.interp(window_time, time, current)
    return np.trapezoid(window_current, window_time) / (stop - start)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    iph = float(os.environ["SIGNOFF_IPH"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    names = ["v(valid)", "i(vdd)"] + [f"v(code{bit})" for bit in range(BITS)]
    time, traces = read_traces(folder / "convert.raw", names)
    code, ready = first_result(time, traces, vdd)

    # the conversion that gave this code ends at the rise of valid
    supply = -average_supply(time, traces["i(vdd)"], ready - CONVERSION, ready)

    print(f"code = {code}")
    print(f"code_error_lsb = {code_error(code, iph, IREF):.4f}")
    print(f"supply_na = {supply * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
