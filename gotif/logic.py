import math
from collections.abc import Sequence

CLOCK_HZ = 16e6
WINDOW_CYCLES = 20
PRESCALE = 8
THRESHOLD = 58
RF_HZ = 408e6

WORDS = 16
BITS = 4
COUNT_MAX = 127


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

