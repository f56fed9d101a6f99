# ----------------------------------------------------------------------
# test_convert.py  Conversion figures from a raw file
# ----------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from lumen.measure import MeasureError
from lumen.raw import read_traces

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("conversion")
    deck = (CASES / "conversion.sp").read_text().replace("$rawfile", "convert.raw")
    (folder / "conversion.sp").write_text(deck)
    assert shutil.which("ngspice"), "ngspice is needed"
    subprocess.run(["ngspice", "-b", "conversion.sp"], cwd=folder, check=True,
                   capture_output=True)
    return folder / "convert.raw"


def run_post(folder, iph, log="Doing analysis at TEMP = 27\n"):
    (folder / "run.log").write_text(log)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_IPH=str(iph),
                       SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, "-m", "lumen.convert"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(output):
    return dict((name.strip(), float(value)) for name, value in
                (line.split("=") for line in output.splitlines()))


def test_known_code_error_and_supply(raw):
    result = run_post(raw.parent, 37 * 508e-12 / 64 + 0.25 * 508e-12 / 64)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["code"] == 37
    assert found["code_error_lsb"] == pytest.approx(-0.25, abs=1e-3)
    assert found["supply_na"] == pytest.approx(50, abs=0.5)


def test_truncated_raw_fails(raw, tmp_path):
    data = raw.read_bytes()
    (tmp_path / "convert.raw").write_bytes(data[: len(data) - 4000])
    with pytest.raises(MeasureError):
        read_traces(tmp_path / "convert.raw", ["v(valid)"])
    result = run_post(tmp_path, 100e-12)
    assert result.returncode != 0
    assert "code" not in result.stdout


def test_missing_raw_fails(tmp_path):
    result = run_post(tmp_path, 100e-12)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_trace_fails(raw):
    with pytest.raises(MeasureError):
        read_traces(raw, ["v(sel0)"])


def run_changed_case(folder, old, new):
    deck = (CASES / "conversion.sp").read_text().replace("$rawfile", "convert.raw")
    assert old in deck
    (folder / "changed.sp").write_text(deck.replace(old, new))
    subprocess.run(["ngspice", "-b", "changed.sp"], cwd=folder, check=True,
                   capture_output=True)
    return run_post(folder, 100e-12)


def test_short_valid_pulse_fails(tmp_path):
    result = run_changed_case(tmp_path, "7.5m 1.8 7.501m 0", "7.25m 1.8 7.251m 0")
    assert result.returncode != 0
    assert "one clock period" in result.stderr


def test_late_valid_fails(tmp_path):
    result = run_changed_case(tmp_path, "pwl 0 0 7m 0 7.001m 1.8 7.5m 1.8 7.501m 0",
                              "pwl 0 0 7.5m 0 7.501m 1.8 7.99m 1.8")
    assert result.returncode != 0
    assert "clock edge 14" in result.stderr


def test_fallback_operating_point_fails(raw):
    log = "Warning: source stepping failed\nNote: Transient op started\n"
    result = run_post(raw.parent, 100e-12, log=log)
    assert result.returncode != 0
    assert "transient" in result.stderr
