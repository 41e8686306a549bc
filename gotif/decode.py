import numpy as np

from gotif.waveform import MeasureError, covers, rising_crossings, trace

BIT_TIME = 5e-6
QUIET_TIME = 1e-6
DECISION_FRACTION = 0.4


def _check_clock(edges, start, stop):
    chosen = edges[(edges >= start) & (edges <= stop)]
    if chosen.size < 3:
        raise MeasureError(f"too few clock edges from {start} to {stop} s")
    gaps = np.diff(chosen)
    limit = 1.5 * np.median(gaps)
    if gaps.max() > limit or chosen[0] - start > limit or stop - chosen[-1] > limit:
        raise MeasureError("clock stops or skips edges inside the decision windows")


def _samples(time, data, edges, start, stop):
    chosen = edges[(edges >= start) & (edges <= stop)]
    if chosen.size == 0:
        raise MeasureError(f"no clock edge from {start} to {stop} s")
    return np.interp(chosen, time, data)


def decoded(t, data_out, clk, vdd, pair_start, bit_time=BIT_TIME, quiet_time=QUIET_TIME,
            decision_fraction=DECISION_FRACTION):
    """1 when data_out, sampled at the rising clock edges, is 0 before a 1-0 pair and reads 1 then 0."""
    time, (data, clock) = trace(t, data_out, clk)
    if not (np.isfinite(vdd) and vdd > 0.0):
        raise MeasureError(f"supply must be positive, got {vdd}")
    if not (bit_time > 0.0 and quiet_time > 0.0 and 0.0 < decision_fraction <= 1.0):
        raise MeasureError("bit time, quiet time and decision fraction must be positive")

    quiet = (pair_start - quiet_time, pair_start)
    one = (pair_start + (1.0 - decision_fraction) * bit_time, pair_start + bit_time)
    zero = (pair_start + (2.0 - decision_fraction) * bit_time, pair_start + 2.0 * bit_time)
    covers(time, quiet[0], zero[1])

    threshold = vdd / 2.0
    edges = rising_crossings(time, clock, threshold)
    _check_clock(edges, quiet[0], zero[1])
    before = _samples(time, data, edges, *quiet)
    first = _samples(time, data, edges, *one)
    second = _samples(time, data, edges, *zero)

    correct = (np.all(before < threshold) and np.all(first >= threshold)
               and np.all(second < threshold))
    return int(correct)
