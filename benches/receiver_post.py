import os
import sys
from pathlib import Path

from gotif.calibration import held_word, settling
from gotif.decode import decoded
from gotif.logic import if_hz
from gotif.oscillation import frequency
from gotif.spice import analysis_time, read
from gotif.waveform import level_at

PAIR_START = 7.8e-6
BIT_TIME = 5e-6
LO_WINDOW = 1e-6
BITS = 4


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = vdd / 2
    wave = read(folder / "receiver.txt")
    time = wave["time"]
    end = PAIR_START + 2 * BIT_TIME

    # search done before the pair, and the word held over it
    release, done = settling(time, wave["v(rst_n)"], wave["v(done)"], level, end, end - PAIR_START)
    if level_at(time, wave["v(done)"], PAIR_START) < level:
        sys.exit("done is low when the pair starts")
    word = held_word(time, [wave[f"v(xdut.word{bit})"] for bit in range(BITS)], vdd, PAIR_START, end)

    # lo in the last microsecond of the '0' bit
    f_lo = frequency(time, wave["v(xdut.xcore.lo_ck)"], end - LO_WINDOW, end, level)
    cpu = analysis_time((folder / "run.log").read_text())

    print(f"word = {word}")
    print(f"settle_us = {(done - release) * 1e6:.3f}")
    print(f"if_mhz = {if_hz(f_lo) / 1e6:.3f}")
    print(f"decoded = {decoded(time, wave['v(data_out)'], wave['v(clk)'], vdd, PAIR_START)}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
