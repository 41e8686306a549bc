import numpy as np


class MeasureError(ValueError):
    pass


def trace(t, *signals):
    """Time axis and signals as float arrays, after checking that they are whole and in order."""
    if t is None or any(signal is None for signal in signals):
        raise MeasureError("missing waveform")
    time = np.asarray(t, dtype=float)
    arrays = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("time axis must hold at least two samples")
    for array in arrays:
        if array.shape != time.shape:
            raise MeasureError("waveform and time axis differ in length")
    if not all(np.all(np.isfinite(array)) for array in [time, *arrays]):
        raise MeasureError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0.0):
        raise MeasureError("time axis is not strictly increasing")
    return time, arrays


def covers(time, start, stop):
    """Number of samples from start to stop; raise unless the time axis covers that window."""
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"waveform from {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    return int(np.count_nonzero((time >= start) & (time <= stop)))


def rising_crossings(t, v, level):
    """Times at which v rises through level, interpolated between samples."""
    time, (values,) = trace(t, v)
    below = values < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def average(t, v, start, stop):
    """Time average of v from start to stop, trapezoidal on the sample times."""
    time, (values,) = trace(t, v)
    covers(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return float(area / (stop - start))


def level_at(t, v, at):
    """Value of v at one instant, interpolated, inside the data."""
    time, (values,) = trace(t, v)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"waveform from {time[0]:g} to {time[-1]:g} s does not reach {at:g} s")
    return float(np.interp(at, time, values))
