import os
from pathlib import Path

from gotif.calibration import held_word, settling
from gotif.logic import if_hz
from gotif.oscillation import frequency
from gotif.spice import read

STOP = 9e-6
TAIL = 1e-6
BITS = 4


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = read(folder / "calibration.txt")
    time = wave["time"]

    release, done = settling(time, wave["v(rst_n)"], wave["v(done)"], vdd / 2, STOP, TAIL)
    word = held_word(time, [wave[f"v(word{bit})"] for bit in range(BITS)], vdd, STOP - TAIL, STOP)

    # lo over the last microsecond, written at full resolution
    tail = read(folder / "calibration_lo.txt")
    f_lo = frequency(tail["time"], tail["lo_ck"], STOP - TAIL, STOP, vdd / 2)

    print(f"settle_us = {(done - release) * 1e6:.3f}")
    print(f"word = {word}")
    print(f"f_lo_mhz = {f_lo / 1e6:.3f}")
    print(f"if_mhz = {if_hz(f_lo) / 1e6:.3f}")


if __name__ == "__main__":
    main()
