# ----------------------------------------------------------------------
# test_dnl.py  Leg currents read from a bench log
# ----------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from lumen.dnl import leg_currents
from lumen.measure import MeasureError, array_dnl, gain_error_pct, worst

LOG = (pathlib.Path(__file__).parent / "cases" / "dnl_run.log").read_text()


def test_log_gives_legs_and_figures():
    legs, pedestal = leg_currents(LOG)
    assert pedestal == pytest.approx(3.96875e-12)
    assert legs[5] == pytest.approx(254.79375e-12)
    # the MSB leg is a tenth of a unit high, so only the 31 to 32 step moves
    dnl = array_dnl(legs, pedestal)
    assert abs(worst(dnl)) == pytest.approx(1.1 / (62.1 / 62) - 1, rel=1e-6)
    assert gain_error_pct(legs, 508e-12) == pytest.approx(0.1 / 63 * 100, rel=1e-6)


def test_missing_leg_fails():
    with pytest.raises(MeasureError):
        leg_currents(LOG.replace("leg3_pa = 63.5\n", ""))


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        leg_currents(LOG.replace("leg2_pa = 31.75", "leg2_pa = 31.7x"))


def test_repeated_leg_fails():
    with pytest.raises(MeasureError):
        leg_currents(LOG + "leg0_pa = 7.9\n")


def test_leg_one_unit_short_gives_missing_codes():
    # leg1 equal to leg0 makes the x01 to x10 steps coincide
    legs, pedestal = leg_currents(LOG.replace("leg1_pa = 15.875", "leg1_pa = 7.9375"))
    dnl = array_dnl(legs, pedestal)
    assert np.min(dnl) == pytest.approx(-1, abs=1e-9)
    assert np.count_nonzero(np.isclose(dnl, -1, rtol=0, atol=1e-9)) == 16


def test_leg_below_the_one_under_it_reads_below_minus_one():
    legs, pedestal = leg_currents(LOG.replace("leg1_pa = 15.875", "leg1_pa = 3.96875"))
    assert np.min(array_dnl(legs, pedestal)) < -1
