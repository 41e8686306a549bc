import numpy as np
import pytest

from gotif import tuning
from gotif.oscillation import MeasureError
from gotif.tuning import tuning_figures


def code_at(time):
    """Word that the stepped run's bit lines carry at TIME, read at mid-ramp."""
    word = 0
    for bit in range(tuning.BITS):
        times, levels = zip(*tuning.bit_steps(bit))
        word |= int(np.interp(time, times, levels) > 0.5) << bit
    return word


def stepped_sine(frequencies, step=20e-12):
    """A sine whose frequency jumps at every word start of the schedule, phase continuous."""
    t = np.arange(0.0, tuning.stop_time() + step, step)
    starts = np.array([tuning.word_start(code) for code in range(tuning.WORDS)])
    f = np.asarray(frequencies)[np.searchsorted(starts, t, side="right") - 1]
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f[:-1] * np.diff(t))))
    return t, np.sin(phase)


def test_word_zero_is_held_for_its_power_up():
    start, stop = tuning.window(0)
    assert stop <= tuning.HOLD == tuning.word_start(1)
    assert tuning.HOLD >= 300e-9
    assert stop - start >= 90e-9


def test_windows_carry_their_own_word():
    for code in range(tuning.WORDS):
        start, stop = tuning.window(code)
        assert start < stop
        assert code_at(start) == code_at(stop) == code
        if code:
            assert start - tuning.word_start(code) == pytest.approx(tuning.SETTLE)
            assert stop < tuning.word_start(code) + tuning.DWELL
    assert tuning.window(tuning.WORDS - 1)[1] <= tuning.stop_time()


def test_window_outside_the_bank_fails():
    with pytest.raises(MeasureError):
        tuning.window(tuning.WORDS)


def test_word_frequencies_of_a_stepped_sine():
    bank = [480e6 - 12e6 * code for code in range(tuning.WORDS)]
    t, lo = stepped_sine(bank)
    measured = tuning.word_frequencies(t, lo)
    assert measured == pytest.approx(bank, rel=2e-4)


def test_word_frequencies_fail_on_a_word_that_settles_slowly():
    bank = [480e6 - 12e6 * code for code in range(tuning.WORDS)]
    t, lo = stepped_sine(bank)
    # word 5 keeps drifting through its window
    start = tuning.word_start(5)
    inside = (t >= start) & (t < start + tuning.DWELL)
    t_word = t[inside] - start
    phase0 = np.arcsin(np.clip(lo[inside][0], -1, 1))
    lo[inside] = np.sin(phase0 + 2 * np.pi * bank[5] * (t_word + 0.02 * t_word**2 / tuning.DWELL))
    with pytest.raises(MeasureError):
        tuning.word_frequencies(t, lo)


def test_word_frequencies_of_a_truncated_run():
    bank = [480e6 - 12e6 * code for code in range(tuning.WORDS)]
    t, lo = stepped_sine(bank)
    keep = t < tuning.word_start(tuning.WORDS - 1) + 0.5 * tuning.DWELL
    with pytest.raises(MeasureError):
        tuning.word_frequencies(t[keep], lo[keep])


def test_tuning_figures_falling_curve():
    monotonic, step = tuning_figures([480e6, 460e6, 430e6, 425e6])
    assert monotonic == 1
    assert step == pytest.approx(30e6)


@pytest.mark.parametrize("curve", [[480e6, 450e6, 455e6, 420e6], [480e6, 485e6, 455e6, 420e6]])
def test_tuning_figures_rising_step_anywhere(curve):
    assert tuning_figures(curve)[0] == 0


@pytest.mark.parametrize("curve, largest", [([500e6, 470e6, 460e6], 30e6), ([500e6, 490e6, 460e6], 30e6),
                                            ([500e6, 460e6, 470e6], 40e6), ([500e6, 510e6, 470e6], 40e6)])
def test_tuning_figures_largest_step_in_either_place_and_sign(curve, largest):
    assert tuning_figures(curve)[1] == pytest.approx(largest)


@pytest.mark.parametrize("curve", [[], [400e6], [400e6, float("nan")], [400e6, -1.0]])
def test_tuning_figures_bad_curve(curve):
    with pytest.raises(MeasureError):
        tuning_figures(curve)


def test_tuning_figures_largest_step_is_a_rise():
    # a rise of 30 MHz beside falls of 10 MHz: the largest step is the rise's size
    assert tuning_figures([500e6, 490e6, 520e6, 510e6]) == (0, pytest.approx(30e6))
