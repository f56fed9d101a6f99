# ----------------------------------------------------------------------
# test_dnl.py  Leg currents read from a bench log
# ----------------------------------------------------------------------

import pathlib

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
