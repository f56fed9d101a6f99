# ----------------------------------------------------------------------
# test_logic.py  Reading the logic testbench's figures
# ----------------------------------------------------------------------

import pytest

from lumen.logic import LogicError, read_figures

LOG = """FAIL 12.000 us: code 3, expected 4
conversions = 214
first_valid_edge = 14
unknown_outputs = 2
failures = 1
"""


def test_figures_are_read():
    figures = read_figures(LOG)
    assert figures["failures"] == 1
    assert figures["unknown_outputs"] == 2
    assert figures["conversions"] == 214


@pytest.mark.parametrize("name", ["failures", "unknown_outputs", "conversions"])
def test_a_missing_figure_fails(name):
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith(name))
    with pytest.raises(LogicError):
        read_figures(log)


def test_a_garbled_figure_fails():
    with pytest.raises(LogicError):
        read_figures(LOG.replace("failures = 1", "failures = one"))


def test_a_figure_printed_twice_fails():
    with pytest.raises(LogicError):
        read_figures(LOG + "failures = 0\n")


def test_a_short_run_fails():
    with pytest.raises(LogicError):
        read_figures(LOG.replace("conversions = 214", "conversions = 3"))


def test_an_empty_log_fails():
    with pytest.raises(LogicError):
        read_figures("")
