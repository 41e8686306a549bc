import numpy as np
import pytest

from gotif.reception import detector_levels, edge_word, emf_amplitude, settling_time, tone_amplitude
from gotif.waveform import MeasureError

F_LO = 371.3e6


def uneven(start, stop):
    # alternating 30 and 45 ps steps, as a transient writes them
    steps = np.where(np.arange(200000) % 2 == 0, 30e-12, 45e-12)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_known_amplitude_among_other_tones():
    time = uneven(0.0, 2.1e-6)
    wave = 0.6 + 8e-3 * np.sin(2 * np.pi * F_LO * time + 0.7) + 0.05 * np.sin(2 * np.pi * 30e6 * time)
    assert tone_amplitude(time, wave, F_LO, 1e-6, 2e-6) == pytest.approx(8e-3, rel=0.01)


def test_twice_the_amplitude_reads_twice():
    time = uneven(0.0, 2.1e-6)
    single = tone_amplitude(time, 4e-3 * np.cos(2 * np.pi * F_LO * time), F_LO, 1e-6, 2e-6)
    double = tone_amplitude(time, 8e-3 * np.cos(2 * np.pi * F_LO * time), F_LO, 1e-6, 2e-6)
    assert single == pytest.approx(4e-3, rel=0.01)
    assert double == pytest.approx(2 * single, rel=0.01)


def test_window_off_the_bin_grid():
    # 3.5 periods on a dc level, so only the first three may be taken
    time = uneven(0.0, 2.1e-6)
    wave = 0.6 + 5e-3 * np.sin(2 * np.pi * F_LO * time)
    assert tone_amplitude(time, wave, F_LO, 1e-6, 1e-6 + 3.5 / F_LO) == pytest.approx(5e-3, rel=0.01)


def test_tone_at_another_frequency_is_rejected():
    time = uneven(0.0, 2.1e-6)
    wave = 5e-3 * np.sin(2 * np.pi * 408e6 * time)
    assert tone_amplitude(time, wave, F_LO, 1e-6, 2e-6) < 1e-4


def test_missing_input_fails():
    time = uneven(0.0, 2.1e-6)
    with pytest.raises(ValueError):
        tone_amplitude(time, None, F_LO, 1e-6, 2e-6)
    with pytest.raises(ValueError):
        tone_amplitude(time, np.zeros(time.size - 1), F_LO, 1e-6, 2e-6)
    with pytest.raises(ValueError):
        tone_amplitude(time, np.full(time.size, np.nan), F_LO, 1e-6, 2e-6)


def test_truncated_input_fails():
    time = uneven(0.0, 1.5e-6)
    wave = 5e-3 * np.sin(2 * np.pi * F_LO * time)
    with pytest.raises(ValueError):
        tone_amplitude(time, wave, F_LO, 1e-6, 2e-6)


def test_window_shorter_than_a_period_fails():
    time = uneven(0.0, 2.1e-6)
    wave = 5e-3 * np.sin(2 * np.pi * F_LO * time)
    with pytest.raises(ValueError):
        tone_amplitude(time, wave, F_LO, 1e-6, 1e-6 + 1e-9)


def test_emf_of_minus_50_dbm():
    # 10 nW into 50 Ohm is 1 mV peak across the load, so 2 mV peak of emf
    assert emf_amplitude(-50.0) == pytest.approx(2.0e-3, rel=1e-9)


def test_emf_doubles_for_6_db():
    assert emf_amplitude(-44.0) / emf_amplitude(-50.0) == pytest.approx(10 ** (6 / 20), rel=1e-9)
    assert emf_amplitude(-55.0) < emf_amplitude(-50.0)


@pytest.mark.parametrize("dbm, ohm", [(float("nan"), 50.0), (-50.0, 0.0)])
def test_emf_of_garbled_input_fails(dbm, ohm):
    with pytest.raises(ValueError):
        emf_amplitude(dbm, ohm)


def detector_trace(threshold, step):
    time = np.linspace(0.0, 13e-6, 13001)
    det = 0.60 - threshold + np.where((time >= 3e-6) & (time < 8e-6), step * (1 - np.exp(-(time - 3e-6) / 0.5e-6)), 0.0)
    ref = np.full_like(time, 0.60)
    return time, det, ref


@pytest.mark.parametrize("threshold, step", [(0.045, 0.120), (0.050, 0.030)])
def test_detector_levels_known_answer(threshold, step):
    time, det, ref = detector_trace(threshold, step)
    measured = detector_levels(time, det, ref, (1e-6, 3e-6), (7e-6, 8e-6))
    assert measured == (pytest.approx(threshold, abs=1e-9), pytest.approx(step, rel=1e-3))


def test_detector_levels_swapped_outputs():
    time, det, ref = detector_trace(0.045, 0.120)
    threshold, step = detector_levels(time, ref, det, (1e-6, 3e-6), (7e-6, 8e-6))
    assert threshold == pytest.approx(-0.045, abs=1e-9)
    assert step < 0


def test_detector_levels_of_a_short_run():
    time, det, ref = detector_trace(0.045, 0.120)
    keep = time < 7.5e-6
    with pytest.raises(ValueError):
        detector_levels(time[keep], det[keep], ref[keep], (1e-6, 3e-6), (7e-6, 8e-6))


def test_edge_word_picks_the_highest_if_in_band():
    bank = [395e6, 380e6, 366e6, 355e6, 343e6]
    assert edge_word(bank, 408e6, 10e6, 50e6) == 2
    assert edge_word(bank[::-1], 408e6, 10e6, 50e6) == 2


def test_edge_word_with_an_lo_above_the_rf():
    assert edge_word([470e6, 452e6, 445e6], 408e6, 10e6, 50e6) == 1


def test_edge_word_out_of_band_fails():
    with pytest.raises(ValueError):
        edge_word([500e6, 470e6, 300e6], 408e6, 10e6, 50e6)


WINDOW = (4.25e-6, 4.5e-6)
CLOCK = 62.5e-9


def power_up(tau, level=-0.045, kick=0.0):
    """det - ref from power-up, settling exponentially to LEVEL, with a square kick at the clock."""
    time = uneven(0.0, 4.6e-6)
    values = level * (1 - np.exp(-time / tau)) + kick * np.sign(np.sin(2 * np.pi * time / CLOCK))
    return time, values


@pytest.mark.parametrize("tau", [0.3e-6, 0.6e-6])
def test_settling_time_known_answer(tau):
    time, values = power_up(tau)
    # within 1 mV of 45 mV after tau * ln(45)
    assert settling_time(time, values, 0.0, WINDOW, 1e-3, CLOCK) == pytest.approx(tau * np.log(45), rel=0.02)


def test_settling_time_ignores_the_clock_kick():
    time, values = power_up(0.6e-6, kick=0.004)
    assert settling_time(time, values, 0.0, WINDOW, 1e-3, CLOCK) == pytest.approx(0.6e-6 * np.log(45), rel=0.02)


def test_settling_into_the_window_fails():
    time, values = power_up(0.6e-6)
    values = values + np.where(time > 4.35e-6, 0.005, 0.0)
    with pytest.raises(MeasureError):
        settling_time(time, values, 0.0, WINDOW, 1e-3, CLOCK)


def test_settling_of_missing_or_short_input_fails():
    time, values = power_up(0.6e-6)
    with pytest.raises(MeasureError):
        settling_time(time, None, 0.0, WINDOW, 1e-3, CLOCK)
    keep = time < 4.4e-6
    with pytest.raises(MeasureError):
        settling_time(time[keep], values[keep], 0.0, WINDOW, 1e-3, CLOCK)
    with pytest.raises(MeasureError):
        settling_time(time, values[:-3], 0.0, WINDOW, 1e-3, CLOCK)
