import math
from dataclasses import dataclass, replace

import numpy as np

from gotif.reception import emf_amplitude
from gotif.zero_level import EstimateError, integrate, interpolate_log

RF_HZ = 408e6
TARGET_BER = 1e-3
BIT_TIME = 5e-6
HERMITE_POINTS = 40
PHASE_POINTS = 32
LO_PHASE_POINTS = 8
SEARCH_DBM = (-110.0, 0.0)
SEARCH_STEPS = 24


def q_function(x):
    """Probability that a unit Gaussian exceeds X."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def tanh_limiter(x, clip):
    return clip * np.tanh(np.asarray(x, float) / clip)


def describing_amplitude(amplitude, clip):
    """Fundamental amplitude out of a tanh limiter at CLIP driven by a sine of AMPLITUDE."""
    phase = (np.arange(PHASE_POINTS) + 0.5) * math.pi / PHASE_POINTS
    return float(np.mean(tanh_limiter(amplitude * np.cos(phase), clip) * np.cos(phase)) * 2.0)


def fit_clip(linear, measured):
    """Clip level of the tanh limiter that best matches MEASURED output amplitudes, in log terms.

    LINEAR holds what the output would be without limiting at each point.
    """
    linear = np.asarray(linear, float)
    measured = np.asarray(measured, float)
    if linear.size < 3 or linear.shape != measured.shape or np.any(linear <= 0.0) or np.any(measured <= 0.0):
        raise EstimateError("the limiter fit needs at least three positive amplitudes")
    candidates = np.geomspace(measured.max() / 4.0, measured.max() * 4.0, 400)
    errors = [np.sum(np.log([describing_amplitude(a, clip) for a in linear] / measured) ** 2) for clip in candidates]
    best = int(np.argmin(errors))
    if best in (0, len(candidates) - 1):
        raise EstimateError("the limiter's clip level lies at the edge of its search")
    return float(candidates[best])


@dataclass
class Detector:
    """Static transfer of det - ref against a differential input, with its low-pass and own noise."""

    difference: np.ndarray
    transfer: np.ndarray
    lowpass_hz: float
    noise_v: float

    def __call__(self, x):
        # past the sweep the follower pair has switched fully, so the transfer is held at its ends
        return np.interp(x, self.difference, self.transfer)


def detector_efficiency(amplitudes, shifts, detector, clip):
    """How much of its static transfer the detector keeps at the IF, by least squares.

    SHIFTS are the detector's settled level changes for sine AMPLITUDES at its input, and the
    points below the clip level whose static prediction is at least 2 mV are used.
    """
    phase = (np.arange(PHASE_POINTS) + 0.5) * 2.0 * math.pi / PHASE_POINTS
    static = np.array([np.mean(detector(amplitude * np.cos(phase))) for amplitude in amplitudes])
    used = (np.asarray(amplitudes) < clip) & (static >= 2e-3)
    if used.sum() < 2:
        raise EstimateError("fewer than two tone levels fall between 2 mV of detector step and the clip level")
    shifts = np.asarray(shifts, float)[used]
    return float(np.sum(shifts * static[used]) / np.sum(static[used] ** 2))


@dataclass
class Chain:
    """The receiver from the generator to the comparator's decision, at one corner and seed.

    The signal reaches the IF amplifier's input with the match's gain, the mixer's static gain
    from the gate with one switch on and 2/pi for the square LO. The IF amplifier is its AC gain
    followed by a tanh limiter, whose clip level is fitted to a transient. The detector is its
    static transfer, averaged over the tone's phase and the IF noise, which is Gaussian.
    """

    frequency: np.ndarray          # grid of the IF noise densities
    noise: dict                    # LO in Hz -> one-sided IF output density, linear, V^2/Hz
    match_gain: float              # emf to gate at 408 MHz
    mixer_frequency: np.ndarray
    mixer_gain: np.ndarray         # gate to mixer output, one switch on
    if_frequency: np.ndarray
    if_gain: np.ndarray            # mixer output to IF output
    clip_v: float
    lo_ripple_v: float             # LO at the IF output
    detector: Detector
    threshold_v: float             # ref - det with no input, static
    offset_v: float                # 3 sigma of the comparator and detector offsets, or 0 for one drawn sample
    comparator_offset_v: float     # a drawn sample's own comparator offset, positive toward '1'
    comparator_noise_v: float

    def if_amplitude(self, dbm, lo_hz):
        """Linear IF output amplitude of a tone at DBM, before the limiter."""
        if_hz = abs(RF_HZ - lo_hz)
        gate = emf_amplitude(dbm) * self.match_gain
        mixer = 2.0 / math.pi * float(np.interp(math.log(if_hz), np.log(self.mixer_frequency), self.mixer_gain))
        amplifier = float(np.interp(math.log(if_hz), np.log(self.if_frequency), self.if_gain))
        return gate * mixer * amplifier

    def noise_rms(self, lo_hz):
        return math.sqrt(integrate(self.frequency, self.noise[lo_hz]))

    def level(self, amplitude, sigma, offset=0.0):
        """Mean of det - ref, from its idle value, for a tone of linear AMPLITUDE in Gaussian noise SIGMA.

        OFFSET moves the limiter's input, for the curvature. The LO at the IF output rides on the
        limiter's output with a phase of its own.
        """
        nodes, weights = np.polynomial.hermite_e.hermegauss(HERMITE_POINTS)
        weights = weights / weights.sum()
        phase = (np.arange(PHASE_POINTS) + 0.5) * 2.0 * math.pi / PHASE_POINTS
        lo_phase = (np.arange(LO_PHASE_POINTS) + 0.5) * 2.0 * math.pi / LO_PHASE_POINTS
        limited = tanh_limiter(amplitude * np.cos(phase)[:, None] + sigma * nodes[None, :] + offset, self.clip_v)
        x = limited[:, None, :] + self.lo_ripple_v * np.cos(lo_phase)[None, :, None]
        return float(np.mean(self.detector(x) @ weights))

    def slope(self, amplitude, sigma):
        step = max(amplitude * 1e-3, 1e-6)
        return (self.level(amplitude + step, sigma) - self.level(max(amplitude - step, 0.0), sigma)) / (
            amplitude + step - max(amplitude - step, 0.0))

    def curvature(self, amplitude, sigma):
        """Mean second derivative of the detector's composite transfer over phase and noise."""
        step = max(sigma * 0.05, 1e-4)
        return (self.level(amplitude, sigma, step) - 2.0 * self.level(amplitude, sigma)
                + self.level(amplitude, sigma, -step)) / step ** 2

    def sigma(self, amplitude, lo_hz):
        """Sigma of det - ref after the low-pass, with the comparator's noise.

        The tone beats with the noise around the IF (its in-phase part, of density 2 S(IF) at
        baseband), and the noise beats with itself through the square-law part, whose density
        at baseband is curvature^2 / 2 times the integral of S^2. The low-pass passes both over
        pi/2 times its corner.
        """
        density = self.noise[lo_hz]
        rms = self.noise_rms(lo_hz)
        bandwidth = math.pi / 2.0 * self.detector.lowpass_hz
        if_hz = abs(RF_HZ - lo_hz)
        at_if = float(interpolate_log(self.frequency, density, np.array([if_hz]))[0])
        beat = self.slope(amplitude, rms) ** 2 * 2.0 * at_if if amplitude > 0.0 else 0.0
        square = 0.5 * self.curvature(amplitude, rms) ** 2 * integrate(self.frequency, density ** 2)
        return math.sqrt((beat + square) * bandwidth + self.detector.noise_v ** 2 + self.comparator_noise_v ** 2)

    def error_rate(self, dbm, lo_hz, offset):
        """Bit error rate with equal '0' and '1', for a comparator and detector offset OFFSET toward '1'.

        The host reads data_out once a bit, at the bit's last clock edge. Each decision level
        holds what is left of the bit before it through the low-pass, the worse way.
        """
        rms = self.noise_rms(lo_hz)
        amplitude = self.if_amplitude(dbm, lo_hz)
        zero = self.level(0.0, rms)
        one = self.level(amplitude, rms)
        left = math.exp(-2.0 * math.pi * self.detector.lowpass_hz * BIT_TIME)
        zero_worst = zero + left * (one - zero)
        one_worst = one - left * (one - zero)
        margin_zero = self.threshold_v - zero_worst - offset
        margin_one = one_worst + offset - self.threshold_v
        return 0.5 * (q_function(margin_zero / self.sigma(0.0, lo_hz))
                      + q_function(margin_one / self.sigma(amplitude, lo_hz)))

    def worst_error_rate(self, dbm, lo_hz):
        offsets = (self.comparator_offset_v,) if self.offset_v == 0.0 else (self.offset_v, -self.offset_v)
        return max(self.error_rate(dbm, lo_hz, offset) for offset in offsets)

    def sensitivity(self, lo_hz):
        """Lowest input level in dBm whose bit error rate is at most TARGET_BER, by bisection.

        None when the error rate never falls to the target, as an error floor does.
        """
        low, high = SEARCH_DBM
        if self.worst_error_rate(high, lo_hz) > TARGET_BER:
            return None
        if self.worst_error_rate(low, lo_hz) <= TARGET_BER:
            raise EstimateError(f"the error rate is under {TARGET_BER:g} at {low} dBm, below the search")
        for _ in range(SEARCH_STEPS):
            middle = 0.5 * (low + high)
            if self.worst_error_rate(middle, lo_hz) <= TARGET_BER:
                high = middle
            else:
                low = middle
        return high

    def step_v(self, dbm, lo_hz):
        """Noise-free detector step for a tone at DBM, as a transistor bench reads it."""
        return self.level(self.if_amplitude(dbm, lo_hz), 0.0) - self.level(0.0, 0.0)

    def terms(self, lo_hz):
        """The '0' level's terms, in volts."""
        rms = self.noise_rms(lo_hz)
        quiet = replace(self, lo_ripple_v=0.0)
        return {
            "if_noise": rms,
            "noise_shift": quiet.level(0.0, rms) - quiet.level(0.0, 0.0),
            "lo_shift": self.level(0.0, rms) - quiet.level(0.0, rms),
            "sigma0": self.sigma(0.0, lo_hz),
            "offsets": self.offset_v,
            "threshold": self.threshold_v,
        }
