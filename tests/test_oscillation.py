import numpy as np
import pytest

from gotif.oscillation import MeasureError, frequency, startup_time, steady_frequency
from gotif.waveform import rising_crossings

F = 370e6
PERIOD = 1 / F


def uneven_time(stop, points):
    generator = np.random.default_rng(7)
    return np.sort(np.concatenate([[0.0, stop], generator.uniform(0, stop, points)]))


def late_start(t, t_on):
    """0.6 V from a power-up edge at 5 ns, oscillating 0 to 1.2 V from T_ON."""
    v = np.where(t > 5e-9, 0.6, 0.0)
    return np.where(t > t_on, 0.6 + 0.6 * np.sin(2 * np.pi * F * (t - t_on)), v)


def test_frequency_of_known_sine():
    t = uneven_time(100e-9, 40000)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * F * t)
    assert frequency(t, v, 20e-9, 90e-9, 0.6) == pytest.approx(F, rel=1e-3)


def test_rising_edges_not_falling():
    t = np.linspace(0, 10 * PERIOD, 20001)
    v = np.sin(2 * np.pi * F * t + 0.1)
    crossings = rising_crossings(t, v, 0.0)
    assert crossings[0] == pytest.approx(PERIOD * (1 - 0.1 / (2 * np.pi)), rel=1e-4)
    assert np.diff(crossings) == pytest.approx(np.full(crossings.size - 1, PERIOD), rel=1e-4)


def test_frequency_needs_cycles():
    t = np.linspace(0, 100e-9, 10001)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * F * t)
    with pytest.raises(MeasureError):
        frequency(t, v, 20e-9, 30e-9, 0.6)


def test_frequency_of_static_signal():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        frequency(t, np.full_like(t, 1.2), 20e-9, 90e-9, 0.6)


def test_frequency_of_truncated_data():
    t = np.linspace(0, 60e-9, 6001)
    v = 0.6 + 0.5 * np.sin(2 * np.pi * F * t)
    with pytest.raises(MeasureError):
        frequency(t, v, 20e-9, 90e-9, 0.6)


def test_startup_after_power_up_edge():
    t = np.linspace(0, 300e-9, 300001)
    expected = 60e-9 + PERIOD * (0.5 + np.arcsin(0.6) / (2 * np.pi))
    assert startup_time(t, late_start(t, 60e-9), 300e-9) == pytest.approx(expected, abs=0.1e-9)


def test_startup_order_of_two_signals():
    t = np.linspace(0, 300e-9, 300001)
    early = startup_time(t, late_start(t, 30e-9), 300e-9)
    late = startup_time(t, late_start(t, 120e-9), 300e-9)
    assert late - early == pytest.approx(90e-9, abs=0.1e-9)


def test_startup_of_static_signal():
    t = np.linspace(0, 300e-9, 3001)
    v = np.clip(t / 2e-9, 0, 1) * 1.2
    with pytest.raises(MeasureError):
        startup_time(t, v, 300e-9)


def test_startup_of_tiny_ripple():
    t = np.linspace(0, 300e-9, 300001)
    v = 0.6 + 1e-3 * np.sin(2 * np.pi * F * t)
    with pytest.raises(MeasureError):
        startup_time(t, v, 300e-9)


def test_startup_of_truncated_data():
    t = np.linspace(0, 200e-9, 200001)
    with pytest.raises(MeasureError):
        startup_time(t, late_start(t, 60e-9), 300e-9)


def test_startup_counts_from_power_up_time():
    t = np.linspace(0, 300e-9, 300001)
    v = late_start(t, 90e-9)
    assert startup_time(t, v, 300e-9, t_power=40e-9) == pytest.approx(startup_time(t, v, 300e-9) - 40e-9, abs=1e-12)


def test_steady_frequency_of_known_sine():
    t = uneven_time(200e-9, 80000)
    v = 0.5 * np.sin(2 * np.pi * F * t)
    assert steady_frequency(t, v, 20e-9, 190e-9, 0.0) == pytest.approx(F, rel=2e-4)


@pytest.mark.parametrize("drift", [+3e-3, -3e-3])
def test_steady_frequency_refuses_a_drifting_sine(drift):
    # frequency ramps linearly by DRIFT over the window, as a ring whose bias still settles
    t = np.linspace(0, 200e-9, 200001)
    phase = 2 * np.pi * F * (t + drift * t**2 / (2 * 200e-9))
    v = 0.5 * np.sin(phase)
    assert frequency(t, v, 20e-9, 190e-9, 0.0) == pytest.approx(F * (1 + drift * 0.525), rel=5e-4)
    with pytest.raises(MeasureError):
        steady_frequency(t, v, 20e-9, 190e-9, 0.0)


def test_steady_frequency_passes_a_drift_under_its_tolerance():
    t = np.linspace(0, 200e-9, 200001)
    v = 0.5 * np.sin(2 * np.pi * F * (t + 4e-4 * t**2 / (2 * 200e-9)))
    assert steady_frequency(t, v, 20e-9, 190e-9, 0.0) == pytest.approx(F, rel=5e-4)


def test_steady_frequency_needs_cycles_in_each_half():
    t = np.linspace(0, 100e-9, 100001)
    v = 0.5 * np.sin(2 * np.pi * F * t)
    with pytest.raises(MeasureError):
        steady_frequency(t, v, 20e-9, 28e-9, 0.0, min_cycles=1)


def test_repeated_time_point_fails():
    t = np.linspace(0, 100e-9, 10001)
    t[500] = t[499]
    v = 0.6 + 0.5 * np.sin(2 * np.pi * F * t)
    with pytest.raises(MeasureError):
        frequency(t, v, 20e-9, 90e-9, 0.6)
