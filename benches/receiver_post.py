import os
import sys
from pathlib import Path

from gotif.calibration import held_word
from gotif.decode import decoded
from gotif.spice import read
from gotif.waveform import level_at

PAIR_START = 10e-6
BITS = 4


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = read(folder / "receiver.txt")
    time = wave["time"]

    # word and done as the analog side sees them over the pair
    if level_at(time, wave["v(done)"], PAIR_START) < vdd / 2:
        sys.exit("done is low when the pair starts")
    word = held_word(time, [wave[f"v(xdut.word{bit})"] for bit in range(BITS)], vdd, PAIR_START, time[-1])

    print(f"word = {word}")
    print(f"decoded = {decoded(time, wave['v(data_out)'], wave['v(clk)'], vdd, PAIR_START)}")


if __name__ == "__main__":
    main()
