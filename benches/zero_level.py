import argparse
import math
import os
import resource
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gotif import spice
from gotif import zero_level as zl

ROOT = Path(__file__).resolve().parents[1]
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ["PDK"] = "ihp-sg13g2"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
CELLS = ("bias", "mixer", "if_amplifier", "envelope_detector", "comparator")
SEEDS = tuple(range(101, 111))
RF_HZ = 408e6
IF_BAND_HZ = (10e6, 20e6, 30e6, 40e6, 50e6)
SWEEP_HALF_V = 0.5
# The comparator's offset is read in steps of 0.5 mV from a ramp of +-10 mV over 40 strobes:
# 5 sigma of its offset under mismatch (3 sigma 5.9 mV at tt), in half the CPU of +-20 mV.
RAMP_MV = 10.0
RAMP_START = 0.2e-6
RAMP_STOP = 2.7e-6
CLOCK_DELAY = 50e-9
CLOCK_PERIOD = 62.5e-9
SAMPLE_DELAY = 40e-9
SENTINEL = -999

# noise sources by where they enter: through the match and gate (folded from the RF
# sidebands), at the switch pair's tail (kept as the one-switch-on figure), or at the load.
# Sources behind a filtering node (the bias lines and the bleed's mirror) are not white at the
# tail, so they are referred to the gate through the static gain and folded like the match.
# The switches are taken with one of them on, since both held on makes them a balanced pair
# whose noise the commutating switches show only while they cross.
FOLDED = ("r.xmatch.", "n.xmix.xr1.", "r.xmix.xc1.")
LOAD = ("n.xmix.xr2.", "n.xmix.xr3.", "n.xmix.xr4.", "r.xmix.xc3.", "r.xmix.xc4.")
TAIL = ("n.xmix.", "r.xmix.", "n.xbias.", "r.xbias.")
FILTERED = ("n.xmix.xm2.", "n.xmix.xm3a.", "n.xmix.xm3b.", "n.xmix.xm7.", "n.xmix.xm8.", "n.xmix.xr5.",
            "n.xmix.xr7.", "r.xmix.xc2.", "r.xmix.xc8.", "n.xbias.", "r.xbias.")
DRIVE = ("rlo_p", "rlo_n")
GROUPS = {
    "transconductor": ("n.xmix.xm1.",),
    "bleed": ("n.xmix.xm4.", "n.xmix.xr6."),
    "bleed_mirror": ("n.xmix.xm7.", "n.xmix.xm8.", "n.xmix.xr5.", "n.xmix.xr7."),
    "gate_resistor": ("n.xmix.xr1.",),
    "source": ("r.xmatch.rsource",),
}

CHAIN = """* zero level, chain with both lo gates on
{header}
.include "{root}/benches/rf_match.spice"
vdd vdd 0 {{vdd}}
iref vdd iref {{iref}}
xbias iref vbn vbp vdd 0 bias
vemf emf 0 dc 0
xmatch emf rf_in 0 rf_match
rlo_p lo_p_drive lo_p 5k
vlo_p lo_p_drive 0 dc {{vdd}} ac 0.5
rlo_n lo_n_drive lo_n 5k
vlo_n lo_n_drive 0 dc {{vdd}} ac -0.5
xmix rf_in lo_p lo_n if_p if_n vbn vbp vdd 0 mixer
xif if_p if_n out_p out_n out_p out_n vbn vbp 0 vdd 0 if_amplifier
xdet out_p out_n det ref vbn vbp vdd 0 envelope_detector
vclock clock_source 0 pulse(0 {{vdd}} 50n 1n 1n 30.25n 62.5n)
rclock clock_source clk 50
xcmp det ref clk data vbn vbp vdd 0 comparator
cw_rf rf_in 0 10f
cw_if_p if_p 0 5f
cw_if_n if_n 0 5f
cw_out_p out_p 0 5f
cw_out_n out_n 0 5f
cw_det det 0 3f
cw_ref ref 0 3f
cw_data data 0 5f
.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
op
let threshold_mv = 1000 * (v(ref) - v(det))
let out_cm_v = (v(out_p) + v(out_n)) / 2
echo "chain_threshold_mv = $&threshold_mv"
echo "chain_out_cm_v = $&out_cm_v"
ac dec 100 100k 1g
let gain = mag((v(out_p) - v(out_n)) / (v(if_p) - v(if_n)))
wrdata chain_gain.dat gain
noise v(out_p, out_n) vlo_p dec 100 100k 1g 1
setplot noise1
write chain_noise.raw
.endc
.end
"""

MIXER = """* zero level, mixer with one switch on
{header}
.include "{root}/benches/rf_match.spice"
vdd vdd 0 {{vdd}}
iref vdd iref {{iref}}
xbias iref vbn vbp vdd 0 bias
vemf emf 0 dc 0 ac 1
xmatch emf rf_in 0 rf_match
vmixer vdd vdd_mix 0
xmix rf_in vdd 0 if_p if_n vbn vbp vdd_mix 0 mixer
cw_rf rf_in 0 10f
cw_if_p if_p 0 5f
cw_if_n if_n 0 5f
.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
op
let mixer_ua = 1e6 * i(vmixer)
echo "mixer_ua = $&mixer_ua"
ac dec 100 1meg 3g
let gate_gain = mag((v(if_p) - v(if_n)) / v(xmix.gate))
let match_gain = mag(v(xmix.gate))
wrdata mixer_gain.dat gate_gain match_gain
noise v(if_p, if_n) vemf dec 100 1meg 3g 1
setplot noise1
write mixer_output_noise.raw
noise v(xmix.gate) vemf dec 100 1meg 3g 1
setplot noise3
write mixer_gate_noise.raw
.endc
.end
"""

DETECTOR = """* zero level, detector transfer at the if output common mode
{header}
vdd vdd 0 {{vdd}}
iref vdd iref {{iref}}
xbias iref vbn vbp vdd 0 bias
vcm cm 0 dc {cm:.6g} ac 1
vhalf in_p cm dc 0
bhalf in_n 0 v = 2 * v(cm) - v(in_p)
xdet in_p in_n det ref vbn vbp vdd 0 envelope_detector
cw_det det 0 3f
cw_ref ref 0 3f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let level = v(ref)
echo "ref_v = $&level"
ac dec 50 1k 100meg
let lowpass = mag(v(det))
let lowpass_ref = {sentinel}
let lowpass_hz = {sentinel}
meas ac lowpass_ref find lowpass at=1k
let corner = lowpass_ref / sqrt(2)
meas ac lowpass_hz when lowpass=corner fall=1
if lowpass_hz = {sentinel}
  echo "error: measurement lowpass_hz failed"
  quit 1
end
echo "lowpass_hz = $&lowpass_hz"
noise v(det, ref) vcm dec 50 1k 100meg
setplot noise2
echo "detector_noise_v = $&onoise_total"
dc vhalf -{half} {half} 0.25m
let difference = v(det) - v(ref)
wrdata detector_sweep.dat difference
.endc
.end
"""

OFFSET = """* zero level, detector threshold under mismatch
{header}
.option reltol=1e-4
vdd vdd 0 {{vdd}}
iref vdd iref {{iref}}
xbias iref vbn vbp vdd 0 bias
vcm cm 0 dc {cm:.6g}
xsource_p cm in_p 0 rppd w=0.5u l=71.1u m=1 b=0
xsource_n cm in_n 0 rppd w=0.5u l=71.1u m=1 b=0
xdet in_p in_n det ref vbn vbp vdd 0 envelope_detector
cw_det det 0 3f
cw_ref ref 0 3f
.control
set num_threads=1
op
let threshold_mv = 1000 * (v(ref) - v(det))
echo "threshold_mv = $&threshold_mv"
.endc
.end
"""

COMPARATOR = """* zero level, comparator offset from a slow ramp
{header}
.option reltol=1e-4
vdd vdd 0 {{vdd}}
iref vdd iref {{iref}}
xbias iref vbn vbp vdd 0 bias
vreference in_n 0 dc {level:.6g}
vramp in_p in_n pwl(0 {low:.6g} {start:g} {low:.6g} {stop:g} {high:.6g})
vclock clock_source 0 pulse(0 {{vdd}} {delay:g} 1n 1n 30.25n {period:g})
rclock clock_source clk 50
xcmp in_p in_n clk data vbn vbp vdd 0 comparator
cw_data data 0 5f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n {stop:g} 0 0.5n
let ramp = v(in_p) - v(in_n)
wrdata comparator.dat v(data) ramp
.endc
.end
"""


def corner_settings(name):
    limits = tomllib.loads((ROOT / "signoff/gotif.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise SystemExit(f"no corner {name} in the locked limits")


def header(corner, seed=None):
    mismatch = "" if seed is None else "_mismatch"
    process = corner["process"]
    passive = {kind: corner.get(kind, "typ") for kind in ("res", "cap")}
    lines = [
        f"* {corner['name']}, {process}, {corner['vdd']} V, {corner['temp']} C, "
        + (f"mismatch seed {seed}" if seed else "no mismatch"),
        f".lib {KIT}/models/cornerMOSlv.lib mos_{process}{mismatch}",
        f".lib {KIT}/models/cornerRES.lib res_{passive['res']}{mismatch}",
        f".lib {KIT}/models/cornerCAP.lib cap_{passive['cap']}{mismatch}",
        f".lib {KIT}/models/cornerDIO.lib dio_{process}",
        f".include {KIT}/models/sg13g2_bondpad.lib",
        f".option seed={seed or 1} method=gear reltol=1e-4",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".param iref={corner['params']['iref']}",
    ]
    lines += [f'.include "{ROOT}/build/netlist/{cell}.spice"' for cell in CELLS]
    return "\n".join(lines)


def figure(log, name):
    found = [line for line in log.splitlines() if line.strip().startswith(f"{name} = ")]
    if len(found) != 1:
        raise zl.EstimateError(f"the log holds {len(found)} lines of {name}, one expected")
    value = float(found[0].split("=", 1)[1])
    if value == SENTINEL or not math.isfinite(value):
        raise zl.EstimateError(f"{name} was not measured")
    return value


def simulate(folder, name, deck, outputs=()):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    return spice.run(deck, folder, name, outputs)


def group_sum(densities, prefixes, exclude=()):
    selected = [name for name in densities if name.startswith(prefixes) and not name.startswith(exclude)]
    if not selected:
        raise zl.EstimateError(f"the noise plot holds no device under {', '.join(prefixes)}")
    return sum(densities[name] for name in selected)


def if_noise(folder, text):
    """IF output density over frequency for each LO, with the mixer's contributions at 30 MHz."""
    chain_log = simulate(folder, "chain", CHAIN.format(header=text, root=ROOT),
                         ["chain_gain.dat", "chain_noise.raw"])
    mixer_log = simulate(folder, "mixer", MIXER.format(header=text, root=ROOT),
                         ["mixer_gain.dat", "mixer_output_noise.raw", "mixer_gate_noise.raw"])
    threshold = figure(chain_log, "chain_threshold_mv") * 1e-3
    common_mode = figure(chain_log, "chain_out_cm_v")

    chain_noise = zl.read_raw(folder / "chain_noise.raw")
    frequency = chain_noise["frequency"]
    chain = zl.device_densities(chain_noise)
    gain = spice.read(folder / "chain_gain.dat")
    if not np.allclose(gain["frequency"], frequency, rtol=1e-6):
        raise zl.EstimateError("the chain's gain and noise sweeps differ")
    if_gain = gain["gain"]
    others = [name for name in chain if not name.startswith(FOLDED + TAIL + DRIVE) or name.startswith(LOAD)]
    chain_other = sum(chain[name] for name in others)

    mixer_output = zl.read_raw(folder / "mixer_output_noise.raw")
    mixer_gate = zl.read_raw(folder / "mixer_gate_noise.raw")
    mixer_frequency = mixer_output["frequency"]
    output_devices = zl.device_densities(mixer_output)
    gate_devices = zl.device_densities(mixer_gate)
    mixer_gain = spice.read(folder / "mixer_gain.dat")

    loads = group_sum(output_devices, ("n.xmix.xr3.", "n.xmix.xr4."))
    if not np.all(loads > 0.0):
        raise zl.EstimateError("the mixer's load resistors make no noise")
    load_noise = float(np.sqrt(np.interp(np.log(30e6), np.log(mixer_frequency), loads)))

    tail = group_sum(output_devices, TAIL, exclude=FOLDED + LOAD + FILTERED)
    tail_at_if = np.interp(np.log(frequency), np.log(mixer_frequency), tail)
    static_gain = np.interp(np.log(mixer_frequency), np.log(mixer_gain["frequency"]), mixer_gain["gate_gain"])
    gate_folded = group_sum(gate_devices, FOLDED) + group_sum(output_devices, FILTERED) / static_gain ** 2
    gate_gain = np.interp(np.log(frequency), np.log(mixer_gain["frequency"]), mixer_gain["gate_gain"])

    spectra = {}
    for if_hz in IF_BAND_HZ:
        for lo_hz in (RF_HZ - if_hz, RF_HZ + if_hz):
            folded = zl.folded_density(mixer_frequency, gate_folded, gate_gain, lo_hz,
                                       np.maximum(frequency, mixer_frequency[0]))
            spectra[lo_hz] = chain_other + if_gain ** 2 * (tail_at_if + folded)

    # shares of the one-switch-on tail noise at 30 MHz, each source folded as above
    lo_hz = RF_HZ - 30e6
    at = np.array([30e6])
    shares = {}
    gain_at = np.interp(np.log(at), np.log(mixer_gain["frequency"]), mixer_gain["gate_gain"])
    for group, prefixes in GROUPS.items():
        if prefixes[0].startswith(FOLDED):
            density = group_sum(gate_devices, prefixes)
            shares[group] = float(zl.folded_density(mixer_frequency, density, gain_at, lo_hz, at)[0])
        elif prefixes[0].startswith(FILTERED):
            density = group_sum(output_devices, prefixes) / static_gain ** 2
            shares[group] = float(zl.folded_density(mixer_frequency, density, gain_at, lo_hz, at)[0])
        else:
            density = group_sum(output_devices, prefixes)
            shares[group] = float(np.interp(np.log(at), np.log(mixer_frequency), density)[0])
        if not shares[group] > 0.0:
            raise zl.EstimateError(f"the {group} makes no noise")
    match_gain = float(np.interp(np.log(RF_HZ), np.log(mixer_gain["frequency"]), mixer_gain["match_gain"]))
    conversion = 2.0 / math.pi * float(np.interp(np.log(50e6), np.log(mixer_gain["frequency"]), mixer_gain["gate_gain"]))
    mixer_current = figure(mixer_log, "mixer_ua")
    return frequency, spectra, threshold, common_mode, shares, match_gain, conversion, mixer_current, load_noise


def detector(folder, text, common_mode):
    deck = DETECTOR.format(header=text, cm=common_mode, half=SWEEP_HALF_V, sentinel=SENTINEL)
    log = simulate(folder, "detector", deck, ["detector_sweep.dat"])
    sweep = spice.read(folder / "detector_sweep.dat")
    if "v-sweep" not in sweep:
        raise zl.EstimateError("the detector sweep holds no sweep column")
    difference = 2.0 * sweep["v-sweep"]
    transfer = sweep["difference"] - np.interp(0.0, difference, sweep["difference"])
    return difference, transfer, figure(log, "lowpass_hz"), figure(log, "detector_noise_v"), figure(log, "ref_v")


def mismatch_runs(folder, headers, common_mode, level, vdd, jobs, seeds=(None,) + SEEDS):
    """Detector thresholds and comparator offsets, in volts, for each seed, with HEADERS(seed) as its header."""
    low, high = -RAMP_MV * 1e-3, RAMP_MV * 1e-3

    def threshold(seed):
        deck = OFFSET.format(header=headers(seed), cm=common_mode)
        return figure(simulate(folder / f"seed{seed or 0}", "offset", deck), "threshold_mv") * 1e-3

    def comparator(seed):
        deck = COMPARATOR.format(header=headers(seed), level=level, low=low, high=high,
                                 start=RAMP_START, stop=RAMP_STOP, delay=CLOCK_DELAY, period=CLOCK_PERIOD)
        run = folder / f"seed{seed or 0}"
        simulate(run, "comparator", deck, ["comparator.dat"])
        wave = spice.read(run / "comparator.dat")
        edges = CLOCK_DELAY + CLOCK_PERIOD * np.arange(1, int((RAMP_STOP - CLOCK_DELAY) / CLOCK_PERIOD))
        return zl.crossing_offset(wave["time"], wave["v(data)"], wave["ramp"], edges + SAMPLE_DELAY, vdd)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        thresholds = list(pool.map(threshold, seeds))
        offsets = list(pool.map(comparator, seeds))
    return thresholds, offsets


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    options = parser.parse_args()
    corner = corner_settings(options.corner)
    folder = ROOT / "build/zero_level" / corner["name"]
    if folder.exists():
        shutil.rmtree(folder)

    frequency, spectra, threshold, common_mode, shares, match_gain, conversion, mixer_current, load_noise = \
        if_noise(folder, header(corner))
    difference, transfer, lowpass_hz, detector_noise, level = detector(folder, header(corner), common_mode)

    worst = None
    for lo_hz, density in spectra.items():
        sigma = math.sqrt(zl.integrate(frequency, density))
        shift = zl.gaussian_mean(difference, transfer, sigma)
        if worst is None or shift > worst[2]:
            worst = (lo_hz, sigma, shift, density)
    lo_hz, sigma_if, shift, density = worst
    curvature = zl.gaussian_curvature(difference, transfer, sigma_if)
    sigma0 = math.hypot(zl.lowpass_sigma(frequency, density, curvature, lowpass_hz), detector_noise)

    thresholds, offsets = mismatch_runs(folder, lambda seed: header(corner, seed), common_mode, level, corner["vdd"],
                                        options.jobs)
    detector_offset = zl.three_sigma(thresholds[1:], thresholds[0])
    comparator_offset = zl.three_sigma(offsets[1:], 0.0)
    offsets_3sigma = math.hypot(detector_offset, comparator_offset)
    spare = zl.margin(threshold, shift, offsets_3sigma, sigma0)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    tail = shares["transconductor"]
    print("estimate: static .noise with one switch on, folded by hand; ngspice has no periodic noise analysis")
    print("estimate: sigma0 from the mean curvature of the detector over the IF noise, the IF density"
          " self-convolved at 0 Hz and the low-pass's noise bandwidth")
    print(f"corner = {corner['name']}")
    print(f"mixer_ua = {mixer_current:.2f}")
    print(f"match_gain_db = {20 * math.log10(match_gain):.2f}")
    print(f"conversion_gain_50mhz_db = {20 * math.log10(conversion):.2f}")
    print(f"load_resistor_noise_nv = {load_noise * 1e9:.2f}")
    for group, value in shares.items():
        print(f"{group}_share = {value / tail:.3f}")
    print(f"worst_lo_mhz = {lo_hz / 1e6:.1f}")
    print(f"if_noise_mv = {sigma_if * 1e3:.2f}")
    print(f"lowpass_khz = {lowpass_hz / 1e3:.1f}")
    print(f"detector_curvature_per_v = {curvature:.3f}")
    print(f"shift_mv = {shift * 1e3:.2f}")
    print(f"sigma0_mv = {sigma0 * 1e3:.3f}")
    print(f"detector_noise_mv = {detector_noise * 1e3:.3f}")
    print(f"detector_offset_3sigma_mv = {detector_offset * 1e3:.2f}")
    print(f"comparator_offset_3sigma_mv = {comparator_offset * 1e3:.2f}")
    print(f"offsets_3sigma_mv = {offsets_3sigma * 1e3:.2f}")
    print(f"threshold_mv = {threshold * 1e3:.2f}")
    print(f"margin_mv = {spare * 1e3:.2f}")
    print("seeds: " + " ".join(str(seed) for seed in SEEDS))
    print("detector thresholds_mv: " + " ".join(f"{value * 1e3:.2f}" for value in thresholds))
    print("comparator offsets_mv: " + " ".join(f"{value * 1e3:.2f}" for value in offsets))
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, zl.EstimateError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
