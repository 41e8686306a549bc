import math

import numpy as np
import pytest

from gotif.decode import decoded
from gotif.waveform import MeasureError, average, rising_crossings

VDD = 1.2
CLOCK_PERIOD = 62.5e-9
PAIR_START = 10e-6
BIT = 5e-6


def grid(stop=22e-6):
    # uneven steps, as a transient writes them
    steps = np.where(np.arange(40000) % 3 == 0, 0.4e-9, 1.1e-9)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def clock(time):
    # 1 ns edges, rising at the start of each period
    phase = (time / CLOCK_PERIOD) % 1.0
    ramp = 1e-9 / CLOCK_PERIOD
    level = np.where(phase < 0.5, phase / ramp, 1.0 - (phase - 0.5) / ramp)
    return VDD * np.clip(level, 0.0, 1.0)


def data(time, rise=PAIR_START + 1.5e-6, fall=PAIR_START + BIT + 1.5e-6, high=VDD):
    return np.where((time >= rise) & (time < fall), high, 0.0)


def test_clock_edges_are_found_at_mid_supply():
    time = grid(1e-6)
    edges = rising_crossings(time, clock(time), VDD / 2)
    assert np.allclose(np.diff(edges), CLOCK_PERIOD, atol=0.15e-9)
    assert edges[0] == pytest.approx(0.5e-9, abs=0.15e-9)


def test_pair_decodes():
    time = grid()
    assert decoded(time, data(time), clock(time), VDD, PAIR_START) == 1


def test_swapped_bits_fail():
    time = grid()
    swapped = VDD - data(time, rise=PAIR_START, fall=PAIR_START + 2 * BIT)
    swapped[time < PAIR_START] = 0.0
    assert decoded(time, swapped, clock(time), VDD, PAIR_START) == 0


@pytest.mark.parametrize("rise, expected", [(PAIR_START + 0.58 * BIT, 1), (PAIR_START + 0.62 * BIT, 0)])
def test_late_one_against_decision_window(rise, expected):
    time = grid()
    trace = data(time, rise=rise)
    assert decoded(time, trace, clock(time), VDD, PAIR_START) == expected


@pytest.mark.parametrize("fall, expected", [(PAIR_START + 1.58 * BIT, 1), (PAIR_START + 1.62 * BIT, 0)])
def test_slow_decay_into_zero_bit(fall, expected):
    time = grid()
    trace = data(time, fall=fall)
    assert decoded(time, trace, clock(time), VDD, PAIR_START) == expected


@pytest.mark.parametrize("glitch, expected", [(PAIR_START - 1.3e-6, 1), (PAIR_START - 0.9e-6, 0)])
def test_quiet_time_before_pair(glitch, expected):
    time = grid()
    trace = data(time)
    trace[(time >= glitch) & (time < glitch + 0.2e-6)] = VDD
    assert decoded(time, trace, clock(time), VDD, PAIR_START) == expected


def test_samples_at_rising_edges_only():
    # a pulse that covers every falling edge of the zero bit but no rising edge
    time = grid()
    trace = data(time)
    window = (time > PAIR_START + 1.6 * BIT) & (time < PAIR_START + 2 * BIT)
    phase = (time / CLOCK_PERIOD) % 1.0
    trace[window & (phase > 0.25) & (phase < 0.75)] = VDD
    assert decoded(time, trace, clock(time), VDD, PAIR_START) == 1
    inverted = trace.copy()
    inverted[window] = np.where(trace[window] > 0, 0.0, VDD)
    assert decoded(time, inverted, clock(time), VDD, PAIR_START) == 0


@pytest.mark.parametrize("supply, expected", [(1.2, 1), (1.4, 0)])
def test_threshold_is_half_supply(supply, expected):
    time = grid()
    trace = data(time, high=0.65)
    assert decoded(time, trace, clock(time) * supply / VDD, supply, PAIR_START) == expected


def test_missing_input_fails():
    time = grid()
    with pytest.raises(MeasureError):
        decoded(time, None, clock(time), VDD, PAIR_START)
    with pytest.raises(MeasureError):
        decoded(time, data(time)[:-5], clock(time), VDD, PAIR_START)


def test_truncated_run_fails():
    time = grid(19e-6)
    with pytest.raises(MeasureError):
        decoded(time, data(time), clock(time), VDD, PAIR_START)


def test_garbled_input_fails():
    time = grid()
    trace = data(time)
    trace[1000] = math.nan
    with pytest.raises(MeasureError):
        decoded(time, trace, clock(time), VDD, PAIR_START)
    stopped = clock(time)
    stopped[(time > PAIR_START + 1.7 * BIT) & (time < PAIR_START + 1.8 * BIT)] = 0.0
    with pytest.raises(MeasureError):
        decoded(time, data(time), stopped, VDD, PAIR_START)
    with pytest.raises(MeasureError):
        decoded(time[::-1], data(time), clock(time), VDD, PAIR_START)


def test_average_known_answer():
    time = grid(4e-6)
    current = np.where(time < 1e-6, 100e-6, 300e-6)
    # the uneven grid weights samples unequally, so a plain mean of samples is wrong here
    assert average(time, current, 0.5e-6, 2.5e-6) == pytest.approx(250e-6, rel=1e-3)
    assert average(time, current, 2e-6, 3e-6) == pytest.approx(300e-6, rel=1e-9)


def test_average_ramp_on_uneven_grid():
    time = np.array([0.0, 0.1e-6, 0.15e-6, 0.9e-6, 1.0e-6, 2.0e-6])
    current = time * 100.0
    assert average(time, current, 0.05e-6, 1.5e-6) == pytest.approx(77.5e-6, rel=1e-9)


def test_average_fails_on_bad_input():
    time = grid(4e-6)
    current = np.full_like(time, 100e-6)
    with pytest.raises(MeasureError):
        average(time, current, 1e-6, 5e-6)
    with pytest.raises(MeasureError):
        average(time, current, 2e-6, 1e-6)
    with pytest.raises(MeasureError):
        average(time, None, 1e-6, 2e-6)
    with pytest.raises(MeasureError):
        average(time[:-1], current, 1e-6, 2e-6)
