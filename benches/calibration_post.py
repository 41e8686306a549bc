import os
import sys
from pathlib import Path

from gotif.calibration import enable_window, held_word, highest_division_hz, search_division, settling
from gotif.logic import PRESCALE, if_hz
from gotif.oscillation import frequency
from gotif.spice import analysis_time, read
from gotif.waveform import MeasureError, average, rising_crossings

STOP = 9e-6
TAIL = 1e-6
BITS = 4
CHIRP_START = 1e-6

# The test copy must divide by 8 at 1.5 times the fastest LO of any corner, crossing and seed.
FASTEST_LO_HZ = 620e6
TOGGLE_MARGIN = 1.5

# prescaler start after enable, enable against done at the pins
START_DELAY = 100e-9
PIN_SKEW = 5e-9
IDLE_SETTLE = 200e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = vdd / 2
    wave = read(folder / "calibration.txt")
    time = wave["time"]

    release, done = settling(time, wave["v(rst_n)"], wave["v(done)"], level, STOP, TAIL)
    word = held_word(time, [wave[f"v(word{bit})"] for bit in range(BITS)], vdd, STOP - TAIL, STOP)

    # lo, prescaler and chirp at full resolution
    full = read(folder / "calibration_lo.txt")
    full_time = full["time"]
    f_lo = frequency(full_time, full["v(lo_ck)"], STOP - TAIL, STOP, level)
    enabled, disabled = enable_window(full_time, full["v(enable)"], level, release, done, PIN_SKEW)
    ratios = search_division(full_time, full["v(lo_ck)"], full["v(lo_div)"], level, enabled, disabled,
                             START_DELAY, PIN_SKEW, IDLE_SETTLE)
    search_current = average(full_time, full["i(vmeter_pre)"], enabled + START_DELAY, disabled)
    idle_current = average(full_time, full["i(vmeter_pre)"], disabled + IDLE_SETTLE, STOP)

    # test copy under the chirp
    chirp = rising_crossings(full_time, full["v(chirp_ck)"], level)
    chirp_divided = rising_crossings(full_time, full["v(chirp_div)"], level)
    try:
        highest = highest_division_hz(chirp[chirp > CHIRP_START], chirp_divided[chirp_divided > CHIRP_START])
    except MeasureError as error:
        sys.exit(f"prescaler test copy: {error}")
    if highest < TOGGLE_MARGIN * FASTEST_LO_HZ:
        sys.exit(f"the prescaler test copy divides by {PRESCALE} only up to {highest / 1e6:.0f} MHz")
    cpu = analysis_time((folder / "run.log").read_text())

    print(f"settle_us = {(done - release) * 1e6:.3f}")
    print(f"word = {word}")
    print(f"f_lo_mhz = {f_lo / 1e6:.3f}")
    print(f"if_mhz = {if_hz(f_lo) / 1e6:.3f}")
    print(f"prescaler_periods = {ratios.size}")
    print(f"prescaler_search_ua = {search_current * 1e6:.3f}")
    print(f"prescaler_idle_na = {idle_current * 1e9:.3f}")
    print(f"prescaler_max_mhz = {highest / 1e6:.0f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
