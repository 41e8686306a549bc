import argparse
import os
import re
import resource
import sys
from pathlib import Path

import tuning
from gotif import spice
from gotif.decode import decoded
from gotif.logic import RF_HZ, if_hz, search
from gotif.oscillation import frequency, startup_time
from gotif.reception import detector_levels, edge_word, emf_amplitude, settling_time, tone_amplitude
from gotif.waveform import MeasureError, average

ROOT = Path(__file__).resolve().parents[1]
BITS = 4
BIT_TIME = 5e-6
CLOCK_PERIOD = 62.5e-9

# The chain settles from power-up with a time constant of about 0.6 us, to within 1 mV by about
# 4 us at tt, so the pair waits for 4.5 us and the threshold is read over the last four clock
# periods before it. The ring has started by 1 us at every corner.
PAIR_START = 4.5e-6
THRESHOLD_WINDOW = (PAIR_START - 4 * CLOCK_PERIOD, PAIR_START)
IDLE = (1e-6, PAIR_START)
SETTLE_TOLERANCE = 1e-3
STOP = PAIR_START + 2 * BIT_TIME + 50e-9
LATE_ONE = (PAIR_START + 0.8 * BIT_TIME, PAIR_START + BIT_TIME)
STARTUP_TAIL = 200e-9
IF_LOW = 10e6
IF_HIGH = 50e6
BLOCKS = {
    "bias": "vdd_bias",
    "mixer": "vdd_mix",
    "oscillator": "vdd_osc",
    "prescaler": "vdd_pre",
    "if_amplifier": "vdd_if",
    "envelope_detector": "vdd_det",
    "comparator": "vdd_cmp",
}

DECK = """* reception, {dbm:g} dbm 1-0 pair with word {word}
.include "{header}"
.include "{netlist}"
.include "{cells}"
.include "{root}/circuits/gotif.spice"
.include "{root}/benches/rf_match.spice"

* supply, reference and clock
vsupply supply 0 pwl(0 0 100n {{vdd}})
rsupply supply vdd 0.5
iref vdd iref {{iref}}
vclock clock_source 0 pulse(0 {{vdd}} 50n 1n 1n 30.25n 62.5n)
rclock clock_source clk 50

* block supply meters
{meters}

* word from the logic's output cells, inputs tied to the rails
{word_cells}

* rf generator behind 50 ohm, ook envelope with 20 ns edges
venvelope envelope 0 pwl(0 0 {pair_start:g} 0 {one_rise:g} 1 {one_end:g} 1 {zero_fall:g} 0)
brf rf_emf 0 v = {amplitude:.6g} * v(envelope) * sin(2*3.141592653589793*{rf:g}*time)
xmatch rf_emf rf_in 0 rf_match

xdut rf_in iref clk word0 word1 word2 word3 enable lo_div data_out {supplies} 0 gotif_analog

* prescaler disabled after the search, logic cells as loads
xenable enable 0 vdd 0 sg13g2_buf_1
xdivided divided_cell lo_div vdd 0 sg13g2_buf_1
xdata data_cell data_out vdd 0 sg13g2_buf_1

* wire estimates
cw_divided_cell divided_cell 0 2f
cw_data_cell data_cell 0 2f
{word_wires}

.save {vectors}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {step:g}
wrdata reception.dat {vectors}
.endc
.end
"""


STATIC = """* static threshold, both lo gates held at vdd
.include "{header}"
.include "{netlist}"
.include "{root}/benches/rf_match.spice"

vsupply vdd 0 {{vdd}}
iref vdd iref {{iref}}
vclock clk 0 0
xmatch 0 rf_in 0 rf_match

* The switch pair shares the tail current with both gates high, as it does on average while
* the ring runs, so the chain sits at the operating point the settled threshold is read at.
xbias iref vbn vbp vdd 0 bias
xmix rf_in vdd vdd if_p if_n vbn vbp vdd 0 mixer
xif if_p if_n out_p out_n out_p out_n vbn vbp 0 vdd 0 if_amplifier
xdet out_p out_n det ref vbn vbp vdd 0 envelope_detector
xcmp det ref clk data_out vbn vbp vdd 0 comparator

* wire estimates as in the top level
cw_if_p if_p 0 5f
cw_if_n if_n 0 5f
cw_out_p out_p 0 5f
cw_out_n out_n 0 5f
cw_det det 0 3f
cw_ref ref 0 3f
cw_rf rf_in 0 10f
cload_data data_out 0 10f

.control
set num_threads=1
op
let threshold_static_mv = 1000 * (v(ref) - v(det))
print threshold_static_mv
.endc
.end
"""


def static_threshold(folder):
    """Threshold of the chain at its operating point with both LO gates held at vdd, in volts."""
    deck = STATIC.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT)
    log = spice.run(deck, folder, "static")
    found = re.findall(r"^threshold_static_mv = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise spice.SimulationError(f"static: {len(found)} thresholds in the log, one expected")
    return float(found[0]) * 1e-3


def spice_time(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    value = float(text[:-1]) * scale[text[-1]] if text[-1:] in scale else float(text)
    if not 0 < value <= 1e-9:
        raise argparse.ArgumentTypeError(f"step {text} is outside (0, 1n]")
    return value


def receiver_deck(word, dbm, step=50e-12):
    meters = "\n".join(f"vsupply_{block} vdd {pin} 0" for block, pin in BLOCKS.items())
    word_cells = "\n".join(f"xword{bit} word{bit} {'vdd' if word >> bit & 1 else 0} vdd 0 sg13g2_buf_1" for bit in range(BITS))
    word_wires = "\n".join(f"cw_word{bit} word{bit} 0 5f" for bit in range(BITS))
    currents = " ".join(f"i(vsupply_{block})" for block in BLOCKS)
    vectors = f"v(data_out) v(clk) v(xdut.lo_ck) v(xdut.out_p) v(xdut.out_n) v(xdut.det) v(xdut.ref) i(vsupply) {currents}"
    return DECK.format(
        dbm=dbm, word=word, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        cells=tuning.STANDARD_CELLS, root=ROOT, meters=meters, word_cells=word_cells, word_wires=word_wires,
        pair_start=PAIR_START, one_rise=PAIR_START + 20e-9, one_end=PAIR_START + BIT_TIME,
        zero_fall=PAIR_START + BIT_TIME + 20e-9, amplitude=emf_amplitude(dbm), rf=RF_HZ,
        supplies=" ".join(BLOCKS.values()), vectors=vectors, stop=STOP, step=step)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dbm", type=float, default=-50.0, help="available input power of the pair")
    parser.add_argument("--max-step", type=spice_time, default=50e-12, help="largest transient step, for example 25p")
    parser.add_argument("--word", choices=("search", "edge"), default="search",
                        help="the word the search finds, or the one whose IF lies nearest the top of the band")
    options = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    frequencies = tuning.word_frequencies(folder)
    word = search(frequencies) if options.word == "search" else edge_word(frequencies, RF_HZ, IF_LOW, IF_HIGH)

    static = static_threshold(folder)
    spice.run(receiver_deck(word, options.dbm, options.max_step), folder, "reception", ["reception.dat"])
    wave = spice.read(folder / "reception.dat")
    time = wave["time"]
    pair = (PAIR_START, PAIR_START + 2 * BIT_TIME)

    try:
        f_lo = frequency(time, wave["v(xdut.lo_ck)"], *IDLE, vdd / 2)
        startup = startup_time(time, wave["v(xdut.lo_ck)"], IDLE[0], tail=STARTUP_TAIL)
        difference = wave["v(xdut.det)"] - wave["v(xdut.ref)"]
        settled = settling_time(time, difference, 0.0, THRESHOLD_WINDOW, SETTLE_TOLERANCE, CLOCK_PERIOD)
        threshold, step = detector_levels(time, wave["v(xdut.det)"], wave["v(xdut.ref)"], THRESHOLD_WINDOW, LATE_ONE)
        ripple = tone_amplitude(time, wave["v(xdut.out_p)"] - wave["v(xdut.out_n)"], f_lo, *IDLE)
    except MeasureError as error:
        sys.exit(f"reception: {error}")
    result = decoded(time, wave["v(data_out)"], wave["v(clk)"], vdd, PAIR_START, bit_time=BIT_TIME)
    supply = average(time, -wave["i(vsupply)"], *pair)
    blocks = {block: average(time, wave[f"i(vsupply_{block})"], *pair) for block in BLOCKS}
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"word = {word}")
    print(f"decoded = {result}")
    print(f"supply_ua = {supply * 1e6:.2f}")
    for block, current in blocks.items():
        print(f"{block}_ua = {current * 1e6:.2f}")
    print(f"f_lo_mhz = {f_lo / 1e6:.3f}")
    print(f"if_mhz = {if_hz(f_lo) / 1e6:.3f}")
    print(f"lo_ripple_mv = {ripple * 1e3:.3f}")
    print(f"startup_ns = {startup * 1e9:.2f}")
    print(f"chain_settle_us = {settled * 1e6:.3f}")
    print(f"threshold_mv = {threshold * 1e3:.2f}")
    print(f"threshold_static_mv = {static * 1e3:.2f}")
    print(f"threshold_error_mv = {abs(threshold - static) * 1e3:.2f}")
    print(f"step_mv = {step * 1e3:.2f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
