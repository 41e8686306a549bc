import math

import numpy as np

from gotif.waveform import MeasureError, average, covers, trace

POINTS_PER_PERIOD = 64
SOURCE_OHM = 50.0


def emf_amplitude(dbm, source_ohm=SOURCE_OHM):
    """Peak EMF of a generator behind SOURCE_OHM that makes DBM available to a matched load."""
    if not math.isfinite(dbm) or not source_ohm > 0.0:
        raise ValueError(f"no emf for {dbm} dBm behind {source_ohm} Ohm")
    return 2.0 * math.sqrt(2.0 * source_ohm * 1e-3 * 10.0 ** (dbm / 10.0))


def tone_amplitude(t, v, frequency_hz, t0, t1, points_per_period=POINTS_PER_PERIOD):
    """Peak amplitude of the component of v at frequency_hz, by a single-bin DFT.

    The window starts at t0 and holds the largest whole number of periods that ends
    by t1, so a tone off the window's own bins is not smeared. The waveform is
    resampled on a uniform grid, as a transient writes uneven steps.
    """
    time, (values,) = trace(t, v)
    if not (np.isfinite(frequency_hz) and frequency_hz > 0.0):
        raise MeasureError(f"frequency must be positive, got {frequency_hz}")
    covers(time, t0, t1)

    periods = int(np.floor((t1 - t0) * frequency_hz * (1 + 1e-12)))
    if periods < 1:
        raise MeasureError(f"window {t0} to {t1} s holds no whole period at {frequency_hz} Hz")
    count = periods * points_per_period
    grid = t0 + np.arange(count) / (points_per_period * frequency_hz)
    samples = np.interp(grid, time, values)
    phasor = np.mean(samples * np.exp(-2j * np.pi * frequency_hz * (grid - t0)))
    return float(2.0 * np.abs(phasor))


def detector_levels(t, det, ref, idle, one):
    """Threshold and step of the detector, in volts, from its outputs with no signal and late in a '1'.

    The threshold is how far det sits below ref with no signal (the IDLE window), and
    the step is how far det - ref rises from there to the ONE window.
    """
    time, (detector, replica) = trace(t, det, ref)
    difference = detector - replica
    idle_level = average(time, difference, *idle)
    one_level = average(time, difference, *one)
    return -idle_level, one_level - idle_level


def edge_word(frequencies_hz, rf_hz, low_hz, high_hz):
    """The word whose IF lies nearest HIGH_HZ while inside LOW_HZ to HIGH_HZ."""
    intermediate = [abs(rf_hz - float(value)) for value in frequencies_hz]
    inside = [word for word, value in enumerate(intermediate) if low_hz <= value <= high_hz]
    if not inside:
        raise MeasureError(f"no word puts the IF between {low_hz / 1e6:g} and {high_hz / 1e6:g} MHz")
    return max(inside, key=lambda word: intermediate[word])


def settling_time(t, v, start, window, tolerance, span):
    """Time after which v stays within TOLERANCE of its mean over WINDOW, searched from START.

    V is first averaged over SPAN centred on each point of a uniform grid, so a clocked load's
    kick does not count. The window must follow the settling, otherwise v is still moving.
    """
    time, (values,) = trace(t, v)
    covers(time, start, window[1])
    if not span > 0.0 or not tolerance > 0.0:
        raise MeasureError(f"span {span:g} s and tolerance {tolerance:g} must be positive")
    if window[0] - span < start:
        raise MeasureError(f"window from {window[0]:g} s leaves no settling after {start:g} s")
    final = average(time, values, *window)

    step = span / 16
    grid = np.arange(start + span / 2, window[1] - span / 2, step)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    centred = (np.interp(grid + span / 2, time, area) - np.interp(grid - span / 2, time, area)) / span
    away = np.flatnonzero(np.abs(centred - final) > tolerance)
    if away.size == 0:
        return float(start)
    settled = grid[away[-1]] + step
    if settled > window[0]:
        raise MeasureError(f"v is still {abs(centred[away[-1]] - final) * 1e3:.2f} mV from its final value "
                           f"at {grid[away[-1]]:g} s, inside the window from {window[0]:g} s")
    return float(settled)
