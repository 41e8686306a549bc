import math

import numpy as np

from gotif import spice
from gotif.waveform import MeasureError, covers, trace

BOLTZMANN = 1.380649e-23


def thermal_density(resistance, celsius):
    """Open-circuit thermal noise of a resistor, in V/sqrt(Hz)."""
    if not resistance > 0.0:
        raise ValueError(f"resistance must be positive, got {resistance}")
    return math.sqrt(4.0 * BOLTZMANN * (celsius + 273.15) * resistance)


def held_sigma(density, hold):
    """Sigma of a Gaussian value held for HOLD seconds whose one-sided density is DENSITY at low frequency.

    A held sequence of variance s^2 has a one-sided density of 2 s^2 HOLD sinc^2(f HOLD).
    """
    if not density >= 0.0 or not math.isfinite(density):
        raise ValueError(f"density must be finite and not negative, got {density}")
    if not hold > 0.0:
        raise ValueError(f"hold must be positive, got {hold}")
    return density / math.sqrt(2.0 * hold)


def held_droop(hold, frequency):
    """Power of a held source at FREQUENCY against its low-frequency power."""
    return float(np.sinc(np.asarray(frequency, float) * hold) ** 2)


def white_equivalent(frequency, output_density, transfer):
    """Squared density of a white source that gives the same output power as OUTPUT_DENSITY.

    OUTPUT_DENSITY is the squared output density over FREQUENCY, and TRANSFER the
    magnitude of the gain from the source to the output.
    """
    frequency = np.asarray(frequency, float)
    power = np.trapezoid(np.asarray(output_density, float), frequency)
    gain = np.trapezoid(np.asarray(transfer, float) ** 2, frequency)
    if not power > 0.0 or not gain > 0.0:
        raise ValueError("the output density and the transfer must carry power")
    return float(power / gain)


def record(path, names, start, stop):
    """Columns NAMES of a wrdata file, raising unless the record covers START to STOP."""
    columns = spice.read(path)
    missing = [name for name in ("time", *names) if name not in columns]
    if missing:
        raise spice.SimulationError(f"{path} holds no {', '.join(missing)}")

    # wrdata prints nine digits, so steps under that resolution repeat a time and are dropped
    rising = np.concatenate(([True], np.diff(columns["time"]) > 0.0))
    columns = {name: column[rising] for name, column in columns.items()}
    if np.any(np.diff(columns["time"]) <= 0.0):
        raise spice.SimulationError(f"{path} holds a time axis that runs backwards")
    covers(columns["time"], start, stop)
    return columns


def period_means(time, value, start, stop, period):
    """Time averages of VALUE over consecutive windows of PERIOD from START, within STOP."""
    time, (value,) = trace(time, value)
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError(f"no whole period of {period:g} s from {start:g} to {stop:g} s")
    covers(time, start, start + count * period)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    edges = start + period * np.arange(count + 1)

    # area up to each edge, the last sample before it plus the trapezoid cut at the edge
    before = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, time.size - 2)
    fraction = (edges - time[before]) / (time[before + 1] - time[before])
    edge_value = value[before] + fraction * (value[before + 1] - value[before])
    at_edge = area[before] + 0.5 * (value[before] + edge_value) * (edges - time[before])
    return np.diff(at_edge) / period


def rms(time, value, start, stop):
    """Time-weighted rms of VALUE about its mean from START to STOP."""
    time, (value,) = trace(time, value)
    covers(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    weight = np.diff(points)
    middle = 0.5 * (samples[1:] + samples[:-1])
    mean = np.sum(middle * weight) / (stop - start)
    square = 0.5 * ((samples[1:] - mean) ** 2 + (samples[:-1] - mean) ** 2)
    return float(math.sqrt(np.sum(square * weight) / (stop - start)))


def fluctuation(values):
    """Rms of VALUES about a quadratic fit, which takes out the last of the settling."""
    values = np.asarray(values, float)
    if values.size < 8 or not np.all(np.isfinite(values)):
        raise MeasureError("a fluctuation needs at least eight finite values")
    index = np.arange(values.size)
    fit = np.polyval(np.polyfit(index, values, 2), index)
    return float(np.sqrt(np.sum((values - fit) ** 2) / (values.size - 3)))


def shift_and_sigma(noisy, quiet):
    """Mean and standard deviation of each noisy record less the quiet one, pooled.

    NOISY is a list of window means of equal length, one for each seed, and QUIET the
    window means of the run without noise sources over the same windows, so that the
    last of the settling and the clock's ripple cancel.
    """
    quiet = np.asarray(quiet, float)
    if not noisy:
        raise MeasureError("no noisy record")
    differences = []
    for values in noisy:
        values = np.asarray(values, float)
        if values.shape != quiet.shape:
            raise MeasureError(f"a noisy record holds {values.size} windows, the quiet one {quiet.size}")
        differences.append(values - quiet)
    pooled = np.concatenate(differences)
    if pooled.size < 2 or not np.all(np.isfinite(pooled)):
        raise MeasureError("the records hold too few finite windows")
    return float(np.mean(pooled)), float(np.std(pooled, ddof=1))


def independent_samples(duration, corner_hz):
    """Independent samples in DURATION behind a first-order low-pass at CORNER_HZ, one every two time constants."""
    if not corner_hz > 0.0 or not duration > 0.0:
        raise ValueError("duration and corner must be positive")
    return duration * math.pi * corner_hz
