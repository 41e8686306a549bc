import os
import re
import sys
from pathlib import Path

import numpy as np

from gotif.decode import decoded
from gotif.logic import if_hz
from gotif.oscillation import frequency, rising_crossings
from gotif.spice import read

PAIR_START = 8.2e-6
BIT_TIME = 5e-6
LO_WINDOW = 1e-6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = read(folder / "receiver.txt")
    time = wave["time"]
    level = vdd / 2

    # word and done as the analog side sees them, just before the pair
    before = time.searchsorted(PAIR_START)
    word = sum(int(wave[f"v(xdut.word{bit})"][before] > level) << bit for bit in range(4))
    if wave["v(done)"][before] < level:
        sys.exit("done is low when the pair starts")
    releases = rising_crossings(time, wave["v(rst_n)"], level)
    if releases.size != 1:
        sys.exit(f"rst_n rises {releases.size} times, once expected")
    dones = rising_crossings(time, wave["v(done)"], level)
    dones = dones[dones > releases[0]]
    if dones.size != 1 or np.any(wave["v(done)"][time > dones[0] + 1e-9] < level):
        sys.exit(f"done rises {dones.size} times after reset, once expected")

    # lo in the last microsecond of the '0' bit
    end = PAIR_START + 2 * BIT_TIME
    f_lo = frequency(time, wave["v(xdut.xcore.lo_ck)"], end - LO_WINDOW, end, level)

    cpu = re.search(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", (folder / "run.log").read_text(), re.M)
    if not cpu:
        sys.exit("the simulator's log holds no analysis time")

    print(f"word = {word}")
    print(f"settle_us = {(dones[0] - releases[0]) * 1e6:.3f}")
    print(f"if_mhz = {if_hz(f_lo) / 1e6:.3f}")
    print(f"decoded = {decoded(time, wave['v(data_out)'], wave['v(clk)'], vdd, PAIR_START)}")
    print(f"cpu_s = {float(cpu.group(1)):.0f}")


if __name__ == "__main__":
    main()
