import math

import numpy as np

from gotif.reception import settling_time
from gotif.waveform import MeasureError, average, trace


def step_error_db(transistor_v, model_v):
    """Magnitude of the model's detector step against the transistors', in dB of voltage."""
    values = (transistor_v, model_v)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0.0 for value in values):
        raise MeasureError(f"steps of {transistor_v!r} and {model_v!r} V cannot be compared, both must be positive")
    return abs(20.0 * math.log10(model_v / transistor_v))


def staircase(t, det, ref, idle_end, ends, span, tolerance, share, floor):
    """Threshold, steps and settling times of a staircase of tones, each read over its last four SPANs.

    The first tone starts at IDLE_END and each one ends where the next starts, the last at
    ENDS[-1]. The threshold is ref - det over the last four spans of the idle, settled within
    TOLERANCE from the start. A tone's step counts from the idle level, and its settling time
    runs from its own start until det - ref stays within SHARE of its rise from the level
    before it, or within FLOOR where that is larger.
    """
    time, (detector, replica) = trace(t, det, ref)
    difference = detector - replica
    starts = [idle_end, *ends[:-1]]
    if any(stop <= start for start, stop in zip(starts, ends)):
        raise MeasureError(f"tones from {idle_end:g} s must end in order, got {ends}")

    idle_window = (idle_end - 4 * span, idle_end)
    idle_settled = settling_time(time, difference, 0.0, idle_window, tolerance, span)
    idle_level = average(time, difference, *idle_window)

    steps, settled = [], []
    before = idle_level
    for start, stop in zip(starts, ends):
        window = (stop - 4 * span, stop)
        level = average(time, difference, *window)
        bound = max(share * abs(level - before), floor)
        settled.append(settling_time(time, difference, start, window, bound, span) - start)
        steps.append(level - idle_level)
        before = level
    return -idle_level, idle_settled, np.array(steps), np.array(settled)
