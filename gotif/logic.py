import math
from collections.abc import Sequence

import numpy as np

CLOCK_HZ = 16e6
WINDOW_CYCLES = 20
PRESCALE = 8
THRESHOLD = 58
RF_HZ = 408e6

WORDS = 16
BITS = 4
COUNT_MAX = 127
DIVISION_TOLERANCE = 0.25


def _frequency(value: float) -> float:
    frequency = float(value)
    if not math.isfinite(frequency) or frequency <= 0.0:
        raise ValueError(f"frequency must be positive and finite, got {value!r}")
    return frequency


def _phase(value: float) -> float:
    phase = float(value)
    if not 0.0 <= phase < 1.0:
        raise ValueError(f"phase must lie in [0, 1), got {value!r}")
    return phase


def _bank(frequencies_hz: Sequence[float]) -> list[float]:
    if isinstance(frequencies_hz, (str, bytes)) or len(frequencies_hz) != WORDS:
        raise ValueError(f"expected {WORDS} per-word frequencies")
    return [_frequency(value) for value in frequencies_hz]


def count(f_lo_hz: float, phase: float = 0.0) -> int:
    """LO/8 rising edges in the window, with the first edge phase * period before it opens."""
    frequency = _frequency(f_lo_hz)
    cycles = frequency * WINDOW_CYCLES / (PRESCALE * CLOCK_HZ)
    return min(math.floor(cycles + _phase(phase)), COUNT_MAX)


def steps(frequencies_hz: Sequence[float], phase: float = 0.0) -> list[tuple[int, int]]:
    """Trial word and count of each search step, MSB first."""
    bank = _bank(frequencies_hz)
    phase = _phase(phase)
    word = 0
    trace = []
    for bit in reversed(range(BITS)):
        trial = word | (1 << bit)
        counted = count(bank[trial], phase)
        trace.append((trial, counted))
        if counted >= THRESHOLD:
            word = trial
    return trace


def search(frequencies_hz: Sequence[float], phase: float = 0.0) -> int:
    word = 0
    for trial, counted in steps(frequencies_hz, phase):
        if counted >= THRESHOLD:
            word = trial
    return word


def if_hz(f_lo_hz: float) -> float:
    return abs(RF_HZ - _frequency(f_lo_hz))


def _edges(values, name: str) -> np.ndarray:
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} edges must be a 1-d array of finite times")
    if np.any(np.diff(edges) <= 0.0):
        raise ValueError(f"{name} edges are not strictly increasing")
    return edges


def division_ratios(lo_edges, divided_edges) -> tuple[np.ndarray, np.ndarray]:
    """LO/8 edges that lie within the LO's edges, and the LO cycles in each period between them.

    The LO's edge index is interpolated at each LO/8 edge, so a ratio stays exact when the
    LO frequency moves, apart from the change of the divider's delay in LO cycles.
    """
    lo = _edges(lo_edges, "LO")
    divided = _edges(divided_edges, "LO/8")
    if lo.size < 2:
        raise ValueError(f"{lo.size} LO edges, at least 2 needed")
    inside = divided[(divided >= lo[0]) & (divided <= lo[-1])]
    if inside.size < 2:
        raise ValueError(f"{inside.size} LO/8 edges among the LO edges, at least 2 needed")
    cycles = np.interp(inside, lo, np.arange(lo.size, dtype=float))
    return inside, np.diff(cycles)


def highest_division_hz(lo_edges, divided_edges, tolerance: float = DIVISION_TOLERANCE, min_periods: int = 8) -> float:
    """Highest LO frequency divided by exactly PRESCALE, over the LO/8 periods before the first wrong one."""
    edges, ratios = division_ratios(lo_edges, divided_edges)
    wrong = np.flatnonzero(np.abs(ratios - PRESCALE) > tolerance)
    good = wrong[0] if wrong.size else ratios.size
    if good < min_periods:
        raise ValueError(f"{good} LO/8 periods divide by {PRESCALE} before the first wrong one, at least {min_periods} needed")
    return float(np.max(ratios[:good] / np.diff(edges)[:good]))
