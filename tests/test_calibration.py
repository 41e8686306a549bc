import numpy as np
import pytest

from gotif.calibration import (DIVISION_TOLERANCE, division_ratios, enable_window, end_stop, held_word,
                               highest_division_hz, pin_words, search_division, search_trials, settling)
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


def chirp_edges(start_hz, rate_hz_per_s, count):
    """Rising edges of an LO whose frequency rises linearly with time."""
    cycles = np.arange(count, dtype=float)
    return (-start_hz + np.sqrt(start_hz**2 + 2 * rate_hz_per_s * cycles)) / rate_hz_per_s


def test_division_at_a_fixed_frequency():
    lo = np.arange(400) / 500e6
    divided = lo[3::8] + 0.3e-9
    edges, ratios = division_ratios(lo, divided)
    assert np.allclose(ratios, 8.0)
    assert highest_division_hz(lo, divided) == pytest.approx(500e6, rel=1e-9)


def test_division_across_a_frequency_step():
    # 370 MHz, then 400 MHz from edge 200, as at a word change
    lo = np.concatenate((np.arange(200) / 370e6, 199 / 370e6 + np.arange(1, 200) / 400e6))
    _, ratios = division_ratios(lo, lo[5::8] + 0.5e-9)
    assert np.allclose(ratios, 8.0, atol=0.05)
    assert np.all(np.abs(ratios - 8.0) < DIVISION_TOLERANCE)


def test_highest_division_stops_at_first_miss():
    lo = chirp_edges(300e6, 1e16, 4000)
    good = lo[:2000:8]
    # past edge 2000 the divider swallows one edge in each period, a ratio of 9
    late = lo[2009::9]
    highest = highest_division_hz(lo, np.concatenate((good, late)) + 0.1e-9)
    frequency_at_2000 = np.sqrt(300e6**2 + 2 * 1e16 * 2000)
    assert highest == pytest.approx(frequency_at_2000, rel=0.01)
    assert highest < highest_division_hz(lo, lo[::8] + 0.1e-9)


@pytest.mark.parametrize("step", [4, 7, 9, 16])
def test_highest_division_rejects_wrong_ratio(step):
    lo = np.arange(400) / 500e6
    with pytest.raises(ValueError):
        highest_division_hz(lo, lo[::step] + 0.1e-9)


def test_highest_division_rejects_swapped_edges():
    lo = np.arange(400) / 500e6
    with pytest.raises(ValueError):
        highest_division_hz(lo[::8], lo)


@pytest.mark.parametrize("divided", [
    np.array([]),
    np.array([1e-9]),
    np.array([2e-9, 1e-9, 3e-9]),
    np.array([1e-9, np.nan, 3e-9]),
    np.arange(40) / 500e6 + 1e-6,
])
def test_division_rejects_missing_or_garbled_edges(divided):
    lo = np.arange(400) / 500e6
    with pytest.raises(ValueError):
        division_ratios(lo, divided)


def search_trace(stop_after=None, ratio=8):
    """An LO at 370 MHz from 0 to 3 us, divided by RATIO while enable is high from 0.5 to 2.5 us."""
    time = np.linspace(0.0, 3e-6, 600001)
    lo = VDD * (np.sin(2 * np.pi * 370e6 * time) > 0)
    enable = VDD * ((time >= 0.5e-6) & (time < 2.5e-6))
    start = np.ceil(0.52e-6 * 370e6) / 370e6
    phase = np.floor(370e6 * (time - start) / ratio * 2) % 2
    divided = np.where((time >= start) & (time < (stop_after or 2.5e-6)), VDD * (1 - phase), 0.0)
    return time, lo, enable, divided


def test_enable_window_known_answer():
    time, _, enable, _ = search_trace()
    assert enable_window(time, enable, VDD / 2, 0.1e-6, 2.5e-6, 5e-9) == (pytest.approx(0.5e-6, abs=1e-11),
                                                                        pytest.approx(2.5e-6, abs=1e-11))


def test_enable_that_outlives_done_fails():
    time, _, enable, _ = search_trace()
    with pytest.raises(MeasureError):
        enable_window(time, enable, VDD / 2, 0.1e-6, 2.2e-6, 5e-9)


def test_search_division_by_eight():
    time, lo, _, divided = search_trace()
    ratios = search_division(time, lo, divided, VDD / 2, 0.5e-6, 2.5e-6, 100e-9, 5e-9, 200e-9)
    assert ratios.size > 80
    assert np.allclose(ratios, 8.0, atol=0.01)


@pytest.mark.parametrize("ratio", [4, 16])
def test_search_division_by_another_ratio_fails(ratio):
    time, lo, _, divided = search_trace(ratio=ratio)
    with pytest.raises(MeasureError):
        search_division(time, lo, divided, VDD / 2, 0.5e-6, 2.5e-6, 100e-9, 5e-9, 200e-9)


def test_divider_that_stops_early_fails():
    time, lo, _, divided = search_trace(stop_after=1.5e-6)
    with pytest.raises(MeasureError):
        search_division(time, lo, divided, VDD / 2, 0.5e-6, 2.5e-6, 100e-9, 5e-9, 200e-9)


def word_lines(changes, time=TIME, glitch=None):
    """Bit lines (LSB first) holding each word of CHANGES, a list of (time, word), from its time on."""
    codes = np.zeros(time.size, dtype=int)
    for at, word in changes:
        codes[time >= at] = word
    if glitch is not None:
        at, word = glitch
        codes[(time >= at) & (time < at + 0.5e-9)] = word
    return [np.where(codes >> bit & 1, VDD, 0.0) for bit in range(4)]


SEARCH = [(0.0, 0), (1.2e-6, 8), (2.9e-6, 4), (4.6e-6, 6), (6.3e-6, 7), (7.9e-6, 6)]


def test_pin_words_in_order():
    time = np.linspace(0.0, STOP, 9000001)
    lines = word_lines(SEARCH, time, glitch=(2.9e-6 - 0.5e-9, 12))
    assert pin_words(time, lines, VDD, 0.5e-6, STOP, 20e-9) == [0, 8, 4, 6, 7, 6]


def test_pin_words_of_a_truncated_line_fail():
    lines = word_lines(SEARCH)
    lines[2] = lines[2][:-10]
    with pytest.raises(MeasureError):
        pin_words(TIME, lines, VDD, 0.5e-6, STOP, 20e-9)


@pytest.mark.parametrize("words, final, passes, stop", [
    ([0, 8, 4, 6, 7, 6], 6, [False, True, True, False], 0),
    ([0, 8, 4, 2, 1, 0], 0, [False, False, False, False], 1),
    ([0, 8, 12, 14, 15], 15, [True, True, True, True], 1),
    ([0, 8, 12, 10, 11], 11, [True, False, True, True], 0),
])
def test_search_trials_known_answer(words, final, passes, stop):
    trials = search_trials(words, final)
    assert [passed for _, passed in trials] == passes
    assert [word for word, _ in trials] == words[1:5]
    assert end_stop(trials) == stop


@pytest.mark.parametrize("words, final", [
    ([0, 8, 4, 2, 1], 0),
    ([0, 8, 4, 2, 1, 0], 1),
    ([0, 4, 2, 1, 0], 0),
    ([8, 4, 2, 1, 0], 0),
    ([0, 8, 12, 6, 7], 7),
    ([0, 1, 2, 4, 8], 8),
    ([0, 8, 12, 14], 14),
    ([], 0),
])
def test_search_trials_of_a_garbled_search_fail(words, final):
    with pytest.raises(MeasureError):
        search_trials(words, final)
