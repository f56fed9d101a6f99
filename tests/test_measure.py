# ----------------------------------------------------------------------
# test_measure.py  Codes, transfer curve and array figures
# ----------------------------------------------------------------------

import numpy as np
import pytest

from lumen.measure import (MeasureError, array_dnl, code_error, code_from_bits,
                           dnl_from_steps, gain_error_pct, thresholds,
                           transfer_steps, worst)

IREF = 508e-12
UNIT = IREF / 64


# ---- Codes -------------------------------------------------------------

def test_code_from_bits_lsb_first():
    assert code_from_bits([1, 0, 1, 0, 0, 0]) == 5
    assert code_from_bits([0, 0, 0, 0, 0, 1]) == 32
    assert code_from_bits([1, 1, 1, 1, 1, 1]) == 63


def test_reversed_bit_order_reads_another_code():
    bits = [1, 1, 0, 0, 0, 0]
    assert code_from_bits(bits) == 3
    assert code_from_bits(bits[::-1]) != 3


def test_code_from_bits_needs_six():
    with pytest.raises(MeasureError):
        code_from_bits([1, 0, 1])


def test_code_error_against_the_specification_points():
    assert code_error(2, 16e-12, IREF) == pytest.approx(2 - 2.015748, abs=1e-5)
    assert code_error(31, 250e-12, IREF) == pytest.approx(31 - 31.496063, abs=1e-5)
    assert code_error(63, 1e-9, IREF) == 0


def test_doubled_lsb_is_caught():
    # a converter whose LSB is twice Iu reads half the code
    assert abs(code_error(15, 250e-12, IREF)) > 2
    assert abs(code_error(31, 250e-12, IREF)) < 1


def test_worst_in_both_orders():
    assert worst([0.1, -0.4, 0.3]) == -0.4
    assert worst([0.3, -0.4, 0.1]) == -0.4
    assert worst([0.2, 0.6]) == 0.6
    assert worst([0.6, 0.2]) == 0.6


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])


# ---- Array -------------------------------------------------------------

def test_ideal_legs_have_no_dnl_or_gain_error():
    legs = [UNIT * 2 ** bit for bit in range(6)]
    assert np.max(np.abs(array_dnl(legs, UNIT / 2))) < 1e-9
    assert gain_error_pct(legs, IREF) == pytest.approx(0, abs=1e-9)


def test_msb_leg_off_by_a_tenth_of_an_lsb():
    legs = [UNIT * 2 ** bit for bit in range(6)]
    legs[5] += 0.1 * UNIT
    dnl = array_dnl(legs, UNIT / 2)
    # only the 31 to 32 step moves, and the LSB is 62 steps wide
    lsb = (62 + 0.1) / 62
    assert dnl[31] == pytest.approx(1.1 / lsb - 1, rel=1e-9)
    assert abs(worst(dnl)) == pytest.approx(abs(dnl[31]))


def test_thresholds_start_at_the_pedestal():
    legs = [UNIT * 2 ** bit for bit in range(6)]
    steps = thresholds(legs, UNIT / 2)
    assert steps[0] == pytest.approx(UNIT / 2)
    assert steps[-1] == pytest.approx(62.5 * UNIT)


@pytest.mark.parametrize("scale, expected", [(1.005, 0.5), (0.995, -0.5)])
def test_gain_error_from_scaled_legs(scale, expected):
    legs = [UNIT * 2 ** bit * scale for bit in range(6)]
    assert gain_error_pct(legs, IREF) == pytest.approx(expected, abs=1e-9)


# ---- Transfer curve ----------------------------------------------------

def synthetic_transfer(steps, points=20000):
    inputs = np.linspace(0, 64, points)
    codes = np.searchsorted(steps, inputs, side="right")
    return inputs, codes


def test_synthetic_transfer_gives_its_steps_and_dnl():
    steps = np.arange(1, 64) - 0.5
    steps[31:] += 0.25
    inputs, codes = synthetic_transfer(steps)
    found = transfer_steps(inputs, codes)
    assert np.max(np.abs(found - steps)) < 64 / 20000
    dnl = dnl_from_steps(found)
    assert worst(dnl) == pytest.approx(1.25 / ((62 + 0.25) / 62) - 1, abs=0.01)


def test_transfer_with_reversed_bits_fails():
    steps = np.arange(1, 64) - 0.5
    inputs, codes = synthetic_transfer(steps)
    reversed_codes = np.array([int(f"{code:06b}"[::-1], 2) for code in codes])
    with pytest.raises(MeasureError):
        transfer_steps(inputs, reversed_codes)


def test_transfer_with_doubled_lsb_fails():
    steps = (np.arange(1, 64) - 0.5) * 2
    inputs, codes = synthetic_transfer(steps)
    with pytest.raises(MeasureError):
        transfer_steps(inputs, codes)


def test_falling_or_unpaired_inputs_fail():
    with pytest.raises(MeasureError):
        transfer_steps([2, 1, 3], [0, 1, 2])
    with pytest.raises(MeasureError):
        transfer_steps([1, 2, 3], [0, 1])
    with pytest.raises(MeasureError):
        dnl_from_steps([4, 3, 2])


def test_step_that_falls_back_reads_below_minus_one():
    assert dnl_from_steps([1, 3, 2, 4]) == pytest.approx([1, -2, 1])
