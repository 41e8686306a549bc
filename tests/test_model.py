import math

import numpy as np
import pytest

from gotif import model
from gotif import zero_level as zl
from gotif.reception import emf_amplitude

LO_HZ = 378e6
CURVATURE = 4.0
THRESHOLD = 4e-4


def square_law_chain(noise_density=0.0, match_gain=1.0, clip=1e3, threshold=THRESHOLD, offset=0.0, own_noise=1e-9):
    """A chain of unit gains, a square-law detector and a white IF noise band of 10 to 100 MHz."""
    frequency = np.geomspace(1e5, 1e9, 401)
    density = np.where((frequency > 10e6) & (frequency < 100e6), noise_density, 1e-30)
    sweep = np.linspace(-1.0, 1.0, 40001)
    detector = model.Detector(sweep, 0.5 * CURVATURE * sweep ** 2, 300e3, own_noise)
    flat = np.array([1e5, 1e10])
    return model.Chain(frequency, {LO_HZ: density}, match_gain, flat, np.full(2, math.pi / 2.0), flat,
                       np.ones(2), clip, 0.0, detector, threshold, offset, 0.0, 0.0)


def dbm_for_emf(amplitude):
    return 10.0 * math.log10(amplitude ** 2 / 8.0 / 50.0 / 1e-3)


def test_gaussian_error_rate_at_known_separation():
    assert model.q_function(0.0) == pytest.approx(0.5)
    assert model.q_function(3.0902) == pytest.approx(1e-3, rel=1e-3)


def test_noiseless_chain_decides_where_the_step_meets_the_threshold():
    chain = square_law_chain()
    # a tone of amplitude A gives a mean of CURVATURE / 4 * A^2 from a 0.5 * CURVATURE * x^2 detector
    amplitude = math.sqrt(4.0 * THRESHOLD / CURVATURE)
    assert chain.sensitivity(LO_HZ) == pytest.approx(dbm_for_emf(amplitude), abs=0.01)


def test_doubled_gain_moves_the_sensitivity_by_six_db():
    single = square_law_chain(noise_density=1e-14).sensitivity(LO_HZ)
    double = square_law_chain(noise_density=1e-14, match_gain=2.0).sensitivity(LO_HZ)
    assert single - double == pytest.approx(20.0 * math.log10(2.0), abs=0.01)


def test_noise_only_shift_of_a_square_law_is_its_variance():
    chain = square_law_chain(noise_density=1e-12)
    variance = chain.noise_rms(LO_HZ) ** 2
    assert chain.level(0.0, math.sqrt(variance)) == pytest.approx(0.5 * CURVATURE * variance, rel=1e-4)


def test_error_floor_gives_no_sensitivity():
    # a noise-only shift above the threshold reads a '0' as '1' at every level
    chain = square_law_chain(noise_density=5e-12)
    assert chain.level(0.0, chain.noise_rms(LO_HZ)) > THRESHOLD
    assert chain.sensitivity(LO_HZ) is None


def test_offset_toward_one_costs_zeros_and_helps_ones():
    chain = square_law_chain(noise_density=1e-14, offset=1e-4)
    level = chain.sensitivity(LO_HZ)
    assert chain.error_rate(level, LO_HZ, -1e-4) == pytest.approx(1e-3, rel=0.05)
    assert chain.error_rate(level, LO_HZ, 1e-4) < 1e-3


def test_step_follows_emf_through_the_gains():
    chain = square_law_chain()
    amplitude = emf_amplitude(-30.0)
    assert chain.if_amplitude(-30.0, LO_HZ) == pytest.approx(amplitude, rel=1e-9)
    assert chain.step_v(-30.0, LO_HZ) == pytest.approx(CURVATURE / 4.0 * amplitude ** 2, rel=1e-4)


def test_limiter_fit_recovers_its_clip():
    linear = np.geomspace(0.01, 3.0, 8)
    measured = np.array([model.describing_amplitude(value, 0.3) for value in linear])
    assert model.fit_clip(linear, measured) == pytest.approx(0.3, rel=0.02)


def test_limiter_fit_needs_three_points():
    with pytest.raises(zl.EstimateError):
        model.fit_clip([0.1, 0.2], [0.1, 0.2])


def test_folding_from_two_sidebands_and_the_third_harmonic():
    frequency = np.geomspace(1e6, 3e9, 301)
    density = np.full(frequency.size, 1e-18)
    folded = zl.folded_density(frequency, density, np.ones(1), LO_HZ, np.array([30e6]))
    expected = 2.0 * 1e-18 * ((2.0 / math.pi) ** 2 + (2.0 / (3.0 * math.pi)) ** 2)
    assert folded[0] == pytest.approx(expected, rel=1e-9)


def test_detector_efficiency_of_a_scaled_transfer():
    sweep = np.linspace(-1.0, 1.0, 4001)
    detector = model.Detector(sweep, 0.5 * CURVATURE * sweep ** 2, 300e3, 0.0)
    amplitudes = np.geomspace(0.01, 0.8, 8)
    shifts = 0.9 * CURVATURE / 4.0 * amplitudes ** 2
    assert model.detector_efficiency(amplitudes, shifts, detector, 1.0) == pytest.approx(0.9, rel=1e-3)


def test_detector_efficiency_needs_two_levels():
    sweep = np.linspace(-1.0, 1.0, 4001)
    detector = model.Detector(sweep, 0.5 * CURVATURE * sweep ** 2, 300e3, 0.0)
    with pytest.raises(zl.EstimateError):
        model.detector_efficiency([0.01, 0.02], [1e-4, 4e-4], detector, 1.0)


def bench_module(name):
    import importlib
    import sys
    from pathlib import Path
    benches = str(Path(__file__).resolve().parents[1] / "benches")
    if benches not in sys.path:
        sys.path.insert(0, benches)
    return importlib.import_module(name)


@pytest.mark.parametrize("log", [
    "",
    "comparator_gain = 12.5\ncomparator_gain = 12.5\n",
    "comparator_gain = -999\n",
    "comparator_gain = nan\n",
])
def test_missing_repeated_or_sentinel_figure_fails(log):
    blocks = bench_module("zero_level")
    with pytest.raises(zl.EstimateError):
        blocks.figure(log, "comparator_gain")


def test_figure_of_a_log():
    blocks = bench_module("zero_level")
    assert blocks.figure("note\ncomparator_gain = 12.5\n", "comparator_gain") == 12.5


def test_mismatch_header_for_offset_seeds(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n"
                      ".lib /kit/cornerDIO.lib dio_tt\n.option seed=1 method=gear\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    bench = bench_module("model")
    text = bench.header_text(104)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert "cornerRES.lib res_typ_mismatch\n" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert "seed=104 " in text
    assert "mos_tt_mismatch" not in bench.header_text(None)


def test_header_without_a_seed_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(zl.EstimateError):
        bench_module("model").header_text(104)
