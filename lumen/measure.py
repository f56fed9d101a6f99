# ----------------------------------------------------------------------
# measure.py  Code, transfer and array figures
# ----------------------------------------------------------------------

import numpy as np

BITS = 6
FULL_SCALE = 2 ** BITS - 1


class MeasureError(ValueError):
    pass


# ---- Codes -------------------------------------------------------------

def code_from_bits(bits):
    """Code from logic levels, bits[0] the LSB (code0)."""
    if len(bits) != BITS:
        raise MeasureError(f"expected {BITS} bits, got {len(bits)}")
    return sum(int(bool(level)) << index for index, level in enumerate(bits))


def ideal_code(iph, iref):
    """Input in LSB, iph·64/iref, clipped at full scale."""
    if iref <= 0:
        raise MeasureError("reference current must be positive")
    return min(iph * 2 ** BITS / iref, FULL_SCALE)


def code_error(code, iph, iref):
    return code - ideal_code(iph, iref)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    return max(values, key=abs)


# ---- Array -------------------------------------------------------------

def thresholds(legs, pedestal):
    """Current at which each code 1..63 is first decided, in A.

    Trial M sources the pedestal plus the legs of M - 1, so the step from
    M - 1 to M sits where Iph equals that sum.
    """
    legs = np.asarray(legs, dtype=float)
    if legs.shape != (BITS,):
        raise MeasureError(f"expected {BITS} leg currents")
    codes = np.arange(FULL_SCALE)
    selected = (codes[:, None] >> np.arange(BITS)) & 1
    return pedestal + selected @ legs


def dnl_from_steps(steps):
    """DNL in LSB of each code between the first and last step.

    Steps need not rise one by one. A missing code reads -1 and a step that
    falls back reads below -1, so a faulty array still gives its figure.
    """
    steps = np.asarray(steps, dtype=float)
    if steps.size < 3 or not steps[-1] > steps[0]:
        raise MeasureError("steps must number at least three and end above the first")
    lsb = (steps[-1] - steps[0]) / (steps.size - 1)
    return np.diff(steps) / lsb - 1


def array_dnl(legs, pedestal):
    return dnl_from_steps(thresholds(legs, pedestal))


def gain_error_pct(legs, iref):
    """Sum of the legs against 63·Iref/64."""
    return (sum(legs) / (FULL_SCALE * iref / 2 ** BITS) - 1) * 100


# ---- Transfer curve ----------------------------------------------------

def transfer_steps(inputs, codes):
    """Input at which each code step 1..63 is crossed, from a rising sweep.

    A step is placed midway between the last input below it and the first at
    or above it, so the sweep's spacing sets the resolution.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if inputs.shape != codes.shape or inputs.size < 2:
        raise MeasureError("inputs and codes must pair up")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("inputs must rise")
    steps = []
    for code in range(1, FULL_SCALE + 1):
        above = np.nonzero(codes >= code)[0]
        if above.size == 0 or above[0] == 0:
            raise MeasureError(f"code {code} is not crossed inside the sweep")
        first = above[0]
        if np.any(codes[first:] < code):
            raise MeasureError(f"code {code} is crossed more than once")
        steps.append((inputs[first - 1] + inputs[first]) / 2)
    return np.array(steps)
