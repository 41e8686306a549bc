import os
import resource
from pathlib import Path

from gotif.corners import rewrite
from gotif.drift import IF_HIGH_HZ, IF_LOW_HZ, allowed, reference, slopes
from gotif.logic import if_hz, search
from tuning import word_frequencies, write_frequencies

CONDITIONS = {
    "cold_low": (0.0, 1.08),
    "hot_low": (85.0, 1.08),
    "cold_high": (0.0, 1.32),
    "hot_high": (85.0, 1.32),
    "typical": (27.0, 1.2),
}
CALIBRATIONS = ("cold_low", "hot_high")


def iref(temp):
    return reference(temp, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_IREF"]))


def header(folder, name, temp, vdd):
    text = rewrite(Path(os.environ["SIGNOFF_HEADER"]).read_text(), temp=temp, vdd=vdd, iref=iref(temp))
    path = folder / f"header_{name}.spice"
    path.write_text(text)
    return path


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # every word at every condition
    table = {}
    for name, (temp, vdd) in CONDITIONS.items():
        table[name] = word_frequencies(folder, f"stepped_{name}", header(folder, name, temp, vdd))
        write_frequencies(folder / f"frequencies_{name}.csv", table[name])

    # calibrate once, then hold the word
    held = []
    for calibration in CALIBRATIONS:
        word = search(table[calibration])
        print(f"word_{calibration} = {word}")
        for name in CONDITIONS:
            f_lo = table[name][word]
            held.append(if_hz(f_lo))
            print(f"f_{calibration}_at_{name}_mhz = {f_lo / 1e6:.2f}")
            print(f"if_{calibration}_at_{name}_mhz = {if_hz(f_lo) / 1e6:.2f}")

        per_c, per_v = slopes(table, word, CONDITIONS)
        f_calibrated = table[calibration][word]
        print(f"drift_{calibration}_mhz_per_c = {per_c:.4f}")
        print(f"drift_{calibration}_mhz_per_v = {per_v:.2f}")
        print(f"temp_change_{calibration}_c = {allowed(f_calibrated, per_c):.1f}")
        print(f"supply_change_{calibration}_mv = {allowed(f_calibrated, per_v) * 1e3:.0f}")

    print(f"if_min_mhz = {min(held) / 1e6:.2f}")
    print(f"if_max_mhz = {max(held) / 1e6:.2f}")
    print(f"in_band = {int(all(IF_LOW_HZ <= value <= IF_HIGH_HZ for value in held))}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
