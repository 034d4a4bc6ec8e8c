import numpy as np
import pytest

from measure.waveforms import MeasureError, crossings, energy, first_crossing, last_crossing, peak, plateau, value_at


def ramp(t_cross, slope=1e9, level=0.9):
    time = np.linspace(0, 10e-9, 1001)
    return time, np.clip(level + slope * (time - t_cross), 0, 1.8)


def test_rising_crossing_is_interpolated():
    time, values = ramp(3.3e-9)
    assert first_crossing(time, values, 0.9, "rise") == pytest.approx(3.3e-9, abs=1e-13)


def test_falling_ramp_has_no_rising_crossing():
    time, values = ramp(3.3e-9)
    with pytest.raises(MeasureError):
        first_crossing(time, values[::-1], 0.9, "rise")
    assert first_crossing(time, values[::-1], 0.9, "fall") == pytest.approx(10e-9 - 3.3e-9, abs=1e-13)


def test_window_excludes_earlier_edges():
    time = np.linspace(0, 10e-9, 1001)
    values = np.where((time > 2e-9) & (time < 4e-9), 1.8, 0.0)
    assert crossings(time, values, 0.9, "rise").size == 1
    assert crossings(time, values, 0.9, "rise", start=3e-9).size == 0
    assert last_crossing(time, values, 0.9) == pytest.approx(4e-9, abs=2e-11)
    assert last_crossing(time, np.zeros_like(time), 0.9) is None


def test_energy_sign_and_scale():
    time = np.linspace(0, 10e-9, 11)
    delivered = np.full_like(time, -2e-3)
    assert energy(time, delivered, 1.5, 2e-9, 6e-9) == pytest.approx(1.5 * 2e-3 * 4e-9)
    assert energy(time, -delivered, 1.5, 2e-9, 6e-9) == pytest.approx(-1.5 * 2e-3 * 4e-9)


def test_peak_and_value():
    time = np.linspace(0, 1, 11)
    values = time * 2
    assert peak(time, values, 0.2, 0.5) == pytest.approx(1.0)
    assert value_at(time, values, 0.25) == pytest.approx(0.5)


@pytest.mark.parametrize("bad", [np.array([0.0]), np.array([0.0, np.nan])])
def test_garbled_input_fails(bad):
    with pytest.raises(MeasureError):
        crossings(np.arange(bad.size, dtype=float), bad, 0.5, "rise")


def test_outside_window_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        energy(time, time, 1.0, 0.5, 2.0)
    with pytest.raises(MeasureError):
        value_at(time, time, 1.5)
    with pytest.raises(MeasureError):
        crossings(time, time, 0.5, "up")


def test_plateau_ignores_the_turn_off_kick():
    time = np.linspace(0, 10e-9, 2001)
    values = np.where((time > 2e-9) & (time < 6e-9), 1.4, 0.0)
    values[(time > 5.9e-9) & (time < 6e-9)] = 1.5
    assert plateau(time, values, 0, 10e-9) == pytest.approx(1.4)
    assert plateau(time, values * 0.5, 0, 10e-9) == pytest.approx(0.7)
    with pytest.raises(MeasureError):
        plateau(time, np.zeros_like(time), 0, 10e-9)
