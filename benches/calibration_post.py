import os
import sys
from pathlib import Path

from gotif.calibration import (enable_window, end_stop, held_word, pin_words, search_division, search_trials,
                               settling)
from gotif.logic import if_hz
from gotif.oscillation import frequency
from gotif.spice import analysis_time, read
from gotif.waveform import MeasureError, average, level_at

STOP = 8.2e-6
TAIL = 0.5e-6
BITS = 4
BLOCKS = ["bias", "mixer", "oscillator", "prescaler", "if_amplifier", "envelope_detector", "comparator"]

# prescaler start after enable, enable against done at the pins
START_DELAY = 100e-9
PIN_SKEW = 5e-9
IDLE_SETTLE = 200e-9

# A trial word is held for 27 clock cycles, a glitch between two words for well under 1 ns.
WORD_HOLD = 20e-9

# The bias lines must sit within this fraction of their idle values when reset is released.
BIAS_TOLERANCE = 0.02


def measure(folder, vdd):
    level = vdd / 2
    wave = read(folder / "calibration.txt")
    time = wave["time"]
    lines = [wave[f"v(word{bit})"] for bit in range(BITS)]

    release, done = settling(time, wave["v(rst_n)"], wave["v(done)"], level, STOP, TAIL)
    word = held_word(time, lines, vdd, STOP - TAIL, STOP)
    trials = search_trials(pin_words(time, lines, vdd, release, STOP, WORD_HOLD), word)

    # lo, prescaler, bias and currents at full resolution
    full = read(folder / "calibration_lo.txt")
    full_time = full["time"]
    idle = (done + IDLE_SETTLE, STOP)
    f_lo = frequency(full_time, full["v(xdut.lo_ck)"], *idle, level)
    enabled, disabled = enable_window(full_time, full["v(enable)"], level, release, done, PIN_SKEW)
    ratios = search_division(full_time, full["v(xdut.lo_ck)"], full["v(lo_div)"], level, enabled, disabled,
                             START_DELAY, PIN_SKEW, IDLE_SETTLE)
    search_current = average(full_time, full["i(vsupply_prescaler)"], enabled + START_DELAY, disabled)

    # bias lines at the release, nmos line against ground and pmos line against vdd
    errors = []
    for name, rail in (("vbn", 0.0), ("vbp", vdd)):
        values = full[f"v(xdut.{name})"]
        settled = abs(average(full_time, values, *idle) - rail)
        errors.append(abs(abs(level_at(full_time, values, release) - rail) - settled) / settled)
    if max(errors) > BIAS_TOLERANCE:
        raise MeasureError(f"bias lines {100 * max(errors):.2f}% from their idle values at the release")

    figures = {
        "settle_us": f"{(done - release) * 1e6:.3f}",
        "release_us": f"{release * 1e6:.3f}",
        "word": f"{word}",
        "end_stop": f"{end_stop(trials)}",
        "passed_trials": f"{sum(passed for _, passed in trials)}",
        "f_lo_mhz": f"{f_lo / 1e6:.3f}",
        "if_mhz": f"{if_hz(f_lo) / 1e6:.3f}",
        "bias_error_pct": f"{100 * max(errors):.3f}",
        "prescaler_periods": f"{ratios.size}",
        "prescaler_search_ua": f"{search_current * 1e6:.3f}",
        "supply_ua": f"{-average(full_time, full['i(vsupply)'], *idle) * 1e6:.2f}",
    }
    for block in BLOCKS:
        current = average(full_time, full[f"i(vsupply_{block})"], *idle)
        if block == "prescaler":
            figures["prescaler_na"] = f"{current * 1e9:.1f}"
        else:
            figures[f"{block}_ua"] = f"{current * 1e6:.3f}"
    figures["cpu_s"] = f"{analysis_time((folder / 'run.log').read_text()):.0f}"
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        figures = measure(folder, vdd)
    except MeasureError as error:
        sys.exit(f"calibration: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
