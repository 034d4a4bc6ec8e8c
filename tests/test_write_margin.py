import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import run_post_script

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "measure"))

import write_margin  # noqa: E402


# BL falls 1 mV/ns from 1.47 V and Q - QB passes zero exactly at BL = 0.35 V
def test_ramp_trip():
    trip = write_margin.write_trip(*write_margin.load_ramp(CASES / "wm_ramp_trip350.txt"))
    assert trip == pytest.approx(0.350, abs=0.001)


def test_swapped_nodes_raise():
    time, bitline, q, qb = write_margin.load_ramp(CASES / "wm_ramp_trip350.txt")
    with pytest.raises(ValueError):
        write_margin.write_trip(time, bitline, qb, q)


def test_first_flip_counts():
    time = np.arange(6.0)
    bitline = np.array([1.0, 0.9, 0.8, 0.7, 0.6, 0.5])
    q = np.array([1.0, 1.0, 0.0, 1.0, 0.0, 0.0])
    assert write_margin.write_trip(time, bitline, q, 1.0 - q) == pytest.approx(0.85)


def test_no_flip_raises():
    with pytest.raises(ValueError):
        write_margin.write_trip(*write_margin.load_ramp(CASES / "wm_ramp_no_flip.txt"))


def test_nan_file_raises():
    with pytest.raises(ValueError):
        write_margin.load_ramp(CASES / "wm_ramp_nan.txt")


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        write_margin.load_ramp(tmp_path / "write_trip.txt")


def run_script(folder):
    return run_post_script("write_margin.py", folder)


def test_script_prints_millivolts(tmp_path):
    (tmp_path / "write_trip.txt").write_text((CASES / "wm_ramp_trip350.txt").read_text())
    result = run_script(tmp_path)
    assert result.returncode == 0
    name, value = result.stdout.split("=")
    assert name.strip() == "wm_mv"
    assert float(value) == pytest.approx(350.0, abs=1.0)


@pytest.mark.parametrize("case", [None, "wm_ramp_nan", "wm_ramp_no_flip"])
def test_script_fails_without_a_figure(tmp_path, case):
    if case:
        (tmp_path / "write_trip.txt").write_text((CASES / f"{case}.txt").read_text())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
