import numpy as np
import pytest

from gotif.waveform import MeasureError, average, covers, level_at, trace

TIME = np.linspace(1e-6, 2e-6, 1001)


def test_window_inside_the_data():
    assert covers(TIME, 1.2e-6, 1.8e-6) == 601
    assert covers(TIME, 1e-6, 2e-6) == 1001


@pytest.mark.parametrize("start, stop", [(0.9e-6, 1.5e-6), (1.5e-6, 2.1e-6), (0.5e-6, 2.5e-6)])
def test_window_past_either_end_fails(start, stop):
    with pytest.raises(MeasureError):
        covers(TIME, start, stop)


@pytest.mark.parametrize("start, stop", [(1.5e-6, 1.5e-6), (1.6e-6, 1.4e-6)])
def test_empty_window_fails(start, stop):
    with pytest.raises(MeasureError):
        covers(TIME, start, stop)


def test_repeated_time_point_fails():
    time = TIME.copy()
    time[300] = time[299]
    with pytest.raises(MeasureError):
        trace(time, np.zeros_like(time))


def test_backwards_time_fails():
    with pytest.raises(MeasureError):
        trace(TIME[::-1], np.zeros_like(TIME))


def test_level_at_known_ramp():
    assert level_at(TIME, TIME * 1e6, 1.25e-6) == pytest.approx(1.25)


@pytest.mark.parametrize("at", [0.5e-6, 2.5e-6])
def test_level_outside_the_data_fails(at):
    with pytest.raises(MeasureError):
        level_at(TIME, TIME, at)


def test_average_of_a_step():
    values = np.where(TIME < 1.5e-6, 1.0, 3.0)
    assert average(TIME, values, 1.25e-6, 1.75e-6) == pytest.approx(2.0, rel=2e-3)
