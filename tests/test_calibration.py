import numpy as np
import pytest

from gotif.calibration import held_word, settling
from gotif.waveform import MeasureError

VDD = 1.2
STOP = 9e-6
TAIL = 1e-6
TIME = np.linspace(0.0, STOP, 90001)


def step(at, time=TIME, low=0.0, high=VDD):
    return np.where(time >= at, high, low)


def test_known_settling_time():
    release, done = settling(TIME, step(0.5e-6), step(7.9e-6), VDD / 2, STOP, TAIL)
    assert done - release == pytest.approx(7.4e-6, abs=1e-9)


def test_settling_reads_the_rise_after_reset():
    # done high from power-up, low under reset, high again at 7.9 us
    done = np.where((TIME < 0.2e-6) | (TIME >= 7.9e-6), VDD, 0.0)
    release, rise = settling(TIME, step(0.5e-6), done, VDD / 2, STOP, TAIL)
    assert (release, rise) == (pytest.approx(0.5e-6, abs=1e-9), pytest.approx(7.9e-6, abs=1e-9))


def test_done_falling_again_fails():
    done = np.where((TIME >= 7.9e-6) & (TIME < 8.3e-6), VDD, 0.0)
    with pytest.raises(MeasureError, match="falls again"):
        settling(TIME, step(0.5e-6), done, VDD / 2, STOP, TAIL)


def test_done_that_never_rises_fails():
    with pytest.raises(MeasureError, match="never rises"):
        settling(TIME, step(0.5e-6), np.zeros_like(TIME), VDD / 2, STOP, TAIL)


def test_done_inside_the_last_microsecond_fails():
    with pytest.raises(MeasureError):
        settling(TIME, step(0.5e-6), step(8.5e-6), VDD / 2, STOP, TAIL)


def test_second_reset_fails():
    reset = np.where((TIME >= 0.5e-6) & (TIME < 1e-6) | (TIME >= 2e-6), VDD, 0.0)
    with pytest.raises(MeasureError, match="rises 2 times"):
        settling(TIME, reset, step(7.9e-6), VDD / 2, STOP, TAIL)


def test_truncated_run_fails():
    keep = TIME < 8.8e-6
    with pytest.raises(MeasureError):
        settling(TIME[keep], step(0.5e-6)[keep], step(7.9e-6)[keep], VDD / 2, STOP, TAIL)


@pytest.mark.parametrize("word", [0, 6, 9, 15])
def test_known_word(word):
    bits = [np.full_like(TIME, VDD * (word >> bit & 1)) for bit in range(4)]
    assert held_word(TIME, bits, VDD, STOP - TAIL, STOP) == word


def test_word_that_moves_in_the_window_fails():
    bits = [np.zeros_like(TIME) for _ in range(4)]
    bits[2] = step(8.5e-6)
    with pytest.raises(MeasureError, match="bit 2"):
        held_word(TIME, bits, VDD, STOP - TAIL, STOP)


def test_word_between_the_rails_fails():
    bits = [np.zeros_like(TIME) for _ in range(4)]
    bits[1] = np.full_like(TIME, 0.7)
    with pytest.raises(MeasureError, match="bit 1"):
        held_word(TIME, bits, VDD, STOP - TAIL, STOP)
