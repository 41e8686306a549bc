import os
import sys
from pathlib import Path

from gotif.prescaler import chirp_division_hz
from gotif.spice import analysis_time, read
from gotif.waveform import MeasureError

CHIRP_START = 50e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = read(folder / "prescaler.txt")
    try:
        highest = chirp_division_hz(wave["time"], wave["v(lo_ck)"], wave["v(lo_div)"], vdd / 2, CHIRP_START)
    except MeasureError as error:
        sys.exit(f"prescaler: {error}")
    cpu = analysis_time((folder / "run.log").read_text())

    print(f"max_div_mhz = {highest / 1e6:.0f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
