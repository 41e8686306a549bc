import numpy as np

from gotif.waveform import MeasureError, covers, rising_crossings, trace

MIN_CYCLES = 8
STEADY_TOLERANCE = 1e-3


def _cycles(t, v, t_start, t_stop, level, min_cycles):
    t, (v,) = trace(t, v)
    covers(t, t_start, t_stop)
    crossings = rising_crossings(t, v, level)
    crossings = crossings[(crossings >= t_start) & (crossings <= t_stop)]
    if crossings.size - 1 < min_cycles:
        raise MeasureError(f"{max(crossings.size - 1, 0)} cycles between {t_start:g} and {t_stop:g} s, fewer than {min_cycles}")
    return crossings


def _rate(crossings):
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def frequency(t, v, t_start, t_stop, level, min_cycles=MIN_CYCLES):
    """Mean frequency over whole cycles between the first and last rising crossing of LEVEL in the window."""
    return _rate(_cycles(t, v, t_start, t_stop, level, min_cycles))


def steady_frequency(t, v, t_start, t_stop, level, min_cycles=MIN_CYCLES, tolerance=STEADY_TOLERANCE):
    """Frequency over the window, refused when its first and second halves differ by more than TOLERANCE."""
    crossings = _cycles(t, v, t_start, t_stop, level, max(min_cycles, 4))
    middle = crossings.size // 2
    first, second = _rate(crossings[:middle + 1]), _rate(crossings[middle:])
    whole = _rate(crossings)
    if abs(first - second) > tolerance * whole:
        raise MeasureError(f"frequency moves from {first / 1e6:.3f} to {second / 1e6:.3f} MHz "
                           f"between the halves of {t_start:g} to {t_stop:g} s")
    return whole


def startup_time(t, v, t_stop, fraction=0.8, tail=50e-9, t_power=0.0, min_swing=0.1, min_cycles=MIN_CYCLES):
    """Time from T_POWER until the peak-to-peak swing of V stays above FRACTION of its final swing.

    The final swing and period are taken over the last TAIL seconds before T_STOP, and a
    final swing under MIN_SWING counts as no oscillation.
    The swing at each instant is the peak-to-peak value over the preceding final period,
    so a single power-up edge does not count as oscillation once it is followed by a stall.
    """
    t, (v,) = trace(t, v)
    covers(t, t_power, t_stop)
    if tail >= t_stop - t_power:
        raise MeasureError(f"tail of {tail:g} s leaves no start-up time before {t_stop:g} s")

    start = t_stop - tail
    inside = (t >= start) & (t <= t_stop)
    high, low = v[inside].max(), v[inside].min()
    final_swing = high - low
    level = (high + low) / 2
    if final_swing < min_swing:
        raise MeasureError(f"no oscillation in the last {tail:g} s: swing {final_swing:g}, at least {min_swing:g} wanted")
    crossings = rising_crossings(t, v, level)
    crossings = crossings[(crossings >= start) & (crossings <= t_stop)]
    if crossings.size - 1 < min_cycles:
        raise MeasureError(f"no oscillation in the last {tail:g} s: {max(crossings.size - 1, 0)} cycles, at least {min_cycles} wanted")
    period = (crossings[-1] - crossings[0]) / (crossings.size - 1)

    step = period / 40
    grid = np.arange(t_power, t_stop, step)
    samples = np.interp(grid, t, v)
    span = 40
    windows = np.lib.stride_tricks.sliding_window_view(samples, span + 1)
    swing = windows.max(axis=1) - windows.min(axis=1)
    ends = grid[span:]
    short = np.flatnonzero(swing < fraction * final_swing)
    if short.size == 0:
        return ends[0] - t_power
    if short[-1] == swing.size - 1:
        raise MeasureError("the swing falls below its final value at the end of the data")
    return ends[short[-1] + 1] - t_power
