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
PAIR_END = PAIR_START + 2 * BIT_TIME
# A second pair, where a row asks for one at the corner, follows the first in the same run, so
# that it needs no power-up of its own. Its word is loaded when the first pair ends, and the
# gap holds the microsecond of '0' that the decision rule reads before a pair; the LO settles
# on a new word within a few periods, and the chain has recovered from the '0' bit by then.
GAP = 1.5e-6
SECOND_START = PAIR_END + GAP
STOP_ONE = PAIR_END + 50e-9
STOP_TWO = SECOND_START + 2 * BIT_TIME + 50e-9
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

DECK = """* reception, {title}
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

* word from the logic's output cells, inputs on the rails or switched when a second pair needs another word
{word_cells}

* rf generator behind 50 ohm, ook envelope in volts of emf with 20 ns edges
venvelope envelope 0 pwl({envelope})
brf rf_emf 0 v = v(envelope) * sin(2*3.141592653589793*{rf:g}*time)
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


def pair_points(start, amplitude):
    """PWL points of a 1-0 pair's envelope from START, in volts of emf."""
    return [(start, 0.0), (start + 20e-9, amplitude), (start + BIT_TIME, amplitude), (start + BIT_TIME + 20e-9, 0.0)]


def word_cell(bit, word, second_word):
    """The logic's output cell for one bit, its input switched at the end of the first pair when the bit changes."""
    first, second = word >> bit & 1, second_word >> bit & 1
    if first == second:
        return f"xword{bit} word{bit} {'vdd' if first else 0} vdd 0 sg13g2_buf_1"
    level = {0: "0", 1: "{vdd}"}
    ramp = "0 0 100n {vdd}" if first else "0 0"
    source = f"vword{bit} word{bit}_in 0 pwl({ramp} {PAIR_END:g} {level[first]} {PAIR_END + 1e-9:g} {level[second]})"
    return f"{source}\nxword{bit} word{bit} word{bit}_in vdd 0 sg13g2_buf_1"


def receiver_deck(word, dbm, step=50e-12, second=None):
    """The receiver deck with a 1-0 pair at DBM, and a second pair (dbm, word) after it when SECOND is given."""
    meters = "\n".join(f"vsupply_{block} vdd {pin} 0" for block, pin in BLOCKS.items())
    second_word = word if second is None else second[1]
    word_cells = "\n".join(word_cell(bit, word, second_word) for bit in range(BITS))
    points = [(0.0, 0.0)] + pair_points(PAIR_START, emf_amplitude(dbm))
    title = f"{dbm:g} dbm 1-0 pair with word {word}"
    if second is not None:
        points += pair_points(SECOND_START, emf_amplitude(second[0]))
        title += f", then {second[0]:g} dbm with word {second[1]}"
    envelope = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    word_wires = "\n".join(f"cw_word{bit} word{bit} 0 5f" for bit in range(BITS))
    currents = " ".join(f"i(vsupply_{block})" for block in BLOCKS)
    vectors = f"v(data_out) v(clk) v(xdut.lo_ck) v(xdut.out_p) v(xdut.out_n) v(xdut.det) v(xdut.ref) i(vsupply) {currents}"
    return DECK.format(
        title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        cells=tuning.STANDARD_CELLS, root=ROOT, meters=meters, word_cells=word_cells, word_wires=word_wires,
        envelope=envelope, rf=RF_HZ, supplies=" ".join(BLOCKS.values()), vectors=vectors,
        stop=STOP_ONE if second is None else STOP_TWO, step=step)


def pair_levels(time, wave, start):
    """Threshold over the last four clock periods before the pair that starts at START, and its step late in the '1'."""
    return detector_levels(time, wave["v(xdut.det)"], wave["v(xdut.ref)"], (start - 4 * CLOCK_PERIOD, start),
                           (start + 0.8 * BIT_TIME, start + BIT_TIME))


def second_pair(text):
    """NAME:CORNERS:DBM:WORD, a second pair at the listed corners, for example strong:tt:-30:search."""
    try:
        name, corners, dbm, word = text.split(":")
        dbm = float(dbm)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not NAME:CORNERS:DBM:WORD") from None
    if not re.fullmatch(r"[a-z]+", name) or word not in ("search", "edge") or not corners:
        raise argparse.ArgumentTypeError(f"{text}: name in lower-case letters, word search or edge")
    return name, corners.split(","), dbm, word


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dbm", type=float, default=-50.0, help="available input power of the pair")
    parser.add_argument("--max-step", type=spice_time, default=50e-12, help="largest transient step, for example 25p")
    parser.add_argument("--word", choices=("search", "edge"), default="search",
                        help="the word the search finds, or the one whose IF lies nearest the top of the band")
    parser.add_argument("--then", type=second_pair, action="append", default=[], metavar="NAME:CORNERS:DBM:WORD",
                        help="a second pair after the first at the listed corners, printed as NAME_decoded and more")
    options = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    seconds = [entry for entry in options.then if corner in entry[1]]
    if len(seconds) > 1:
        sys.exit(f"reception: {len(seconds)} second pairs at {corner}, one at most")

    frequencies = tuning.word_frequencies(folder)
    words = {"search": search(frequencies), "edge": None}
    if options.word == "edge" or any(entry[3] == "edge" for entry in seconds):
        words["edge"] = edge_word(frequencies, RF_HZ, IF_LOW, IF_HIGH)
    word = words[options.word]
    second = (seconds[0][2], words[seconds[0][3]]) if seconds else None

    static = static_threshold(folder)
    spice.run(receiver_deck(word, options.dbm, options.max_step, second), folder, "reception", ["reception.dat"])
    wave = spice.read(folder / "reception.dat")
    time = wave["time"]
    pair = (PAIR_START, PAIR_END)

    try:
        f_lo = frequency(time, wave["v(xdut.lo_ck)"], *IDLE, vdd / 2)
        startup = startup_time(time, wave["v(xdut.lo_ck)"], IDLE[0], tail=STARTUP_TAIL)
        difference = wave["v(xdut.det)"] - wave["v(xdut.ref)"]
        settled = settling_time(time, difference, 0.0, THRESHOLD_WINDOW, SETTLE_TOLERANCE, CLOCK_PERIOD)
        threshold, step = pair_levels(time, wave, PAIR_START)
        ripple = tone_amplitude(time, wave["v(xdut.out_p)"] - wave["v(xdut.out_n)"], f_lo, *IDLE)
        if second is not None:
            f_lo_second = frequency(time, wave["v(xdut.lo_ck)"], PAIR_END + 0.2e-6, SECOND_START + 2 * BIT_TIME, vdd / 2)
            second_threshold, second_step = pair_levels(time, wave, SECOND_START)
            second_result = decoded(time, wave["v(data_out)"], wave["v(clk)"], vdd, SECOND_START, bit_time=BIT_TIME)
        result = decoded(time, wave["v(data_out)"], wave["v(clk)"], vdd, PAIR_START, bit_time=BIT_TIME)
    except MeasureError as error:
        sys.exit(f"reception: {error}")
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
    if second is not None:
        name = seconds[0][0]
        print(f"{name}_dbm = {second[0]:g}")
        print(f"{name}_word = {second[1]}")
        print(f"{name}_decoded = {second_result}")
        print(f"{name}_if_mhz = {if_hz(f_lo_second) / 1e6:.3f}")
        print(f"{name}_threshold_mv = {second_threshold * 1e3:.2f}")
        print(f"{name}_step_mv = {second_step * 1e3:.2f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    main()
