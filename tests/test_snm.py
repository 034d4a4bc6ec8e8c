import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import run_post_script

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "measure"))

import snm  # noqa: E402


# ideal step inverters on a 1 V rail, the first tripping at a, the second at b
@pytest.mark.parametrize(
    "case, q_low, q_high",
    [
        ("snm_steps_a300_b500", 0.300, 0.500),
        ("snm_steps_a700_b500", 0.500, 0.300),
    ],
)
def test_step_lobes(case, q_low, q_high):
    lobes = snm.lobe_margins(*snm.load_butterfly(CASES / f"{case}.txt"))
    assert lobes == pytest.approx((q_low, q_high), abs=0.004)


@pytest.mark.parametrize("case", ["snm_steps_a300_b500", "snm_steps_a700_b500"])
def test_smaller_lobe_wins(case):
    assert snm.butterfly_snm(*snm.load_butterfly(CASES / f"{case}.txt")) == pytest.approx(0.300, abs=0.004)


def test_symmetric_steps_give_half_rail():
    sweep = np.linspace(0, 1.2, 1201)
    curve = np.where(sweep < 0.6, 1.2, 0.0)
    assert snm.butterfly_snm(sweep, curve, curve) == pytest.approx(0.600, abs=0.002)


def test_monostable_cell_has_no_margin():
    sweep = np.linspace(0, 1.0, 501)
    weak = 0.75 - 0.5 * sweep
    assert snm.lobe_margins(sweep, weak, weak) == (0.0, 0.0)


def test_truncated_file_raises():
    with pytest.raises(ValueError):
        snm.load_butterfly(CASES / "snm_truncated.txt")


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        snm.load_butterfly(tmp_path / "butterfly.txt")


def test_uneven_curves_raise():
    sweep = np.linspace(0, 1.0, 101)
    with pytest.raises(ValueError):
        snm.butterfly_snm(sweep, 1.0 - sweep, (1.0 - sweep)[:-1])


def run_script(folder):
    return run_post_script("snm.py", folder)


def test_script_prints_millivolts(tmp_path):
    (tmp_path / "butterfly.txt").write_text((CASES / "snm_steps_a700_b500.txt").read_text())
    result = run_script(tmp_path)
    assert result.returncode == 0
    name, value = result.stdout.split("=")
    assert name.strip() == "snm_mv"
    assert float(value) == pytest.approx(300.0, abs=4.0)


@pytest.mark.parametrize("case", [None, "snm_truncated"])
def test_script_fails_without_a_figure(tmp_path, case):
    if case:
        (tmp_path / "butterfly.txt").write_text((CASES / f"{case}.txt").read_text())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_triple_crossing_at_the_metastable_point():
    # Both curves share a slope -1 stretch through the middle, and a small
    # ripple on the second makes them cross several times there.
    sweep = np.linspace(0, 1.0, 1001)
    first = np.where(sweep < 0.45, 1.0, np.where(sweep <= 0.55, 1.0 - sweep, 0.0))
    ripple = 0.002 * np.sin(2 * np.pi * (sweep - 0.45) / 0.05)
    second = np.where(sweep < 0.45, 1.0, np.where(sweep <= 0.55, 1.0 - sweep + ripple, 0.0))
    assert snm.lobe_margins(sweep, first, second) == pytest.approx((0.45, 0.45), abs=0.004)
