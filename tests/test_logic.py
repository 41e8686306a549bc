import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gotif import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = sorted((ROOT / "tests" / "cases").glob("*.json"))
SEARCH_CYCLES = 118
ENABLE_CYCLE = 3


def load(path):
    case = json.loads(path.read_text())
    assert len(case["frequencies_hz"]) == logic.WORDS
    return case


@pytest.fixture(scope="session")
def testbench(tmp_path_factory):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not installed"
    folder = tmp_path_factory.mktemp("rtl")
    image = folder / "calibration_tb.vvp"
    subprocess.run(
        [iverilog, "-g2012", "-Wall", "-o", str(image),
         str(ROOT / "rtl" / "calibration.sv"), str(ROOT / "tests" / "calibration_tb.sv")],
        check=True, cwd=folder,
    )
    return image


def run_rtl(image, case, folder):
    vector = folder / "vector.txt"
    values = [repr(case["phase"])] + [repr(float(f)) for f in case["frequencies_hz"]]
    vector.write_text(" ".join(values) + "\n")
    result = subprocess.run(
        [shutil.which("vvp"), "-n", str(image), f"+vectors={vector}"],
        capture_output=True, text=True, cwd=folder, timeout=120,
    )
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("path", CASES, ids=[p.stem for p in CASES])
def test_model_on_vector(path):
    case = load(path)
    trace = logic.steps(case["frequencies_hz"], case["phase"])
    assert [trial for trial, _ in trace] == case["trials"]
    assert [counted for _, counted in trace] == case["counts"]
    assert logic.search(case["frequencies_hz"], case["phase"]) == case["word"]


@pytest.mark.parametrize("path", CASES, ids=[p.stem for p in CASES])
def test_rtl_on_vector(path, testbench, tmp_path):
    case = load(path)
    output = run_rtl(testbench, case, tmp_path)
    assert "error" not in output, output
    assert re.search(r"^failures 0$", output, re.M), output
    assert re.search(r"^unknown_outputs 0$", output, re.M), output

    steps = [tuple(map(int, m)) for m in re.findall(r"^step (\d+) (\d+)$", output, re.M)]
    assert steps == list(zip(case["trials"], case["counts"])), output

    done = re.search(r"^done (\d+) (\d+)$", output, re.M)
    assert done, output
    assert int(done.group(1)) == SEARCH_CYCLES
    assert int(done.group(2)) == case["word"]

    # prescaler enabled from the first cycle after the reset synchroniser until done
    enable = re.search(r"^enable (-?\d+) (-?\d+)$", output, re.M)
    assert enable, output
    assert (int(enable.group(1)), int(enable.group(2))) == (ENABLE_CYCLE, SEARCH_CYCLES)

    final = re.search(r"^final (\d+)$", output, re.M)
    assert final and int(final.group(1)) == case["word"], output


def test_count_at_threshold():
    # 371.2 MHz is exactly 58 LO/8 periods in the window
    assert logic.count(371.2e6) == 58
    assert logic.count(371.1e6) == 57
    assert logic.count(364.8e6, 0.5) == 57
    assert logic.count(365.0e6, 0.99) == 58
    assert logic.count(2e9) == logic.COUNT_MAX


def test_search_keeps_largest_passing_word():
    bank = [380e6 - 2e6 * word for word in range(16)]
    passing = [word for word in range(16) if logic.count(bank[word]) >= logic.THRESHOLD]
    assert logic.search(bank) == max(passing) == 4


def test_search_on_rising_bank_ends_at_zero():
    # the search assumes frequency falls with the word; a rising bank fails every trial
    bank = [350e6 + 2e6 * word for word in range(16)]
    assert logic.count(bank[15]) >= logic.THRESHOLD
    assert logic.search(bank) == 0


def test_if_both_sides():
    assert logic.if_hz(370e6) == pytest.approx(38e6)
    assert logic.if_hz(440e6) == pytest.approx(32e6)


@pytest.mark.parametrize("bank", [
    [400e6] * 15,
    [400e6] * 17,
    [400e6] * 15 + [0.0],
    [400e6] * 15 + [-1e6],
    [400e6] * 15 + [math.nan],
    "0123456789abcdef",
])
def test_search_rejects_bad_bank(bank):
    with pytest.raises(ValueError):
        logic.search(bank)


@pytest.mark.parametrize("phase", [-0.1, 1.0, math.nan])
def test_count_rejects_bad_phase(phase):
    with pytest.raises(ValueError):
        logic.count(400e6, phase)


@pytest.mark.parametrize("frequency", [0.0, -400e6, math.inf])
def test_rejects_bad_frequency(frequency):
    with pytest.raises(ValueError):
        logic.count(frequency)
    with pytest.raises(ValueError):
        logic.if_hz(frequency)


def chirp_edges(start_hz, rate_hz_per_s, count):
    """Rising edges of an LO whose frequency rises linearly with time."""
    cycles = np.arange(count, dtype=float)
    return (-start_hz + np.sqrt(start_hz**2 + 2 * rate_hz_per_s * cycles)) / rate_hz_per_s


def test_division_at_a_fixed_frequency():
    lo = np.arange(400) / 500e6
    divided = lo[3::8] + 0.3e-9
    edges, ratios = logic.division_ratios(lo, divided)
    assert np.allclose(ratios, 8.0)
    assert logic.highest_division_hz(lo, divided) == pytest.approx(500e6, rel=1e-9)


def test_division_across_a_frequency_step():
    # 370 MHz, then 400 MHz from edge 200, as at a word change
    lo = np.concatenate((np.arange(200) / 370e6, 199 / 370e6 + np.arange(1, 200) / 400e6))
    _, ratios = logic.division_ratios(lo, lo[5::8] + 0.5e-9)
    assert np.allclose(ratios, 8.0, atol=0.05)
    assert np.all(np.abs(ratios - 8.0) < logic.DIVISION_TOLERANCE)


def test_highest_division_stops_at_first_miss():
    lo = chirp_edges(300e6, 1e16, 4000)
    good = lo[:2000:8]
    # past edge 2000 the divider swallows one edge in each period, a ratio of 9
    late = lo[2009::9]
    highest = logic.highest_division_hz(lo, np.concatenate((good, late)) + 0.1e-9)
    frequency_at_2000 = np.sqrt(300e6**2 + 2 * 1e16 * 2000)
    assert highest == pytest.approx(frequency_at_2000, rel=0.01)
    assert highest < logic.highest_division_hz(lo, lo[::8] + 0.1e-9)


@pytest.mark.parametrize("step", [4, 7, 9, 16])
def test_highest_division_rejects_wrong_ratio(step):
    lo = np.arange(400) / 500e6
    with pytest.raises(ValueError):
        logic.highest_division_hz(lo, lo[::step] + 0.1e-9)


def test_highest_division_rejects_swapped_edges():
    lo = np.arange(400) / 500e6
    with pytest.raises(ValueError):
        logic.highest_division_hz(lo[::8], lo)


@pytest.mark.parametrize("divided", [
    np.array([]),
    np.array([1e-9]),
    np.array([2e-9, 1e-9, 3e-9]),
    np.array([1e-9, np.nan, 3e-9]),
    np.arange(40) / 500e6 + 1e-6,
])
def test_division_rejects_missing_or_garbled_edges(divided):
    lo = np.arange(400) / 500e6
    with pytest.raises(ValueError):
        logic.division_ratios(lo, divided)
