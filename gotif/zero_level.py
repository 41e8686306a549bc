import math
from pathlib import Path

import numpy as np

from gotif.spice import SimulationError

QUANTILE = 3.09
SPARE = 3e-3
FOLD_HARMONICS = (1, 3)


class EstimateError(ValueError):
    pass


def read_raw(path):
    """Real vectors of an ASCII raw file that holds one plot, by name."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"no raw file {path}")
    lines = path.read_text().split("\n")
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if "Flags" not in header or "real" not in header["Flags"]:
        raise SimulationError(f"{path} is not a real ASCII raw file")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path} has no variable or point count") from error

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.strip("\n").split("\t")
        fields = [field for field in fields if field != ""]
        if len(fields) < 3:
            raise SimulationError(f"{path} holds a garbled variable line: {line!r}")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or not lines[index].startswith("Values:"):
        raise SimulationError(f"{path} has no values")

    numbers = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError as error:
            raise SimulationError(f"{path} holds a value that is not a number: {line!r}") from error
    if len(numbers) != count * points:
        raise SimulationError(f"{path} holds {len(numbers)} values where {count} x {points} were declared")
    values = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path} holds values that are not finite")
    return {name: values[:, column] for column, name in enumerate(names)}


def device_densities(vectors, prefix="onoise_"):
    """Squared output noise density of each device, from its total vector.

    ngspice names a device's total PREFIX + instance and each of its generators
    PREFIX + instance + "_" + generator, so a name that extends another is skipped.
    """
    names = [name for name in vectors if name.startswith(prefix) and name != prefix + "spectrum"]
    totals = [name for name in names if not any(name.startswith(other + "_") for other in names if other != name)]
    if not totals:
        raise EstimateError("the noise plot holds no device contributions")
    return {name[len(prefix):]: np.asarray(vectors[name], float) ** 2 for name in totals}


def gaussian_mean(x, y, sigma):
    """Mean of y(X) for X normal with zero mean and SIGMA, y sampled on the grid x."""
    x, y = _grid(x, y, sigma)
    weight = np.exp(-0.5 * (x / sigma) ** 2) / (sigma * math.sqrt(2.0 * math.pi))
    return float(np.trapezoid(weight * y, x))


def gaussian_curvature(x, y, sigma):
    """Mean of y''(X) for X normal with SIGMA, as E[y (X^2 - sigma^2)] / sigma^4."""
    x, y = _grid(x, y, sigma)
    weight = np.exp(-0.5 * (x / sigma) ** 2) / (sigma * math.sqrt(2.0 * math.pi))
    return float(np.trapezoid(weight * y * (x ** 2 - sigma ** 2), x) / sigma ** 4)


def _grid(x, y, sigma):
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if not sigma > 0.0 or not math.isfinite(sigma):
        raise EstimateError(f"sigma must be positive, got {sigma}")
    if x.shape != y.shape or x.size < 3 or np.any(np.diff(x) <= 0.0):
        raise EstimateError("the transfer needs at least three rising points")
    if x[0] > -6.0 * sigma or x[-1] < 6.0 * sigma:
        raise EstimateError(f"the sweep {x[0]:g} to {x[-1]:g} V does not cover six sigma of {sigma:g} V")
    if np.max(np.diff(x)) > sigma / 5.0:
        raise EstimateError(f"the sweep step is too coarse for sigma {sigma:g} V")
    return x, y


def interpolate_log(frequency, density, at):
    """Squared density at AT, interpolated on log frequency and log density."""
    frequency = np.asarray(frequency, float)
    at = np.asarray(at, float)
    if np.any(at < frequency[0]) or np.any(at > frequency[-1]):
        raise EstimateError(f"frequencies {at.min():g} to {at.max():g} Hz lie outside the sweep")
    floor = np.maximum(density, 1e-60)
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(floor)))


def folded_density(frequency, gate_density, gain_at_output, lo_hz, output_frequency):
    """Output density at OUTPUT_FREQUENCY of a source that reaches the mixer through the match.

    GATE_DENSITY is its squared density at the transconductor's gate over FREQUENCY,
    and GAIN_AT_OUTPUT the static gain from the gate to the output at each output
    frequency. A square wave switching converts each odd harmonic k of the LO with
    2/(k pi), from both of its sidebands.
    """
    output_frequency = np.asarray(output_frequency, float)
    lowest = float(np.asarray(frequency)[0])
    total = np.zeros_like(output_frequency)
    for harmonic in FOLD_HARMONICS:
        conversion = (2.0 / (harmonic * math.pi)) ** 2
        for sideband in (harmonic * lo_hz + output_frequency, np.abs(harmonic * lo_hz - output_frequency)):
            # a lower sideband under the sweep reads the sweep's first point, which the
            # coupling capacitor's high-pass makes an upper bound
            sideband = np.maximum(sideband, lowest)
            total += conversion * interpolate_log(frequency, gate_density, sideband)
    return total * np.abs(gain_at_output) ** 2


def integrate(frequency, density):
    return float(np.trapezoid(density, frequency))


def lowpass_sigma(frequency, if_density, curvature, corner_hz):
    """Sigma of the detected noise after a first-order low-pass at CORNER_HZ.

    The square-law part of the detector, of mean curvature CURVATURE, turns the IF
    noise of one-sided density S into a low-frequency density of
    curvature^2 / 2 * integral(S^2), which the low-pass passes over a noise
    bandwidth of pi/2 times its corner.
    """
    if not corner_hz > 0.0:
        raise EstimateError(f"the low-pass corner must be positive, got {corner_hz}")
    baseband = 0.5 * curvature ** 2 * integrate(frequency, np.asarray(if_density) ** 2)
    return math.sqrt(baseband * math.pi / 2.0 * corner_hz)


def crossing_offset(time, out, ramp, sample_times, vdd):
    """Input at which the strobed output turns to 1 and stays there, from a rising ramp.

    OUT and RAMP are sampled at each of SAMPLE_TIMES, and the offset is the middle
    of the last sample read 0 and the first read 1 after it.
    """
    time = np.asarray(time, float)
    samples = np.interp(sample_times, time, out) > vdd / 2.0
    inputs = np.interp(sample_times, time, ramp)
    if samples.all() or not samples.any():
        raise EstimateError("the comparator did not change its decision over the ramp")
    if samples[0]:
        raise EstimateError("the comparator read 1 at the start of the ramp")
    last_zero = int(np.flatnonzero(~samples)[-1])
    if last_zero == samples.size - 1:
        raise EstimateError("the comparator read 0 at the end of the ramp")
    return float(0.5 * (inputs[last_zero] + inputs[last_zero + 1]))


def three_sigma(values, nominal):
    """Three times the rms distance of mismatch samples from the nominal value."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise EstimateError("three sigma needs at least two finite samples")
    return float(3.0 * math.sqrt(np.mean((values - nominal) ** 2)))


def margin(threshold, shift, offsets, sigma0):
    """What the threshold keeps beyond the shift, the offsets, 3.09 sigma0 and the spare."""
    return threshold - (shift + offsets + QUANTILE * sigma0 + SPARE)
