import math

import numpy as np
import pytest

from gotif import seeded_noise as sn
from gotif.spice import SimulationError
from gotif.waveform import MeasureError, average


def write_record(path, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_thermal_density_of_50_ohm():
    assert sn.thermal_density(50.0, 27.0) == pytest.approx(0.9104e-9, rel=1e-3)
    with pytest.raises(ValueError):
        sn.thermal_density(0.0, 27.0)


def test_held_sigma_gives_its_density():
    hold = 200e-12
    density = 3e-12
    sigma = sn.held_sigma(density, hold)
    oversample = 8
    generator = np.random.default_rng(7)
    values = np.repeat(generator.normal(0.0, sigma, 1 << 15), oversample)
    step = hold / oversample
    spectrum = 2.0 * np.abs(np.fft.rfft(values)) ** 2 * step / values.size
    frequency = np.fft.rfftfreq(values.size, step)
    low = (frequency > 0.0) & (frequency < 0.05 / hold)
    assert math.sqrt(np.mean(spectrum[low])) == pytest.approx(density, rel=0.05)


def test_held_sigma_refuses_bad_input():
    with pytest.raises(ValueError):
        sn.held_sigma(-1.0, 1e-10)
    with pytest.raises(ValueError):
        sn.held_sigma(1.0, 0.0)


def test_held_droop():
    assert sn.held_droop(200e-12, 0.0) == pytest.approx(1.0)
    assert sn.held_droop(200e-12, 5e9) == pytest.approx(0.0, abs=1e-12)
    assert sn.held_droop(200e-12, 1.274e9) == pytest.approx(0.81, abs=0.01)


def test_white_equivalent_of_a_flat_transfer():
    frequency = np.linspace(1e6, 100e6, 200)
    output = 4e-14 * (1.0 + frequency / 100e6)
    assert sn.white_equivalent(frequency, output, np.full(frequency.size, 2.0)) == pytest.approx(1.5e-14)
    with pytest.raises(ValueError):
        sn.white_equivalent(frequency, np.zeros(frequency.size), np.ones(frequency.size))


def test_record_reads_and_drops_repeated_times(tmp_path):
    path = tmp_path / "record.dat"
    time = np.array([0.0, 1e-9, 1e-9, 2e-9, 3e-9])
    write_record(path, time, {"v(det)": np.arange(5.0)})
    wave = sn.record(path, ("v(det)",), 0.5e-9, 3e-9)
    assert list(wave["v(det)"]) == [0.0, 1.0, 3.0, 4.0]


def test_record_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        sn.record(tmp_path / "absent.dat", ("v(det)",), 0.0, 1e-9)


def test_record_truncated_file_fails(tmp_path):
    path = tmp_path / "record.dat"
    time = np.linspace(0.0, 5e-6, 50)
    write_record(path, time, {"v(det)": np.zeros(50)})
    with pytest.raises(MeasureError):
        sn.record(path, ("v(det)",), 3e-6, 10e-6)


def test_record_cut_mid_line_fails(tmp_path):
    path = tmp_path / "record.dat"
    write_record(path, np.linspace(0.0, 1e-6, 20), {"v(det)": np.ones(20)})
    path.write_text(path.read_text()[:-25])
    with pytest.raises(SimulationError):
        sn.record(path, ("v(det)",), 0.0, 1e-6)


def test_record_without_a_column_fails(tmp_path):
    path = tmp_path / "record.dat"
    write_record(path, np.linspace(0.0, 1e-6, 20), {"v(ref)": np.ones(20)})
    with pytest.raises(SimulationError):
        sn.record(path, ("v(det)",), 0.0, 1e-6)


def test_period_means_match_the_time_average():
    generator = np.random.default_rng(3)
    time = np.cumsum(generator.uniform(1e-12, 40e-12, 20000))
    value = np.sin(2 * math.pi * 3e6 * time) + generator.normal(0.0, 0.1, time.size)
    start, period = 20e-9, 62.5e-9
    means = sn.period_means(time, value, start, start + 5.5 * period, period)
    assert means.size == 5
    for index, mean in enumerate(means):
        window = start + index * period
        assert mean == pytest.approx(average(time, value, window, window + period), abs=1e-12)


def test_period_means_need_the_whole_window():
    time = np.linspace(0.0, 1e-6, 100)
    with pytest.raises(MeasureError):
        sn.period_means(time, time, 0.5e-6, 2e-6, 62.5e-9)
    with pytest.raises(MeasureError):
        sn.period_means(time, time, 0.5e-6, 0.52e-6, 62.5e-9)


def test_rms_of_a_sine_about_its_mean():
    time = np.linspace(0.0, 1e-6, 100001)
    value = 0.3 + 0.02 * np.sin(2 * math.pi * 30e6 * time)
    assert sn.rms(time, value, 0.1e-6, 0.9e-6) == pytest.approx(0.02 / math.sqrt(2.0), rel=1e-3)


def test_fluctuation_ignores_a_slow_settling():
    index = np.arange(200)
    settling = 0.05 - 0.01 * np.exp(-index / 300.0)
    assert sn.fluctuation(settling) < 1e-5
    noise = np.random.default_rng(5).normal(0.0, 1e-3, 200)
    assert sn.fluctuation(settling + noise) == pytest.approx(1e-3, rel=0.15)
    with pytest.raises(MeasureError):
        sn.fluctuation(np.zeros(5))


def test_shift_and_sigma_pool_the_seeds():
    quiet = np.linspace(-0.05, -0.048, 100)
    generator = np.random.default_rng(9)
    noisy = [quiet + 0.012 + generator.normal(0.0, 1.4e-3, 100) for _ in range(4)]
    shift, sigma = sn.shift_and_sigma(noisy, quiet)
    assert shift == pytest.approx(0.012, abs=0.5e-3)
    assert sigma == pytest.approx(1.4e-3, rel=0.1)


def test_shift_and_sigma_refuse_unequal_records():
    with pytest.raises(MeasureError):
        sn.shift_and_sigma([np.zeros(10)], np.zeros(11))
    with pytest.raises(MeasureError):
        sn.shift_and_sigma([], np.zeros(11))
    with pytest.raises(MeasureError):
        sn.shift_and_sigma([np.full(10, np.nan)], np.zeros(10))


def test_independent_samples_one_every_two_time_constants():
    corner = 292.6e3
    tau = 1.0 / (2.0 * math.pi * corner)
    assert sn.independent_samples(14e-6, corner) == pytest.approx(14e-6 / (2.0 * tau))
    with pytest.raises(ValueError):
        sn.independent_samples(1e-6, 0.0)
