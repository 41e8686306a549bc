import math
from pathlib import Path

import numpy as np
import pytest

from gotif import spice
from gotif import zero_level as zl

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def sweep(sigma, points=4001):
    return np.linspace(-8.0 * sigma, 8.0 * sigma, points)


def test_gaussian_mean_of_square():
    x = sweep(0.05)
    assert zl.gaussian_mean(x, x ** 2, 0.05) == pytest.approx(0.05 ** 2, rel=1e-6)


def test_gaussian_curvature_of_square_and_fourth_power():
    x = sweep(0.03)
    assert zl.gaussian_curvature(x, 1.5 * x ** 2, 0.03) == pytest.approx(3.0, rel=1e-6)
    assert zl.gaussian_curvature(x, 2.0 * x ** 4, 0.03) == pytest.approx(24.0 * 0.03 ** 2, rel=1e-5)


def test_sweep_short_of_six_sigma_fails():
    x = np.linspace(-0.2, 0.2, 401)
    with pytest.raises(zl.EstimateError):
        zl.gaussian_mean(x, x ** 2, 0.05)


def test_coarse_sweep_fails():
    x = np.linspace(-1.0, 1.0, 21)
    with pytest.raises(zl.EstimateError):
        zl.gaussian_mean(x, x ** 2, 0.05)


def test_folded_flat_density():
    frequency = np.logspace(6, 10, 401)
    gate = np.full_like(frequency, 1e-18)
    output = zl.folded_density(frequency, gate, np.array([2.0]), 400e6, np.array([30e6]))
    expected = 4.0 * 1e-18 * 2.0 * (4.0 / math.pi ** 2) * (1.0 + 1.0 / 9.0)
    assert output[0] == pytest.approx(expected, rel=1e-9)


def test_folded_density_reads_both_sidebands():
    frequency = np.logspace(6, 10, 4001)
    gate = np.where(np.abs(frequency - 430e6) < 5e6, 1e-18, 1e-30)
    upper = zl.folded_density(frequency, gate, np.array([1.0]), 400e6, np.array([30e6]))
    image = zl.folded_density(frequency, gate, np.array([1.0]), 460e6, np.array([30e6]))
    assert upper[0] == pytest.approx(image[0], rel=1e-6)
    assert upper[0] == pytest.approx(1e-18 * 4.0 / math.pi ** 2, rel=1e-3)


def test_folded_density_outside_sweep_fails():
    frequency = np.logspace(6, 9, 301)
    with pytest.raises(zl.EstimateError):
        zl.folded_density(frequency, np.ones_like(frequency), np.array([1.0]), 400e6, np.array([30e6]))


def test_lowpass_sigma_of_flat_band():
    frequency = np.linspace(0.0, 100e6, 100001)
    density = np.full_like(frequency, 4e-17)
    expected = math.sqrt(0.5 * 2.0 ** 2 * 4e-17 ** 2 * 100e6 * math.pi / 2.0 * 300e3)
    assert zl.lowpass_sigma(frequency, density, 2.0, 300e3) == pytest.approx(expected, rel=1e-9)


def test_crossing_offset_of_known_turn():
    time = np.linspace(0.0, 1e-6, 10001)
    ramp = -0.01 + 0.02 * time / 1e-6
    out = np.where(ramp > 0.0023, 1.2, 0.0)
    samples = np.arange(1, 40) * 25e-9
    offset = zl.crossing_offset(time, out, ramp, samples, 1.2)
    assert offset == pytest.approx(0.0023, abs=0.5 * 0.02 / 40)


def test_crossing_offset_without_a_turn_fails():
    time = np.linspace(0.0, 1e-6, 1001)
    ramp = np.linspace(-0.01, 0.01, 1001)
    samples = np.arange(1, 40) * 25e-9
    with pytest.raises(zl.EstimateError):
        zl.crossing_offset(time, np.zeros_like(time), ramp, samples, 1.2)
    with pytest.raises(zl.EstimateError):
        zl.crossing_offset(time, np.full_like(time, 1.2), ramp, samples, 1.2)


def test_crossing_offset_of_a_late_fall_fails():
    time = np.linspace(0.0, 1e-6, 1001)
    ramp = np.linspace(-0.01, 0.01, 1001)
    out = np.where((time > 0.3e-6) & (time < 0.9e-6), 1.2, 0.0)
    samples = np.arange(1, 40) * 25e-9
    with pytest.raises(zl.EstimateError):
        zl.crossing_offset(time, out, ramp, samples, 1.2)


def test_three_sigma_about_nominal():
    assert zl.three_sigma([1.0, -1.0, 1.0, -1.0], 0.0) == pytest.approx(3.0)
    assert zl.three_sigma([2.0, 2.0], 0.0) == pytest.approx(6.0)
    with pytest.raises(zl.EstimateError):
        zl.three_sigma([1.0], 0.0)
    with pytest.raises(zl.EstimateError):
        zl.three_sigma([1.0, float("nan")], 0.0)


def test_margin():
    assert zl.margin(0.0466, 0.022, 0.011, 0.0025) == pytest.approx(0.0466 - 0.022 - 0.011 - 3.09 * 0.0025 - 0.003)


def test_read_raw_and_device_totals():
    vectors = zl.read_raw(CASES / "noise_plot.raw")
    assert vectors["frequency"] == pytest.approx([1e6, 1e7])
    devices = zl.device_densities(vectors)
    assert sorted(devices) == ["n.xb.xr2.nr1", "r.xa.r1"]
    assert devices["r.xa.r1"] == pytest.approx([9e-18, 36e-18])


def test_truncated_raw_fails(tmp_path):
    text = (CASES / "noise_plot.raw").read_text()
    path = tmp_path / "truncated.raw"
    path.write_text(text[: text.rindex("\t1.0e-08")])
    with pytest.raises(spice.SimulationError):
        zl.read_raw(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text((CASES / "noise_plot.raw").read_text().replace("6.0e-09", "six"))
    with pytest.raises(spice.SimulationError):
        zl.read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        zl.read_raw(tmp_path / "absent.raw")


NOISE_DECK = """* resistor noise
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1p
.temp 27
.control
set filetype=ascii
noise v(out) v1 dec 10 1k 1meg 1
setplot noise1
write resistor.raw
.endc
.end
"""


def test_resistor_noise_through_ngspice(tmp_path):
    spice.run(NOISE_DECK, tmp_path, "resistor", ["resistor.raw"])
    devices = zl.device_densities(zl.read_raw(tmp_path / "resistor.raw"))
    assert list(devices) == ["r1"]
    expected = 4.0 * BOLTZMANN * 300.15 * 1e3
    assert devices["r1"][0] == pytest.approx(expected, rel=1e-3)
