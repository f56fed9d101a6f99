# ----------------------------------------------------------------------
# test_plots.py  Summary lines behind the datasheet plots
# ----------------------------------------------------------------------

import pytest

from lumen.measure import MeasureError
from lumen.plots import figure, read_summary, run_folder

LOG = """\
convert tt iph=2.5e-10 vdd=1.5: code=32, code_error_lsb=0.5039, supply_na=26.947
convert tt iph=2.5e-10 temp=70: code=31, supply_na=41.5
row supply, met on the schematic: 29.074 nA (at most 100) at tt iph=2.5e-10 vdd=1.9
startup tt ramp=1.0: ib_final_na=4.9685, startup_ms=0
"""


def test_points_and_figures(tmp_path):
    (tmp_path / "sim.log").write_text(LOG)
    points = read_summary(tmp_path / "sim.log", "convert")
    assert len(points) == 2
    assert points[0][0] == {"corner": "tt", "iph": 2.5e-10, "vdd": 1.5}
    assert figure(points[0], "supply_na") == 26.947
    assert points[1][0]["temp"] == 70
    assert figure(points[1], "code") == 31


def test_missing_figure_fails(tmp_path):
    (tmp_path / "sim.log").write_text(LOG)
    point = read_summary(tmp_path / "sim.log", "convert")[1]
    with pytest.raises(MeasureError):
        figure(point, "code_error_lsb")


def test_missing_bench_fails(tmp_path):
    (tmp_path / "sim.log").write_text(LOG.replace("convert tt", "crash tt"))
    with pytest.raises(MeasureError):
        read_summary(tmp_path / "sim.log", "convert")


def test_run_folder_by_value(tmp_path):
    for name in ("tt_ramp_0.0001", "tt_ramp_1.0"):
        (tmp_path / "spec" / "startup" / name).mkdir(parents=True)
    assert run_folder(tmp_path, "startup", "tt", "ramp", 1).name == "tt_ramp_1.0"
    assert run_folder(tmp_path, "startup", "tt", "ramp", 1e-4).name == "tt_ramp_0.0001"
    with pytest.raises(MeasureError):
        run_folder(tmp_path, "startup", "tt", "ramp", 0.5)
