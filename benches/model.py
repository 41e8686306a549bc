import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import tuning
import zero_level as blocks
from gotif import spice
from gotif import zero_level as zl
from gotif.logic import RF_HZ, if_hz, search
from gotif.model import Chain, Detector, detector_efficiency, fit_clip
from gotif.oscillation import frequency
from gotif.reception import tone_amplitude
from gotif.waveform import MeasureError, average

ROOT = Path(__file__).resolve().parents[1]
OFFSET_SEEDS = tuple(range(101, 111))
LIMIT_HZ = 30e6
LIMIT_LEVELS_V = tuple(60e-6 * 2.0 ** k for k in range(14))
LIMIT_SETTLE = 0.3e-6
LIMIT_DWELL = 0.3e-6
LIMIT_READ = 0.2e-6
# The chain starts from its operating point with the LO gates held at vdd and the ring's
# stage 1 held apart, as in the agreement bench, and the ring swings fully within 3 ns. From
# a supply ramp the LO at the IF output still read 3.4 mV over 0.4 to 0.7 us at tt, against
# 5.1 to 5.4 mV in the settled chain of the agreement bench's run.
LO_STOP = 0.45e-6
LO_WINDOW = (0.15e-6, LO_STOP)
SECTIONS = ("MOSlv", "MOShv", "RES", "CAP", "HBT")

LIMIT = """* model, IF amplifier amplitude against a stepped tone at {hz:g} Hz
{header}
.option reltol=1e-4
vdd vdd 0 {{vdd}}
iref vdd iref {{iref}}
xbias iref vbn vbp vdd 0 bias

* The tone rides on both LO gates, held at vdd, and reaches the IF inputs through the mixer's
* own output resistance, as in the IF response bench.
venvelope envelope 0 pwl({envelope})
blo_p lo_p_drive 0 v = {{vdd}} + 0.5 * v(envelope) * sin(2*3.141592653589793*{hz:g}*time)
blo_n lo_n_drive 0 v = {{vdd}} - 0.5 * v(envelope) * sin(2*3.141592653589793*{hz:g}*time)
rlo_p lo_p_drive lo_p 5k
rlo_n lo_n_drive lo_n 5k
rrf rf 0 50
xmix rf lo_p lo_n if_p if_n vbn vbp vdd 0 mixer
xif if_p if_n out_p out_n out_p out_n vbn vbp 0 vdd 0 if_amplifier
xdet out_p out_n det ref vbn vbp vdd 0 envelope_detector
vclock clock_source 0 pulse(0 {{vdd}} 50n 1n 1n 30.25n 62.5n)
rclock clock_source clk 50
xcmp det ref clk data vbn vbp vdd 0 comparator

cw_if_p if_p 0 5f
cw_if_n if_n 0 5f
cw_out_p out_p 0 5f
cw_out_n out_n 0 5f
cw_det det 0 3f
cw_ref ref 0 3f
cw_data data 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n {stop:g} 0 0.5n
let input = v(if_p) - v(if_n)
let output = v(out_p) - v(out_n)
wrdata limit.dat input output v(xdet.source)
.endc
.end
"""

LO = """* model, LO at the IF output with the ring running at word {word}
{header}
.include "{cells}"
.include "{root}/benches/rf_match.spice"

vsupply supply 0 {{vdd}}
rsupply supply vdd 0.5
iref vdd iref {{iref}}
xbias iref vbn vbp vdd 0 bias
{word_lines}
xosc word0 word1 word2 word3 lo_p lo_n lo_ck vbn vbp vdd 0 oscillator
xprescaler prescaler lo_ck vdd 0 sg13g2_buf_1
xmatch 0 rf_in 0 rf_match
xmix rf_in lo_p lo_n if_p if_n vbn vbp vdd 0 mixer
xif if_p if_n out_p out_n out_p out_n vbn vbp 0 vdd 0 if_amplifier
xdet out_p out_n det ref vbn vbp vdd 0 envelope_detector
vclock clock_source 0 pulse(0 {{vdd}} 50n 1n 1n 30.25n 62.5n)
rclock clock_source clk 50
xcmp det ref clk data vbn vbp vdd 0 comparator

cw_lo_p lo_p 0 8f
cw_lo_n lo_n 0 8f
cw_lo_ck lo_ck 0 5f
cw_prescaler prescaler 0 2f
cw_rf rf_in 0 10f
cw_if_p if_p 0 5f
cw_if_n if_n 0 5f
cw_out_p out_p 0 5f
cw_out_n out_n 0 5f
cw_det det 0 3f
cw_ref ref 0 3f
cw_data data 0 5f

.ic v(lo_p)={vdd:g} v(lo_n)={vdd:g} v(xosc.rp1)={vdd:g} v(xosc.rn1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p {stop:g} 0 50p
let output = v(out_p) - v(out_n)
wrdata lo.dat v(lo_ck) output
.endc
.end
"""

COMPARATOR_NOISE = """* model, comparator preamplifier noise
{header}
vdd vdd 0 {{vdd}}
iref vdd iref {{iref}}
xbias iref vbn vbp vdd 0 bias
vreference in_n 0 dc {level:.6g}
vinput in_p 0 dc {level:.6g} ac 1
vclock clk 0 0
xcmp in_p in_n clk data vbn vbp vdd 0 comparator
cw_data data 0 5f
.control
set num_threads=1
ac dec 10 100k 1meg
let gain = mag(v(xcmp.pre_n) - v(xcmp.pre_p))
let gain_dc = {sentinel}
meas ac gain_dc find gain at=100k
echo "comparator_gain = $&gain_dc"
noise v(xcmp.pre_n, xcmp.pre_p) vinput dec 20 100k 10g
setplot noise2
echo "comparator_output_noise_v = $&onoise_total"
.endc
.end
"""


def header_text(seed=None):
    """The signoff header and cells, or for SEED their copy with the kit's mismatch sections."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if seed is not None:
        for section in SECTIONS:
            text = re.sub(rf"^(\.lib \S*corner{section}\.lib \S+?)(?<!_mismatch)$", r"\1_mismatch", text, flags=re.MULTILINE)
        text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
        if count != 1:
            raise zl.EstimateError("the header holds no seed option to replace")
    return f"{text}\n.include \"{os.environ['SIGNOFF_NETLIST']}\""


def limiter(folder):
    """IF input and output amplitudes over a stepped tone, and the detector's source level at each.

    The source node feeds the post-detection low-pass, which is linear, so its mean is where
    det settles. The first step's tone is too small to move it and serves as the idle level.
    """
    points = [(0.0, LIMIT_LEVELS_V[0])]
    for index, level in enumerate(LIMIT_LEVELS_V):
        start = LIMIT_SETTLE + index * LIMIT_DWELL
        points += [(start, level), (start + LIMIT_DWELL - 1e-9, level)]
    stop = LIMIT_SETTLE + len(LIMIT_LEVELS_V) * LIMIT_DWELL
    envelope = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    deck = LIMIT.format(header=header_text(), envelope=envelope, hz=LIMIT_HZ, stop=stop)
    blocks.simulate(folder, "limit", deck, ["limit.dat"])
    wave = spice.read(folder / "limit.dat")
    inputs, outputs, sources = [], [], []
    for index in range(len(LIMIT_LEVELS_V)):
        end = LIMIT_SETTLE + (index + 1) * LIMIT_DWELL
        inputs.append(tone_amplitude(wave["time"], wave["input"], LIMIT_HZ, end - LIMIT_READ, end))
        outputs.append(tone_amplitude(wave["time"], wave["output"], LIMIT_HZ, end - LIMIT_READ, end))
        sources.append(average(wave["time"], wave["v(xdet.source)"], end - LIMIT_READ, end))
    return np.array(inputs), np.array(outputs), np.array(sources) - sources[0]


def lo_ripple(folder, word, vdd):
    """LO at the IF output, and the LO frequency, with the ring running at WORD."""
    word_lines = "\n".join(f"rword{bit} word{bit} {'vdd' if word >> bit & 1 else 0} 1" for bit in range(4))
    deck = LO.format(header=header_text(), cells=tuning.STANDARD_CELLS, root=ROOT, word=word,
                     word_lines=word_lines, stop=LO_STOP, vdd=vdd)
    blocks.simulate(folder, "lo", deck, ["lo.dat"])
    wave = spice.read(folder / "lo.dat")
    f_lo = frequency(wave["time"], wave["v(lo_ck)"], *LO_WINDOW, vdd / 2)
    return tone_amplitude(wave["time"], wave["output"], f_lo, *LO_WINDOW), f_lo


def comparator_noise(folder, level):
    """Input-referred noise of the comparator's preamplifier over its whole band.

    The latch's own noise, referred back through the preamplifier's gain, is left out.
    """
    deck = COMPARATOR_NOISE.format(header=header_text(), level=level, sentinel=blocks.SENTINEL)
    log = blocks.simulate(folder, "comparator_noise", deck)
    return blocks.figure(log, "comparator_output_noise_v") / blocks.figure(log, "comparator_gain")


def ring_runs(folder, frequencies, vdd):
    """Calibrated word by the logic model, and the LO at the IF output with the ring at that word.

    FREQUENCIES, the LO at each word, come from a stepping run in FOLDER/stepping unless given.
    """
    if frequencies is None:
        frequencies = tuning.word_frequencies(folder / "stepping")
    word = search(frequencies)
    ripple, f_lo = lo_ripple(folder / "lo", word, vdd)
    return word, ripple, f_lo


def measure(folder, frequencies=None, with_offsets=True):
    """The model's chain at this corner and seed, from block runs in FOLDER.

    FREQUENCIES, the LO at each word, come from a stepping run of its own unless given. With
    WITH_OFFSETS false the detector's and comparator's offset runs are left out and the chain
    holds no offset, which serves for its noise-free steps alone.

    The ring's runs (stepping, then the LO at the IF output) need none of the block runs, so they
    run beside them, each simulation in a folder of its own with one thread.
    """
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = os.environ.get("SIGNOFF_SEED") or None
    with ThreadPoolExecutor(max_workers=1) as ring:
        lo = ring.submit(ring_runs, folder, frequencies, vdd)
        run = block_runs(folder, vdd, seed, with_offsets)
        word, ripple, f_lo = lo.result()
    mixer, chain_gain = run["mixer"], run["chain_gain"]

    chain = Chain(run["frequency_grid"], run["spectra"], run["match_gain"], mixer["frequency"], mixer["gate_gain"],
                  chain_gain["frequency"], chain_gain["gain"], run["clip"], ripple, run["detector"],
                  run["threshold"], run["offset"], run["own_offset"], comparator_noise(folder, run["level"]))

    figures = {"word": word, "f_lo": f_lo, "efficiency": run["efficiency"], "lowpass_hz": run["lowpass_hz"],
               "detector_offset": run["detector_offset"], "comparator_offset": run["comparator_offset"]}
    return chain, figures


def block_runs(folder, vdd, seed, with_offsets):
    """The chain's block runs in FOLDER: noise, gains, threshold, detector, offsets and limiting."""
    # IF noise, gains and static threshold
    frequency_grid, spectra, threshold, common_mode, _, match_gain, _, _, _ = blocks.if_noise(folder, header_text())
    mixer = spice.read(folder / "mixer_gain.dat")
    chain_gain = spice.read(folder / "chain_gain.dat")
    difference, transfer, lowpass_hz, detector_noise, level = blocks.detector(folder, header_text(), common_mode)

    # offsets: three sigma over the project's seeds at a corner, a sample's own draw under mismatch
    if not with_offsets:
        detector_offset = comparator_offset = float("nan")
        offset = own_offset = 0.0
    elif seed is None:
        thresholds, offsets = blocks.mismatch_runs(folder, header_text, common_mode, level, vdd, 1,
                                                   (None,) + OFFSET_SEEDS)
        detector_offset = zl.three_sigma(thresholds[1:], thresholds[0])
        comparator_offset = zl.three_sigma(offsets[1:], 0.0)
        offset, own_offset = math.hypot(detector_offset, comparator_offset), 0.0
    else:
        _, offsets = blocks.mismatch_runs(folder, lambda _: header_text(), common_mode, level, vdd, 1, (None,))
        detector_offset = comparator_offset = float("nan")
        offset, own_offset = 0.0, -offsets[0]

    inputs, outputs, shifts = limiter(folder)
    gain_30 = float(np.interp(math.log(LIMIT_HZ), np.log(chain_gain["frequency"]), chain_gain["gain"]))
    clip = fit_clip(inputs * gain_30, outputs)
    efficiency = detector_efficiency(outputs, shifts, Detector(difference, transfer, lowpass_hz, detector_noise), clip)
    detector = Detector(difference, efficiency * transfer, lowpass_hz, detector_noise)
    return {"frequency_grid": frequency_grid, "spectra": spectra, "threshold": threshold, "match_gain": match_gain,
            "mixer": mixer, "chain_gain": chain_gain, "detector": detector, "level": level, "clip": clip,
            "efficiency": efficiency, "offset": offset, "own_offset": own_offset, "lowpass_hz": lowpass_hz,
            "detector_offset": detector_offset, "comparator_offset": comparator_offset}


def main():
    chain, figures = measure(Path(os.environ["SIGNOFF_DIR"]))
    seed = os.environ.get("SIGNOFF_SEED") or None
    spectra, f_lo, word = chain.noise, figures["f_lo"], figures["word"]
    threshold, clip, ripple = chain.threshold_v, chain.clip_v, chain.lo_ripple_v
    efficiency, lowpass_hz = figures["efficiency"], figures["lowpass_hz"]
    detector_offset, comparator_offset = figures["detector_offset"], figures["comparator_offset"]
    own_offset = chain.comparator_offset_v
    match_gain = chain.match_gain

    results = {lo_hz: chain.sensitivity(lo_hz) for lo_hz in sorted(spectra)}
    if any(value is None for value in results.values()):
        floor = [f"{abs(RF_HZ - lo_hz) / 1e6:g} MHz" for lo_hz, value in results.items() if value is None]
        print(f"error: the bit error rate stays over 1e-3 at every level with the IF at {', '.join(floor)}",
              file=sys.stderr)
        worst_lo = next(lo_hz for lo_hz, value in results.items() if value is None)
    else:
        worst_lo = max(results, key=results.get)
    calibrated_lo = f_lo
    spectra_nearest = min(spectra, key=lambda lo_hz: abs(lo_hz - calibrated_lo))
    at_calibrated = chain.sensitivity(spectra_nearest)
    terms = chain.terms(worst_lo)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print("estimate: static .noise with one switch on, folded from both sidebands and 3LO +- IF; "
          "ngspice has no periodic noise analysis")
    print(f"word = {word}")
    print(f"calibrated_if_mhz = {if_hz(f_lo) / 1e6:.3f}")
    print(f"worst_if_mhz = {abs(RF_HZ - worst_lo) / 1e6:.1f}")
    print(f"worst_lo_mhz = {worst_lo / 1e6:.1f}")
    for lo_hz, value in sorted(results.items()):
        text = "none" if value is None else f"{value:.2f}"
        print(f"lo {lo_hz / 1e6:.0f} MHz, IF {abs(RF_HZ - lo_hz) / 1e6:.0f} MHz: {text} dBm", file=sys.stderr)
    print(f"calibrated_sensitivity_dbm = {at_calibrated:.2f}" if at_calibrated is not None
          else "calibrated: error floor over 1e-3", file=sys.stderr if at_calibrated is None else sys.stdout)
    print(f"match_gain_db = {20 * math.log10(match_gain):.2f}")
    print(f"clip_mv = {clip * 1e3:.1f}")
    print(f"detector_efficiency = {efficiency:.3f}")
    print(f"lo_ripple_mv = {ripple * 1e3:.2f}")
    print(f"if_noise_mv = {terms['if_noise'] * 1e3:.2f}")
    print(f"noise_shift_mv = {terms['noise_shift'] * 1e3:.2f}")
    print(f"lo_shift_mv = {terms['lo_shift'] * 1e3:.2f}")
    print(f"sigma0_mv = {terms['sigma0'] * 1e3:.3f}")
    if seed is None:
        print(f"detector_offset_3sigma_mv = {detector_offset * 1e3:.2f}")
        print(f"comparator_offset_3sigma_mv = {comparator_offset * 1e3:.2f}")
    else:
        print(f"comparator_offset_mv = {-own_offset * 1e3:.2f}")
    print(f"threshold_mv = {threshold * 1e3:.2f}")
    print(f"lowpass_khz = {lowpass_hz / 1e3:.1f}")
    print(f"comparator_noise_mv = {chain.comparator_noise_v * 1e3:.3f}")
    print(f"step_m50_mv = {chain.step_v(-50.0, f_lo) * 1e3:.2f}")
    print(f"step_m75_mv = {chain.step_v(-75.0, f_lo) * 1e3:.2f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    if results[worst_lo] is None:
        sys.exit(1)
    print(f"sensitivity_dbm = {results[worst_lo]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, zl.EstimateError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
