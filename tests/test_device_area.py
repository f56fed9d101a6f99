# ----------------------------------------------------------------------
# test_device_area.py  Device area sums
# ----------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("device_area", ROOT / "scripts/device_area.py")
device_area = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(device_area)

NETLIST = """* two blocks
.subckt one a b
XM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.5 as=0.5 pd=3 ps=3
XR1 a b 0 sky130_fd_pr__res_high_po w=0.35 l=100
Xsub a b two
.ends one
.subckt two a b
XC1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends two
"""


def test_known_areas():
    areas = device_area.subcircuit_areas(NETLIST)
    assert areas["one"] == pytest.approx(2 * 4 + 1.0 + 0.35 * 100)
    assert areas["two"] == pytest.approx(100.0)


def test_a_device_without_junction_areas_fails():
    with pytest.raises(device_area.AreaError):
        device_area.subcircuit_areas(NETLIST.replace(" ad=0.5", ""))


def test_a_garbled_value_fails():
    with pytest.raises(device_area.AreaError):
        device_area.subcircuit_areas(NETLIST.replace("l=4", "l=four"))


def test_no_subcircuit_fails():
    with pytest.raises(device_area.AreaError):
        device_area.subcircuit_areas("* nothing here\n")
