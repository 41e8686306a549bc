import numpy as np

from gotif.logic import PRESCALE
from gotif.waveform import MeasureError, covers, rising_crossings, trace

DIVISION_TOLERANCE = 0.25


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


def _edges(values, name: str) -> np.ndarray:
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} edges must be a 1-d array of finite times")
    if np.any(np.diff(edges) <= 0.0):
        raise MeasureError(f"{name} edges are not strictly increasing")
    return edges


def division_ratios(lo_edges, divided_edges) -> tuple[np.ndarray, np.ndarray]:
    """LO/8 edges that lie within the LO's edges, and the LO cycles in each period between them.

    The LO's edge index is interpolated at each LO/8 edge, so a ratio stays exact when the
    LO frequency moves, apart from the change of the divider's delay in LO cycles.
    """
    lo = _edges(lo_edges, "LO")
    divided = _edges(divided_edges, "LO/8")
    if lo.size < 2:
        raise MeasureError(f"{lo.size} LO edges, at least 2 needed")
    inside = divided[(divided >= lo[0]) & (divided <= lo[-1])]
    if inside.size < 2:
        raise MeasureError(f"{inside.size} LO/8 edges among the LO edges, at least 2 needed")
    cycles = np.interp(inside, lo, np.arange(lo.size, dtype=float))
    return inside, np.diff(cycles)


def highest_division_hz(lo_edges, divided_edges, tolerance: float = DIVISION_TOLERANCE, min_periods: int = 8) -> float:
    """Highest LO frequency divided by exactly PRESCALE, over the LO/8 periods before the first wrong one."""
    edges, ratios = division_ratios(lo_edges, divided_edges)
    wrong = np.flatnonzero(np.abs(ratios - PRESCALE) > tolerance)
    good = wrong[0] if wrong.size else ratios.size
    if good < min_periods:
        raise MeasureError(f"{good} LO/8 periods divide by {PRESCALE} before the first wrong one, at least {min_periods} needed")
    return float(np.max(ratios[:good] / np.diff(edges)[:good]))


def enable_window(t, enable, level, release, done, skew):
    """Rise and fall of the prescaler's enable, once each, between reset release and done."""
    time, (values,) = trace(t, enable)
    rises = rising_crossings(time, values, level)
    falls = rising_crossings(time, -values, -level)
    if rises.size != 1 or falls.size != 1:
        raise MeasureError(f"enable rises {rises.size} and falls {falls.size} times, once each expected")
    enabled, disabled = float(rises[0]), float(falls[0])
    if not release < enabled < disabled or abs(disabled - done) > skew:
        raise MeasureError(f"enable high from {enabled * 1e6:.3f} to {disabled * 1e6:.3f} us, done at {done * 1e6:.3f} us")
    return enabled, disabled


def search_division(t, lo_ck, lo_div, level, enabled, disabled, start_delay, skew, idle_settle):
    """LO cycles in each LO/8 period of the search, after checking that lo_div runs only while enabled."""
    time, (lo, divided) = trace(t, lo_ck, lo_div)
    lo_edges = rising_crossings(time, lo, level)
    divided_edges = rising_crossings(time, divided, level)
    searched = divided_edges[(divided_edges > enabled) & (divided_edges < disabled + skew)]
    if searched.size == 0 or searched[0] > enabled + start_delay:
        raise MeasureError(f"lo_div does not start within {start_delay * 1e9:g} ns of enable")
    if np.any(divided_edges > disabled + skew) or np.any(divided[time > disabled + idle_settle] > level):
        raise MeasureError("lo_div moves after the prescaler is disabled")
    if np.any(divided_edges < enabled):
        raise MeasureError("lo_div rises before the prescaler is enabled")
    expected = np.count_nonzero((lo_edges > enabled) & (lo_edges < disabled)) / PRESCALE
    if searched.size < expected - 2:
        raise MeasureError(f"{searched.size} lo_div edges in the search, about {expected:.0f} expected")
    _, ratios = division_ratios(lo_edges, searched)
    if np.any(np.abs(ratios - PRESCALE) > DIVISION_TOLERANCE):
        raise MeasureError(f"lo_div spans {ratios.min():.3f} to {ratios.max():.3f} LO cycles, {PRESCALE} expected")
    return ratios


def pin_words(t, bits, vdd, start, stop, hold):
    """Words on the bit lines (LSB first) from START to STOP, each held at least HOLD seconds, in order."""
    time, lines = trace(t, *bits)
    covers(time, start, stop)
    inside = (time >= start) & (time <= stop)
    time = time[inside]
    codes = np.zeros(time.size, dtype=int)
    for bit, values in enumerate(lines):
        codes |= (values[inside] > vdd / 2).astype(int) << bit
    changes = np.flatnonzero(np.diff(codes)) + 1
    starts = np.concatenate(([0], changes))
    ends = np.concatenate((changes, [time.size - 1]))
    words = []
    for first, last in zip(starts, ends):
        if time[last] - time[first] >= hold and (not words or words[-1] != codes[first]):
            words.append(int(codes[first]))
    return words


def search_trials(words, final, bits=4):
    """Trial words of the search and whether each passed, from the words seen on the pins after reset.

    The pins show 0 in reset, then each trial word in turn, then FINAL, the word held after done,
    which equals the last trial word when that trial passed. A trial passed when its bit is still
    set in the word that follows it.
    """
    words = list(words)
    if len(words) < bits + 1 or words[0] != 0:
        raise MeasureError(f"words {words} do not start with 0 and hold {bits} trials")
    if words[-1] != final:
        raise MeasureError(f"words {words} do not end on the final word {final}")
    trials = []
    word = 0
    for position, bit in enumerate(reversed(range(bits))):
        trial = word | 1 << bit
        if words[position + 1] != trial:
            raise MeasureError(f"trial {position + 1} shows word {words[position + 1]}, {trial} expected from {words}")
        following = words[position + 2] if position + 2 < len(words) else final
        passed = bool(following >> bit & 1)
        word = trial if passed else word
        trials.append((trial, passed))
    expected = [0] + [trial for trial, _ in trials] + ([] if trials[-1][1] else [word])
    if words != expected or word != final:
        raise MeasureError(f"words {words} are not a search ending on {final}, {expected} expected")
    return trials


def end_stop(trials):
    """1 when every trial failed (word 0) or every trial passed (word 15)."""
    passes = [passed for _, passed in trials]
    if not passes:
        raise MeasureError("no trials")
    return int(all(passes) or not any(passes))
