import argparse
import math
import resource
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import zero_level as estimate  # noqa: E402
from gotif import seeded_noise as sn  # noqa: E402
from gotif import spice  # noqa: E402
from gotif import zero_level as zl  # noqa: E402
from gotif.logic import RF_HZ  # noqa: E402
from gotif.waveform import MeasureError  # noqa: E402

ROOT = estimate.ROOT
STANDARD_CELLS = estimate.KIT.parents[1] / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SEED_OPTION = ".option seed=1 method=gear reltol=1e-4"
WORD = 7
HOLD = 200e-12
TRANSCONDUCTANCE = 1e-6
STEP = 50e-12
STOP = 10e-6
RECORD = (3e-6, STOP)
CLOCK_PERIOD = 62.5e-9
QUIET_SEED = 1
SEEDS = (11, 12)
LO_PERIODS = 2000
TAIL_HZ = 30e6
GATE_HZ = RF_HZ
FOLD_TOP_HZ = 3 * RF_HZ + 50e6

TRIAL = """* noise check, trrandom repeats with its seed
.option seed={seed}
vvoltage voltage 0 dc 0 trrandom(2 1n 0 1 0)
rvoltage voltage 0 1
vcontrol control 0 dc 0 trrandom(2 1n 0 2 0)
rcontrol control 0 1k
gcurrent 0 current control 0 1m
rcurrent current 0 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2u 0 1n
linearize
wrdata trial.dat v(voltage) v(current)
.endc
.end
"""

MIXER = """* noise check, transimpedances into the mixer with one switch on
{header}
.include "{root}/benches/rf_match.spice"
vdd vdd 0 {{vdd}}
iref vdd iref {{iref}}
xbias iref vbn vbp vdd 0 bias
vemf emf 0 dc 0
xmatch emf rf_in 0 rf_match
xmix rf_in vdd 0 if_p if_n vbn vbp vdd 0 mixer
itail xmix.tail 0 dc 0 ac 1
igate xmix.gbias xmix.gate dc 0 ac 0
cw_rf rf_in 0 10f
cw_if_p if_p 0 5f
cw_if_n if_n 0 5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 100 1meg 3g
let tail_ohm = mag(v(if_p) - v(if_n))
wrdata tail_transfer.dat tail_ohm
alter @itail[acmag]=0
alter @igate[acmag]=1
ac dec 100 1meg 3g
let gate_ohm = mag(v(xmix.gate))
wrdata gate_transfer.dat gate_ohm
.endc
.end
"""

CHAIN = """* noise check, transimpedance from the mixer output with both lo gates on
{header}
.include "{root}/benches/rf_match.spice"
vdd vdd 0 {{vdd}}
iref vdd iref {{iref}}
xbias iref vbn vbp vdd 0 bias
vemf emf 0 dc 0
xmatch emf rf_in 0 rf_match
xmix rf_in vdd vdd if_p if_n vbn vbp vdd 0 mixer
xif if_p if_n out_p out_n out_p out_n vbn vbp 0 vdd 0 if_amplifier
xdet out_p out_n det ref vbn vbp vdd 0 envelope_detector
iif if_p if_n dc 0 ac 1
cw_rf rf_in 0 10f
cw_if_p if_p 0 5f
cw_if_n if_n 0 5f
cw_out_p out_p 0 5f
cw_out_n out_n 0 5f
cw_det det 0 3f
cw_ref ref 0 3f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 100 100k 1g
let if_ohm = mag(v(out_p) - v(out_n))
wrdata if_transfer.dat if_ohm
.endc
.end
"""

RING = """* noise check, chain with the ring running at word {word}, {title}
{header}
.include "{root}/build/netlist/oscillator.spice"
.include "{cells}"
.include "{root}/benches/rf_match.spice"

* supply, reference and clock as in the reception bench
vsupply supply 0 pwl(0 0 100n {{vdd}})
rsupply supply vdd 0.5
iref vdd iref {{iref}}
vclock clock_source 0 pulse(0 {{vdd}} 50n 1n 1n 30.25n 62.5n)
rclock clock_source clk 50

* word from the logic's output cells
{words}

* chain of the top level, prescaler input as one kit cell, acquisition off
xbias iref vbn vbp vdd 0 bias
xosc word0 word1 word2 word3 lo_p lo_n lo_ck vbn vbp vdd 0 oscillator
xprescaler prescaler lo_ck vdd 0 sg13g2_buf_1
xmix rf_in lo_p lo_n if_p if_n vbn vbp vdd 0 mixer
xif if_p if_n out_p out_n out_p out_n vbn vbp 0 vdd 0 if_amplifier
xdet out_p out_n det ref vbn vbp vdd 0 envelope_detector
xcmp det ref clk data vbn vbp vdd 0 comparator
xdecap_osc1 vdd 0 cap_cmim w=40u l=40u m=1
xdecap_osc2 vdd 0 cap_cmim w=40u l=40u m=1
xdecap_mix vdd 0 cap_cmim w=40u l=40u m=1
xdecap_if vdd 0 cap_cmim w=40u l=40u m=1

* generator behind the match, no tone
vemf emf 0 dc 0 trrandom(2 {hold:g} 0 {emf:.6g} 0)
xmatch emf rf_in 0 rf_match

* noise currents, each a transconductance of 1 uS from its own held voltage, because a
* current source with trrandom holds its first value for the whole run
vtail tail_noise 0 dc 0 trrandom(2 {hold:g} 0 {tail:.6g} 0)
vgate gate_noise 0 dc 0 trrandom(2 {hold:g} 0 {gate:.6g} 0)
vload load_noise 0 dc 0 trrandom(2 {hold:g} 0 {load:.6g} 0)
rtail tail_noise 0 1meg
rgate gate_noise 0 1meg
rload load_noise 0 1meg
gtail xmix.tail 0 tail_noise 0 1u
ggate xmix.gbias xmix.gate gate_noise 0 1u
gload if_p if_n load_noise 0 1u

* wire estimates as in the top level
cw_lo_p lo_p 0 8f
cw_lo_n lo_n 0 8f
cw_lo_ck lo_ck 0 5f
cw_prescaler prescaler 0 2f
cw_if_p if_p 0 5f
cw_if_n if_n 0 5f
cw_out_p out_p 0 5f
cw_out_n out_n 0 5f
cw_det det 0 3f
cw_ref ref 0 3f
cw_vbn vbn 0 20f
cw_vbp vbp 0 20f
cw_rf rf_in 0 10f
cload_data data 0 10f
{word_wires}

.save v(det) v(ref) v(out_p) v(out_n) v(lo_p) v(lo_n)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} 0 {step:g}
rusage time
let lo = v(lo_p) - v(lo_n)
let lo_first = {sentinel}
let lo_last = {sentinel}
meas tran lo_first when lo=0 rise=1 td={start:g}
meas tran lo_last when lo=0 rise={periods} td={start:g}
echo "lo_first = $&lo_first"
echo "lo_last = $&lo_last"
wrdata record.dat v(det) v(ref) v(out_p) v(out_n)
.endc
.end
"""


def header(corner, seed):
    text = estimate.header(corner)
    if text.count(SEED_OPTION) != 1:
        raise zl.EstimateError("the estimate's header no longer holds its seed option")
    # ngspice keeps the first seed it reads, so the option is replaced rather than repeated;
    # reltol is left at its default, as in the reception bench
    return text.replace(SEED_OPTION, f".option seed={seed} method=gear")


def trial(folder):
    """Check that trrandom repeats with its seed, differs between seeds and has its sigma."""
    runs = {}
    for name, seed in (("first", 5), ("again", 5), ("other", 6)):
        run = folder / name
        estimate.simulate(run, "trial", TRIAL.format(seed=seed), ["trial.dat"])
        runs[name] = spice.read(run / "trial.dat")
    for column, sigma in (("v(voltage)", 1.0), ("v(current)", 2e-3)):
        first, again, other = (runs[name][column] for name in ("first", "again", "other"))
        if not np.array_equal(first, again):
            raise zl.EstimateError(f"trrandom {column} differs between two runs of one seed")
        if np.allclose(first, other):
            raise zl.EstimateError(f"trrandom {column} repeats under another seed")
        measured = float(np.sqrt(np.mean(first[1:] ** 2)))
        if abs(measured / sigma - 1.0) > 0.1:
            raise zl.EstimateError(f"trrandom {column} has sigma {measured:g} against {sigma:g}")
    return {column: float(np.sqrt(np.mean(runs["first"][column][1:] ** 2))) for column in ("v(voltage)", "v(current)")}


def at(frequency, values, hz):
    return float(np.interp(np.log(hz), np.log(frequency), values))


def sizes(folder, corner):
    """Sigmas of the four held sources from the estimate's .noise plots and transimpedance runs."""
    log = {}
    estimate.simulate(folder, "mixer_transfer", MIXER.format(header=estimate.header(corner), root=ROOT),
                      ["tail_transfer.dat", "gate_transfer.dat"])
    estimate.simulate(folder, "chain_transfer", CHAIN.format(header=estimate.header(corner), root=ROOT),
                      ["if_transfer.dat"])

    output = zl.device_densities(zl.read_raw(folder / "mixer_output_noise.raw"))
    gate = zl.device_densities(zl.read_raw(folder / "mixer_gate_noise.raw"))
    mixer_frequency = zl.read_raw(folder / "mixer_output_noise.raw")["frequency"]
    gain = spice.read(folder / "mixer_gain.dat")
    chain_raw = zl.read_raw(folder / "chain_noise.raw")
    chain_frequency = chain_raw["frequency"]
    chain = zl.device_densities(chain_raw)
    tail_transfer = spice.read(folder / "tail_transfer.dat")
    gate_transfer = spice.read(folder / "gate_transfer.dat")
    if_transfer = spice.read(folder / "if_transfer.dat")
    if not np.allclose(if_transfer["frequency"], chain_frequency, rtol=1e-6):
        raise zl.EstimateError("the chain's transimpedance and noise sweeps differ")

    # generator and board parts of the match, as one source at the emf
    match_gain = at(gain["frequency"], gain["match_gain"], GATE_HZ)
    match = at(mixer_frequency, estimate.group_sum(gate, ("r.xmatch.",)), GATE_HZ)
    generator = at(mixer_frequency, estimate.group_sum(gate, ("r.xmatch.rsource",)), GATE_HZ)
    emf = math.sqrt(match) / match_gain
    log["generator_nv"] = sn.thermal_density(50.0, corner["temp"]) * 1e9
    log["generator_from_noise_nv"] = math.sqrt(generator) / match_gain * 1e9
    log["emf_nv"] = emf * 1e9

    # gate resistor as a current across it
    gate_ohm = at(gate_transfer["frequency"], gate_transfer["gate_ohm"], GATE_HZ)
    resistor = at(mixer_frequency, estimate.group_sum(gate, ("n.xmix.xr1.",)), GATE_HZ)
    log["gate_pa"] = math.sqrt(resistor) / gate_ohm * 1e12

    # transconductor, bleed and switches as one current at the tail, one switch on
    tail_group = estimate.group_sum(output, estimate.TAIL, exclude=estimate.FOLDED + estimate.LOAD + estimate.FILTERED)
    tail_ohm = at(tail_transfer["frequency"], tail_transfer["tail_ohm"], TAIL_HZ)
    log["tail_pa"] = math.sqrt(at(mixer_frequency, tail_group, TAIL_HZ)) / tail_ohm * 1e12
    transconductor = at(mixer_frequency, estimate.group_sum(output, ("n.xmix.xm1.",)), TAIL_HZ)
    log["tail_transconductor_share"] = transconductor / at(mixer_frequency, tail_group, TAIL_HZ)

    # mixer loads and the IF amplifier as one white current across the mixer output
    others = [name for name in chain
              if not name.startswith(estimate.FOLDED + estimate.TAIL + estimate.DRIVE) or name.startswith(estimate.LOAD)]
    rest = sum(chain[name] for name in others)
    load = sn.white_equivalent(chain_frequency, rest, if_transfer["if_ohm"])
    log["load_pa"] = math.sqrt(load) * 1e12
    shaped = load * if_transfer["if_ohm"] ** 2
    log["load_shape"] = zl.integrate(chain_frequency, shaped ** 2) / zl.integrate(chain_frequency, rest ** 2)
    log["load_rms_mv"] = math.sqrt(zl.integrate(chain_frequency, rest)) * 1e3

    sigmas = {
        "emf": sn.held_sigma(emf, HOLD),
        "gate": sn.held_sigma(log["gate_pa"] * 1e-12, HOLD) / TRANSCONDUCTANCE,
        "tail": sn.held_sigma(log["tail_pa"] * 1e-12, HOLD) / TRANSCONDUCTANCE,
        "load": sn.held_sigma(log["load_pa"] * 1e-12, HOLD) / TRANSCONDUCTANCE,
    }
    return sigmas, log


def left_out(folder, lo_hz, spectrum, frequency):
    """Share of the estimate's IF noise power from the bias lines and the bleed's mirror, which the transient leaves out."""
    output_raw = zl.read_raw(folder / "mixer_output_noise.raw")
    mixer_frequency = output_raw["frequency"]
    output = zl.device_densities(output_raw)
    gain = spice.read(folder / "mixer_gain.dat")
    if_gain = spice.read(folder / "chain_gain.dat")["gain"]
    static_gain = np.interp(np.log(mixer_frequency), np.log(gain["frequency"]), gain["gate_gain"])
    gate_gain = np.interp(np.log(frequency), np.log(gain["frequency"]), gain["gate_gain"])
    filtered = estimate.group_sum(output, estimate.FILTERED) / static_gain ** 2
    folded = zl.folded_density(mixer_frequency, filtered, gate_gain, lo_hz, np.maximum(frequency, mixer_frequency[0]))
    return zl.integrate(frequency, if_gain ** 2 * folded) / zl.integrate(frequency, spectrum)


def ring_deck(corner, seed, sigmas):
    words = "\n".join(f"xword{bit} word{bit} {'vdd' if WORD >> bit & 1 else 0} vdd 0 sg13g2_buf_1" for bit in range(4))
    word_wires = "\n".join(f"cw_word{bit} word{bit} 0 5f" for bit in range(4))
    quiet = sigmas is None
    sigmas = sigmas or dict.fromkeys(("emf", "tail", "gate", "load"), 0.0)
    title = "no noise" if quiet else f"noise seed {seed}"
    return RING.format(word=WORD, title=title, header=header(corner, seed), root=ROOT, cells=STANDARD_CELLS,
                       words=words, word_wires=word_wires, hold=HOLD, step=STEP, stop=STOP, start=RECORD[0],
                       periods=LO_PERIODS + 1, sentinel=estimate.SENTINEL, **sigmas)


def ring_run(folder, corner, seed, sigmas):
    """Window means of det - ref over the record, the IF output's rms, the LO and the CPU of one run."""
    log = estimate.simulate(folder, "ring", ring_deck(corner, seed, sigmas), ["record.dat"])
    wave = sn.record(folder / "record.dat", ("v(det)", "v(ref)", "v(out_p)", "v(out_n)"), *RECORD)
    difference = wave["v(det)"] - wave["v(ref)"]
    means = sn.period_means(wave["time"], difference, *RECORD, CLOCK_PERIOD)
    if_rms = sn.rms(wave["time"], wave["v(out_p)"] - wave["v(out_n)"], *RECORD)
    lo_hz = LO_PERIODS / (estimate.figure(log, "lo_last") - estimate.figure(log, "lo_first"))
    return means, if_rms, lo_hz, spice.analysis_time(log)


def estimate_at(folder, corner, lo_hz):
    """The estimate's shift and sigma0 at the LO nearest LO_HZ and at its worst LO."""
    frequency, spectra, _, common_mode, _, _, _, _, _ = estimate.if_noise(folder, estimate.header(corner))
    difference, transfer, lowpass_hz, detector_noise, _ = estimate.detector(folder, estimate.header(corner), common_mode)
    figures = {}
    for key, density in spectra.items():
        sigma = math.sqrt(zl.integrate(frequency, density))
        shift = zl.gaussian_mean(difference, transfer, sigma)
        curvature = zl.gaussian_curvature(difference, transfer, sigma)
        sigma0 = math.hypot(zl.lowpass_sigma(frequency, density, curvature, lowpass_hz), detector_noise)
        figures[key] = (sigma, shift, sigma0)
    nearest = min(figures, key=lambda key: abs(key - lo_hz))
    worst = max(figures, key=lambda key: figures[key][1])
    share = left_out(folder, nearest, spectra[nearest], frequency)
    return figures, nearest, worst, lowpass_hz, detector_noise, share


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args()
    corner = estimate.corner_settings("tt")
    folder = ROOT / "build/noise_check"
    if folder.exists():
        shutil.rmtree(folder)

    trial_sigmas = trial(folder / "trial")
    figures, nearest, worst, lowpass_hz, detector_noise, share = estimate_at(folder / "estimate", corner, RF_HZ - 30e6)
    sigmas, sizing = sizes(folder / "estimate", corner)

    runs = [(QUIET_SEED, None)] + [(seed, sigmas) for seed in SEEDS]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        results = list(pool.map(lambda run: ring_run(folder / f"seed{run[0]}" if run[1] else folder / "quiet",
                                                     corner, *run), runs))
    quiet, noisy = results[0], results[1:]
    shift, sigma_difference = sn.shift_and_sigma([result[0] for result in noisy], quiet[0])
    baseline = sn.fluctuation(quiet[0])
    if sigma_difference <= baseline:
        raise MeasureError("the noisy records spread no more than the quiet one")
    sigma0 = math.sqrt(sigma_difference ** 2 - baseline ** 2)
    duration = len(SEEDS) * (RECORD[1] - RECORD[0])
    samples = sn.independent_samples(duration, lowpass_hz)
    half = len(quiet[0]) // 2
    early, _ = sn.shift_and_sigma([result[0][:half] for result in noisy], quiet[0][:half])
    late, _ = sn.shift_and_sigma([result[0][half:] for result in noisy], quiet[0][half:])
    lo_hz = float(np.mean([result[2] for result in results]))
    if abs(lo_hz - nearest) > 5e6:
        raise zl.EstimateError(f"the LO of {lo_hz / 1e6:.2f} MHz is far from the estimate's {nearest / 1e6:.1f} MHz")
    estimate_if, estimate_shift, estimate_sigma0 = figures[nearest]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    print("check: transient of the chain with the ring running and seeded trrandom sources sized from .noise")
    print(f"trial_sigma = {trial_sigmas['v(voltage)']:.3f} {trial_sigmas['v(current)'] * 1e3:.3f}m")
    print(f"word = {WORD}")
    print(f"lo_mhz = {lo_hz / 1e6:.2f}")
    print(f"if_mhz = {(RF_HZ - lo_hz) / 1e6:.2f}")
    print(f"hold_ps = {HOLD * 1e12:.0f}")
    print(f"hold_droop_at_{FOLD_TOP_HZ / 1e6:.0f}mhz = {sn.held_droop(HOLD, FOLD_TOP_HZ):.3f}")
    for name, value in sizing.items():
        print(f"{name} = {value:.4g}")
    for name, value in sigmas.items():
        print(f"{name}_sigma = {value:.4g}")
    print(f"left_out_share = {share:.4f}")
    print(f"detector_noise_mv = {detector_noise * 1e3:.3f}")
    print(f"quiet_threshold_mv = {-np.mean(quiet[0]) * 1e3:.2f}")
    print(f"quiet_if_rms_mv = {quiet[1] * 1e3:.2f}")
    print("noisy_if_rms_mv: " + " ".join(f"{result[1] * 1e3:.2f}" for result in noisy))
    print(f"estimate_if_rms_mv = {estimate_if * 1e3:.2f}")
    print(f"baseline_sigma_mv = {baseline * 1e3:.3f}")
    print(f"transient_shift_mv = {shift * 1e3:.2f}")
    print(f"transient_shift_halves_mv = {early * 1e3:.2f} {late * 1e3:.2f}")
    print(f"transient_sigma_raw_mv = {sigma_difference * 1e3:.3f}")
    print(f"transient_sigma0_mv = {sigma0 * 1e3:.3f}")
    print(f"samples = {samples:.1f}")
    print(f"sigma0_error = {1.0 / math.sqrt(2.0 * samples):.2f}")
    print(f"shift_error_mv = {sigma0 / math.sqrt(samples) * 1e3:.2f}")
    print(f"estimate_lo_mhz = {nearest / 1e6:.1f}")
    print(f"estimate_shift_mv = {estimate_shift * 1e3:.2f}")
    print(f"estimate_sigma0_mv = {estimate_sigma0 * 1e3:.3f}")
    print(f"estimate_worst_lo_mhz = {worst / 1e6:.1f}")
    print(f"estimate_worst_shift_mv = {figures[worst][1] * 1e3:.2f}")
    print(f"estimate_worst_sigma0_mv = {figures[worst][2] * 1e3:.3f}")
    print(f"shift_ratio = {shift / estimate_shift:.3f}")
    print(f"sigma0_ratio = {sigma0 / estimate_sigma0:.3f}")
    print("ring_cpu_s: " + " ".join(f"{result[3]:.0f}" for result in results))
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, zl.EstimateError, MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
