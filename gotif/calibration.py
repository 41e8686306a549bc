import numpy as np

from gotif.waveform import MeasureError, covers, rising_crossings, trace


def settling(t, rst_n, done, level, stop, tail):
    """Reset release and the rise of done, as the pins see them.

    Reset must be released once, done must rise after it and more than TAIL before
    STOP, and done must stay high to the end of the data.
    """
    time, (reset, finished) = trace(t, rst_n, done)
    covers(time, time[0], stop)
    releases = rising_crossings(time, reset, level)
    if releases.size != 1:
        raise MeasureError(f"rst_n rises {releases.size} times, once expected")
    rises = rising_crossings(time, finished, level)
    rises = rises[rises > releases[0]]
    if rises.size == 0:
        raise MeasureError("done never rises after reset")
    if np.any(finished[time > rises[0] + 1e-9] < level):
        raise MeasureError("done falls again after it rose")
    if rises[0] > stop - tail:
        raise MeasureError(f"done rises at {rises[0] * 1e6:.3f} us, inside the last {tail * 1e6:g} us")
    return float(releases[0]), float(rises[0])


def held_word(t, bits, vdd, start, stop):
    """Word on the bit lines (LSB first), which must sit at the rails and stay still from START to STOP."""
    time, lines = trace(t, *bits)
    covers(time, start, stop)
    inside = (time >= start) & (time <= stop)
    level = vdd / 2
    word = 0
    for bit, values in enumerate(lines):
        values = values[inside]
        high = values[0] > level
        if np.any((values > level) != high) or np.any(np.abs(values - level) < 0.4 * vdd):
            raise MeasureError(f"word bit {bit} moves or sits between the rails from {start:g} to {stop:g} s")
        word |= int(high) << bit
    return word
