import os
import re
import sys
from pathlib import Path

import numpy as np

from gotif.decode import mean_current
from gotif.logic import DIVISION_TOLERANCE, PRESCALE, division_ratios, highest_division_hz, if_hz
from gotif.oscillation import frequency, rising_crossings
from gotif.spice import read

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


def falling_crossings(time, values, level):
    return rising_crossings(time, -values, -level)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = read(folder / "calibration.txt")
    time = wave["time"]
    level = vdd / 2
    if time[-1] < STOP * (1 - 1e-6):
        sys.exit(f"the run stops at {time[-1]:g} s, before {STOP:g} s")

    # reset release to done, as the pins see them
    releases = rising_crossings(time, wave["v(rst_n)"], level)
    if releases.size != 1:
        sys.exit(f"rst_n rises {releases.size} times, once expected")
    rises = rising_crossings(time, wave["v(done)"], level)
    rises = rises[rises > releases[0]]
    if rises.size == 0:
        sys.exit("done never rises after reset")
    done = rises[0]
    if np.any(wave["v(done)"][time > done + 1e-9] < level):
        sys.exit("done falls again after it rose")
    if done > STOP - TAIL:
        sys.exit(f"done rises at {done * 1e6:.3f} us, inside the last microsecond")

    # final word, steady over the tail
    tail = time >= STOP - TAIL
    bits = [wave[f"v(word{bit})"][tail] for bit in range(BITS)]
    if any(np.any(np.abs(values - values[0]) > level) or abs(values[0] - level) < 0.4 * vdd for values in bits):
        sys.exit("the word moves or sits between the rails after done")
    word = sum(int(values[0] > level) << bit for bit, values in enumerate(bits))

    full = read(folder / "calibration_lo.txt")
    full_time = full["time"]
    if full_time[0] > 0.0 or full_time[-1] < STOP * (1 - 1e-6):
        sys.exit("calibration_lo.txt does not cover the run")
    f_lo = frequency(full_time, full["v(lo_ck)"], STOP - TAIL, STOP, level)

    # prescaler enabled once, from the search's start until done
    enable_rises = rising_crossings(full_time, full["v(enable)"], level)
    enable_falls = falling_crossings(full_time, full["v(enable)"], level)
    if enable_rises.size != 1 or enable_falls.size != 1:
        sys.exit(f"enable rises {enable_rises.size} and falls {enable_falls.size} times, once each expected")
    enabled, disabled = enable_rises[0], enable_falls[0]
    if not releases[0] < enabled < disabled or abs(disabled - done) > PIN_SKEW:
        sys.exit(f"enable high from {enabled * 1e6:.3f} to {disabled * 1e6:.3f} us, done at {done * 1e6:.3f} us")

    # the real prescaler divides by exactly 8 through every window, and stops after done
    lo_edges = rising_crossings(full_time, full["v(lo_ck)"], level)
    divided_edges = rising_crossings(full_time, full["v(lo_div)"], level)
    searched = divided_edges[(divided_edges > enabled) & (divided_edges < disabled + PIN_SKEW)]
    if searched.size == 0 or searched[0] > enabled + START_DELAY:
        sys.exit("lo_div does not start within 100 ns of enable")
    if np.any(divided_edges > disabled + PIN_SKEW) or np.any(full["v(lo_div)"][full_time > disabled + IDLE_SETTLE] > level):
        sys.exit("lo_div moves after the prescaler is disabled")
    if np.any(divided_edges < enabled):
        sys.exit("lo_div rises before the prescaler is enabled")
    lo_searched = lo_edges[(lo_edges > enabled) & (lo_edges < disabled)]
    expected = lo_searched.size / PRESCALE
    if searched.size < expected - 2:
        sys.exit(f"{searched.size} lo_div edges in the search, about {expected:.0f} expected")
    _, ratios = division_ratios(lo_edges, searched)
    if np.any(np.abs(ratios - PRESCALE) > DIVISION_TOLERANCE):
        sys.exit(f"lo_div spans {ratios.min():.3f} to {ratios.max():.3f} LO cycles, {PRESCALE} expected")

    # prescaler supply while searching and after done
    current = full["i(vmeter_pre)"]
    search_current = mean_current(full_time, current, enabled + START_DELAY, disabled)
    idle_current = mean_current(full_time, current, disabled + IDLE_SETTLE, STOP)

    # test copy under the chirp
    chirp_edges = rising_crossings(full_time, full["v(chirp_ck)"], level)
    chirp_divided = rising_crossings(full_time, full["v(chirp_div)"], level)
    chirp_edges = chirp_edges[chirp_edges > CHIRP_START]
    chirp_divided = chirp_divided[chirp_divided > CHIRP_START]
    try:
        highest = highest_division_hz(chirp_edges, chirp_divided)
    except ValueError as error:
        sys.exit(f"prescaler test copy: {error}")
    if highest < TOGGLE_MARGIN * FASTEST_LO_HZ:
        sys.exit(f"the prescaler test copy divides by {PRESCALE} only up to {highest / 1e6:.0f} MHz")

    cpu = re.search(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", (folder / "run.log").read_text(), re.M)
    if not cpu:
        sys.exit("the simulator's log holds no analysis time")

    print(f"settle_us = {(done - releases[0]) * 1e6:.3f}")
    print(f"word = {word}")
    print(f"f_lo_mhz = {f_lo / 1e6:.3f}")
    print(f"if_mhz = {if_hz(f_lo) / 1e6:.3f}")
    print(f"prescaler_periods = {ratios.size}")
    print(f"prescaler_search_ua = {search_current * 1e6:.3f}")
    print(f"prescaler_idle_na = {idle_current * 1e9:.3f}")
    print(f"prescaler_max_mhz = {highest / 1e6:.0f}")
    print(f"cpu_s = {float(cpu.group(1)):.0f}")


if __name__ == "__main__":
    main()
