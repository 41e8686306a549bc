import numpy as np

from gotif.oscillation import MeasureError, steady_frequency

WORDS = 16
BITS = 4

# word 0 is held from power-up until the ring and its bias lines have settled
HOLD = 300e-9
WORD0_WINDOW = 100e-9
SETTLE = 30e-9
EDGE = 100e-12
MIN_CYCLES = 4

# the dwell holds MIN_CYCLES whole periods of the slowest ring expected (word 15 at ss_cold)
SLOWEST_HZ = 180e6
DWELL = SETTLE + (MIN_CYCLES + 1) / SLOWEST_HZ


def word_start(code):
    return HOLD + (code - 1) * DWELL if code else 0.0


def stop_time():
    return word_start(WORDS - 1) + DWELL


def window(code):
    """Measurement window of a word in the stepped run, clear of its settling and of the next edge."""
    if not 0 <= code < WORDS:
        raise MeasureError(f"no word {code}")
    if code == 0:
        return HOLD - WORD0_WINDOW, HOLD - EDGE
    start = word_start(code)
    return start + SETTLE, start + DWELL - EDGE


def bit_steps(bit):
    """Times and levels (0 or 1) of one word bit in the stepped run, each change ramped over EDGE."""
    points = [(0.0, 0)]
    for code in range(1, WORDS):
        level = code >> bit & 1
        if level != points[-1][1]:
            start = word_start(code)
            points += [(start, points[-1][1]), (start + EDGE, level)]
    return points


def word_frequencies(t, lo, level=0.0):
    """Frequency at every word of a stepped run, each from a window whose halves agree."""
    return [steady_frequency(t, lo, *window(code), level, min_cycles=MIN_CYCLES) for code in range(WORDS)]


def tuning_figures(frequencies):
    """Monotonic flag and largest step of a bank whose frequency must fall with every code."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or not np.all(np.isfinite(frequencies)):
        raise MeasureError(f"a tuning curve needs two or more finite frequencies, got {frequencies}")
    if np.any(frequencies <= 0):
        raise MeasureError("a tuning curve holds a frequency that is not positive")
    steps = -np.diff(frequencies)
    return int(np.all(steps > 0)), float(np.max(np.abs(steps)))
