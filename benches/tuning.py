import csv
import os
import resource
import sys
from pathlib import Path

from gotif import spice, tuning
from gotif.logic import if_hz, search
from gotif.oscillation import startup_time
from gotif.waveform import average

ROOT = Path(__file__).resolve().parents[1]
RAMP = 2e-9
POWER_UP_STOP = tuning.HOLD
TAIL = 100e-9
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

DECK = """* tuning, {title}
.include "{header}"
.include "{netlist}"
.include "{cells}"
.include "{root}/benches/rf_match.spice"

* supply with a real edge, bench reference
vsupply supply 0 pwl(0 0 {ramp} {{vdd}})
rsupply supply vdd 0.5
iref vdd iref {{iref}}
xbias iref vbn vbp vdd 0 bias
voscillator vdd vdd_osc 0

* word from the logic's output cells
{word}
xword0 word0 word0_in vdd 0 sg13g2_buf_1
xword1 word1 word1_in vdd 0 sg13g2_buf_1
xword2 word2 word2_in vdd 0 sg13g2_buf_1
xword3 word3 word3_in vdd 0 sg13g2_buf_1

xdut word0 word1 word2 word3 lo_p lo_n lo_ck vbn vbp vdd_osc 0 oscillator

* lo loads as in the top level, the rf input terminated through the match
xmixer rf_in lo_p lo_n if_p if_n vbn vbp vdd 0 mixer
xmatch 0 rf_in 0 rf_match
* The ring sits behind the lo buffer, so one kit cell stands in for the prescaler's clock input,
* which keeps its 42 devices out of every tuning run.
xprescaler prescaler lo_ck vdd 0 sg13g2_buf_1

* wire estimates
cw_lo_p lo_p 0 8f
cw_lo_n lo_n 0 8f
cw_lo_ck lo_ck 0 5f
cw_if_p if_p 0 5f
cw_if_n if_n 0 5f
cw_rf rf_in 0 10f
cw_prescaler prescaler 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {stop} 0 50p
wrdata {title}.dat v(lo_p) v(lo_n) i(voscillator)
.endc
.end
"""


def simulate(folder, title, word, stop, header=None):
    header = header or os.environ["SIGNOFF_HEADER"]
    deck = DECK.format(title=title, header=header, netlist=os.environ["SIGNOFF_NETLIST"], cells=STANDARD_CELLS,
                       root=ROOT, ramp=RAMP, word=word, stop=stop)
    spice.run(deck, folder, title, [f"{title}.dat"])
    columns = spice.read(folder / f"{title}.dat")
    return columns["time"], columns["v(lo_p)"] - columns["v(lo_n)"], columns["i(voscillator)"]


def tied(code):
    return "\n".join(f"rword{bit} word{bit}_in {'vdd' if code >> bit & 1 else 0} 1" for bit in range(tuning.BITS))


def stepped():
    sources = []
    for bit in range(tuning.BITS):
        text = " ".join(f"{time:.6g} {{vdd*{level}}}" for time, level in tuning.bit_steps(bit))
        sources.append(f"vword{bit} word{bit}_in 0 pwl({text})")
    return "\n".join(sources)


def stepped_run(folder, title="stepped", header=None):
    """Power-up at word 0, held, then one continuous run through the other words."""
    return simulate(folder, title, stepped(), tuning.stop_time(), header)


def word_frequencies(folder, title="stepped", header=None):
    t, lo, _ = stepped_run(folder, title, header)
    return tuning.word_frequencies(t, lo)


def write_frequencies(path, frequencies):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["word", "frequency_mhz"])
        writer.writerows((code, f"{value / 1e6:.3f}") for code, value in enumerate(frequencies))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # word 0 from power-up opens the stepped run, word 15 gets a power-up run of its own
    # Start-up is a row of the corners only, so a mismatch sample skips the word-15 run.
    t, lo, current = stepped_run(folder)
    frequencies = tuning.word_frequencies(t, lo)
    startups = [startup_time(t, lo, POWER_UP_STOP, tail=TAIL)]
    supply = average(t, current, POWER_UP_STOP - TAIL, POWER_UP_STOP)
    if not os.environ.get("SIGNOFF_SEED"):
        t, lo, _ = simulate(folder, f"power_up_word{tuning.WORDS - 1}", tied(tuning.WORDS - 1), POWER_UP_STOP)
        startups.append(startup_time(t, lo, POWER_UP_STOP, tail=TAIL))
    write_frequencies(folder / "frequencies.csv", frequencies)

    monotonic, step = tuning.tuning_figures(frequencies)
    word = search(frequencies)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"startup_ns = {max(startups) * 1e9:.2f}")
    for code in (0, 8, 15):
        print(f"f_word{code}_mhz = {frequencies[code] / 1e6:.3f}")
    print(f"max_step_mhz = {step / 1e6:.3f}")
    print(f"monotonic = {monotonic}")
    print(f"word = {word}")
    print(f"if_mhz = {if_hz(frequencies[word]) / 1e6:.3f}")
    print(f"supply_ua = {supply * 1e6:.2f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    print("frequencies_mhz: " + " ".join(f"{value / 1e6:.2f}" for value in frequencies), file=sys.stderr)


if __name__ == "__main__":
    main()
