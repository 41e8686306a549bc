import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

import model
import reception
import tuning
from gotif import spice
from gotif.agreement import staircase, step_error_db
from gotif.logic import RF_HZ, if_hz, search
from gotif.oscillation import frequency, startup_time
from gotif.reception import emf_amplitude
from gotif.waveform import MeasureError
from gotif.zero_level import EstimateError

ROOT = Path(__file__).resolve().parents[1]
BITS = 4
CLOCK_PERIOD = reception.CLOCK_PERIOD
EDGE = 20e-9
HIGH_DBM = -50.0
# No level from -78 to -70 dBm is in the detector's square law at tt, ss_cold or ss_hot: 3 dB
# more raised the step only 1.56 to 1.73 times from -78 dBm. -78 dBm is the least compressed,
# and its step of 24 to 40 mV stands far clear of the 1 mV that the numerical content leaves.
LOW_DBM = -78.0

# The chain starts from its operating point, but the ring's first edges drive the IF output to
# its limits for about 20 ns and kick det - ref by 5 to 6 mV, which the post-detection low-pass
# sheds with its 0.55 us time constant, so the threshold is read after 1.5 us. Each step is read
# over the last four clock periods of its tone and must have settled within 1% before them. The
# weak tone holds 3.0 us: at ss_hot its 24 mV step was still 0.25 mV from its final value 2.29 us
# after it started, inside the read window of a 2.5 us tone. The strong tone's 1% bound is four
# times wider, and it settled within 2.1 us at tt, so it holds 2.5 us. Each tone has a copy of
# the chain of its own, through the same idle, and the copies run side by side, so the bench
# takes the weak tone's 4.5 us of wall time rather than 7 us for the two.
IDLE_END = 1.5e-6
DWELLS = {LOW_DBM: 3.0e-6, HIGH_DBM: 2.5e-6}
TONES = {"low": LOW_DBM, "high": HIGH_DBM}
THRESHOLD_TOLERANCE = 1e-3
STEP_SHARE = 0.01
STEP_FLOOR = 0.2e-3
STARTUP_STOP = 0.3e-6
STARTUP_TAIL = 100e-9

DECK = """* agreement, {title}
.include "{header}"
.include "{netlist}"
.include "{cells}"
.include "{root}/benches/rf_match.spice"

* supply, reference and clock
vsupply supply 0 {{vdd}}
rsupply supply vdd 0.5
iref vdd iref {{iref}}
vclock clock_source 0 pulse(0 {{vdd}} 50n 1n 1n 30.25n 62.5n)
rclock clock_source clk 50

* word and prescaler enable from the logic's output cells
{word_cells}
xenable enable 0 vdd 0 sg13g2_buf_1

* rf generator behind 50 ohm, envelope in volts of emf
venvelope envelope 0 pwl({envelope})
brf rf_emf 0 v = v(envelope) * sin(2*3.141592653589793*{rf:g}*time)
xmatch rf_emf rf_in 0 rf_match

* receive chain as the top level wires it
* The prescaler is stopped while receiving, so one kit cell stands in for its clock input, as
* in the tuning bench, and its 42 devices stay out of the run.
xbias iref vbn vbp vdd 0 bias
xosc word0 word1 word2 word3 lo_p lo_n lo_ck vbn vbp vdd 0 oscillator
xprescaler prescaler lo_ck vdd 0 sg13g2_buf_1
xmix rf_in lo_p lo_n if_p if_n vbn vbp vdd 0 mixer
xif if_p if_n out_p out_n out_p out_n vbn vbp enable vdd 0 if_amplifier
xdet out_p out_n det ref vbn vbp vdd 0 envelope_detector
xcmp det ref clk data_out vbn vbp vdd 0 comparator
xdata data_cell data_out vdd 0 sg13g2_buf_1

* decoupling as in the top level
xdecap_osc1 vdd 0 cap_cmim w=40u l=40u m=1
xdecap_osc2 vdd 0 cap_cmim w=40u l=40u m=1
xdecap_mix vdd 0 cap_cmim w=40u l=40u m=1
xdecap_if vdd 0 cap_cmim w=40u l=40u m=1

* wire estimates as in the top level
cw_lo_p lo_p 0 8f
cw_lo_n lo_n 0 8f
cw_lo_ck lo_ck 0 5f
cw_enable enable 0 5f
cw_if_p if_p 0 5f
cw_if_n if_n 0 5f
cw_out_p out_p 0 5f
cw_out_n out_n 0 5f
cw_det det 0 3f
cw_ref ref 0 3f
cw_vbn vbn 0 20f
cw_vbp vbp 0 20f
cw_rf rf_in 0 10f
cw_prescaler prescaler 0 2f
cw_data_cell data_cell 0 2f
{word_wires}

* The operating point is solved with both LO gates held at vdd, where the switch pair shares
* its tail as it does on average while the ring runs, so the offset loop and the low-pass start
* near their settled state. Stage 1 of the ring is held apart, so that the ring starts at once
* when every hold is released at time zero rather than sitting on its metastable point.
.ic v(lo_p)={vdd:g} v(lo_n)={vdd:g} v(xosc.rp1)={vdd:g} v(xosc.rn1)=0

.save {vectors}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p {stop:g} 0 50p
wrdata {name}.dat {vectors}
.endc
.end
"""


def tone_ends(levels):
    """End of each tone, every level in dBm holding for its DWELLS after the idle."""
    return list(IDLE_END + np.cumsum([DWELLS[dbm] for dbm in levels]))


def envelope(levels):
    """PWL points of the staircase: idle, then each level in dBm for its dwell, as volts of emf."""
    points = [(0.0, 0.0), (IDLE_END, 0.0)]
    for dbm, stop in zip(levels, tone_ends(levels)):
        points += [(points[-1][0] + EDGE, emf_amplitude(dbm)), (stop, emf_amplitude(dbm))]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def chain_deck(word, levels, vdd, name="agreement_chain", vectors="v(lo_ck) v(det) v(ref)"):
    word_cells = "\n".join(f"xword{bit} word{bit} {'vdd' if word >> bit & 1 else 0} vdd 0 sg13g2_buf_1"
                           for bit in range(BITS))
    word_wires = "\n".join(f"cw_word{bit} word{bit} 0 5f" for bit in range(BITS))
    title = f"word {word}, " + ", ".join(f"{dbm:g}" for dbm in levels) + " dbm"
    return DECK.format(
        title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        cells=tuning.STANDARD_CELLS, root=ROOT, word_cells=word_cells, word_wires=word_wires,
        envelope=envelope(levels), rf=RF_HZ, vdd=vdd, vectors=vectors, name=name,
        stop=tone_ends(levels)[-1] + 10e-9)


class Tone(NamedTuple):
    f_lo: float
    startup: float
    threshold: float
    settled: float
    step: float
    step_settled: float


def transistor_tone(folder, word, name, dbm, vdd):
    """LO frequency, start-up, threshold, step and its settling time of the chain with one tone at DBM."""
    title = f"agreement_{name}"
    spice.run(chain_deck(word, [dbm], vdd, name=title), folder, title, [f"{title}.dat"])
    wave = spice.read(folder / f"{title}.dat")
    time, lo = wave["time"], wave["v(lo_ck)"]
    ends = tone_ends([dbm])
    f_lo = frequency(time, lo, STARTUP_STOP, ends[-1], vdd / 2)
    startup = startup_time(time, lo, STARTUP_STOP, tail=STARTUP_TAIL)
    threshold, settled, steps, step_settled = staircase(
        time, wave["v(det)"], wave["v(ref)"], IDLE_END, ends, CLOCK_PERIOD,
        THRESHOLD_TOLERANCE, STEP_SHARE, STEP_FLOOR)
    return Tone(f_lo, startup, threshold, settled, steps[0], step_settled[0])


def model_chain(folder, frequencies):
    """The noise and error model's chain at this corner, from its own block decks in a folder of its own.

    It takes the stepping run's frequencies from this bench. The steps are noise-free and hold no
    offset, so the model's offset runs are left out.
    """
    chain, _ = model.measure(folder / "model", frequencies, with_offsets=False)
    return chain


def model_levels(chain, f_los, levels):
    """Threshold and steps of the model's chain for tones at LEVELS, each with the LO of its own run, in volts."""
    return chain.threshold_v, [chain.step_v(dbm, f_lo) for dbm, f_lo in zip(levels, f_los)]


def print_cpu():
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}", flush=True)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = tuple(TONES.values())

    frequencies = tuning.word_frequencies(folder)
    word = search(frequencies)
    # The model's block runs need only the frequencies, so they run beside the two tones' runs,
    # each simulation with one thread in a folder of its own.
    with ThreadPoolExecutor(max_workers=1 + len(TONES)) as pool:
        model_run = pool.submit(model_chain, folder, frequencies)
        tones = [pool.submit(transistor_tone, folder, word, name, dbm, vdd) for name, dbm in TONES.items()]
        try:
            low, high = (tone.result() for tone in tones)
        except MeasureError as error:
            sys.exit(f"agreement: {error}")

    # both copies run alike through the idle, so the threshold is read from the weak tone's
    f_los = [low.f_lo, high.f_lo]
    startup = max(low.startup, high.startup)
    threshold, settled = low.threshold, max(low.settled, high.settled)
    steps, step_settled = [low.step, high.step], [low.step_settled, high.step_settled]

    print(f"word = {word}")
    print(f"f_lo_mhz = {f_los[0] / 1e6:.3f}")
    print(f"f_lo_high_mhz = {f_los[1] / 1e6:.3f}")
    print(f"if_mhz = {if_hz(f_los[0]) / 1e6:.3f}")
    print(f"startup_ns = {startup * 1e9:.2f}")
    print(f"chain_settle_us = {settled * 1e6:.3f}")
    print(f"threshold_mv = {threshold * 1e3:.2f}")
    print(f"low_dbm = {LOW_DBM:g}")
    print(f"step_low_mv = {steps[0] * 1e3:.3f}")
    print(f"step_low_settle_us = {step_settled[0] * 1e6:.3f}")
    print(f"step_high_mv = {steps[1] * 1e3:.2f}")
    print(f"step_high_settle_us = {step_settled[1] * 1e6:.3f}")
    sys.stdout.flush()

    try:
        model_threshold, model_steps = model_levels(model_run.result(), f_los, levels)
        errors = [step_error_db(float(transistor), float(modelled)) for transistor, modelled in zip(steps, model_steps)]
    except (MeasureError, spice.SimulationError, EstimateError) as error:
        print_cpu()
        sys.exit(f"agreement: {error}")
    print(f"model_threshold_mv = {model_threshold * 1e3:.2f}")
    print(f"model_step_low_mv = {model_steps[0] * 1e3:.3f}")
    print(f"model_step_high_mv = {model_steps[1] * 1e3:.2f}")
    print(f"step_error_db = {max(errors):.3f}")
    print_cpu()


if __name__ == "__main__":
    main()
