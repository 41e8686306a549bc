import json
import math
import re
import shutil
import subprocess
from pathlib import Path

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

