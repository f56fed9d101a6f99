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


def run_post(folder, iph):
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
