# GOTIF

GOTIF is an always-on 408 MHz OOK wake-up receiver IP on IHP SG13G2, built
from sg13_lv transistors, cap_cmim capacitors and rppd resistors. It runs from
1.08 to 1.32 V over 0 to 85 C. The receiver uses an uncertain-IF architecture:
a single-balanced active mixer is driven by a free-running current-starved
ring oscillator, so the IF is only known to lie between 10 and 50 MHz. A
wideband IF amplifier, an envelope detector and a clocked comparator turn the
OOK envelope into data. At reset a successive-approximation search in
SystemVerilog sets the oscillator's 4-bit capacitor word from a count of the
LO, divided by 8 in a transistor prescaler that runs only during the search,
against the 16 MHz bench clock.

```
 rf_in -- match --> mixer --> if_amplifier --> envelope_detector --> comparator --> data_out
        (board)      ^ lo_p, lo_n                 det, ref (replica + dV)  ^ clk
                     |                                                    |
                 oscillator <-- word[3:0] -- calibration logic <-- clk, rst_n
                     +-- lo_ck --> prescaler (gate, /8) -- lo_div --> (counter, search) --> done
                                       ^-- enable ---------------------
 iref --> bias --> vbn, vbp to every block
```

## Results

The receiver's rows are judged on the schematics with estimated wire loads.
The oscillator is also drawn, and its own configuration checks the drawn cell
(DRC, LVS, extraction and `oscillator_monotonic`), but the extracted ring runs
far below its schematic, so the receiver's benches still simulate the
oscillator's schematic (see the pending list). The sensitivity is the
noise and error model's estimate, from block runs at each corner. Runs:

- (a) `make crossings` on the circuits of commit df11f58: base runs and the crossings (crossing runs document).
- (c) `signoff run signoff/oscillator.toml` at commit d317e0d (drawn and extracted oscillator).
- (h) `make drift` at commit 9bf5640 (tt, schematic, the drift bench's five conditions).
- (p) `.ci/run` on a clean clone of commit cb8c079 with an empty HOME: exit 0, SIGNOFF OPEN for the receiver with only the rows of the pending list failing, and SIGNOFF PASS for the drawn oscillator, in 4468 s of wall time.
- (m) `make zero_level ZERO_LEVEL_JOBS=2` at commit be46769 (estimate, five corners).
- (n) `signoff sim signoff/gotif.toml if_response --corner X` at commit 27c7e4f, 10 mismatch samples at each of the five corners.
- (t) `.ci/run` on a clean clone of commit 81ed07b with an empty HOME: exit 0, SIGNOFF OPEN for the receiver with only the rows of the pending list failing, and SIGNOFF PASS for the drawn oscillator, in 7098 s of wall time.
- (u) `signoff run signoff/oscillator.toml` at commit 007b54d (drawn and extracted oscillator, SIGNOFF PASS; `tuning` at tt, ss_cold and ff_hot).
- (v) `.ci/run` on a clean clone of commit 7d401ee with an empty HOME: exit 0, SIGNOFF OPEN for the receiver with only the rows of the pending list failing, and SIGNOFF PASS for the drawn oscillator, in 6382 s of wall time.
- (w) `signoff sim signoff/gotif.toml agreement --corner tt` with the code of commit 446cd8f (schematic, the two tones side by side).
- (r) `make noise_check` at commit c29a8c9 (tt, transient with seeded noise against the '0' level estimate, design notes).

`signoff/pending` holds every row and budget that is not met, with its best
figure.

| figure | limit | corner | value | run |
|---|---|---|---|---|
| decode with the calibrated word (`decode`) | 1 | five corners | 1 at each, step 143.4 (ss_cold) to 194.2 mV (ff_hot) | p |
| decode at -55 dBm, IF nearest 50 MHz (`decode_weak`) | 1 | ss_hot, ss_cold | 1 and 1 (step 156.1 and 141.1 mV, threshold before the pair 47.0 and 51.6 mV, IF 41.6 and 36.3 MHz; a second pair in the `reception` run) | p |
| decode at -30 dBm (`decode_strong`) | 1 | tt | 1 (step 174.7 mV; a second pair in the `reception` run) | p |
| decode from reset (`decode_typical`) | 1 | tt | 1 (word 7) | p |
| supply current | at most 350 uA | tt | 265.0 uA | p |
| IF after calibration | 10 to 50 MHz | five corners | 31.6 (tt), 37.0 (ss_cold), 41.9 (ss_hot), 32.0 (ff_cold), 36.4 (ff_hot) MHz, schematic ring. On the drawn and extracted ring, which the specification names, failing: the search ends at word 0 with the IF at 69.7 MHz (tt) and 139.2 MHz (ss_cold) | p, u |
| search settling | at most 10 us | five corners | 7.350 to 7.351 us | p |
| IF under mismatch, 20 seeds (`tuning_in_band_mismatch`) | 10 to 50 MHz | ss_cold, ss_hot | 20.8 to 36.4 MHz over the 40 seeds, schematic ring. On the drawn and extracted ring, which the specification names, failing: the search ends at word 0 with the IF at 69.7 MHz (tt) and 139.2 MHz (ss_cold), on the nominal ring, as no mismatch seed has run on the extracted cell | p, u |
| tuning monotonic | 1 | five corners and 40 seeds | 1 at each | p |
| largest step | at most 30 MHz | five corners | 15.9 (ss_cold) to 18.3 (ff_hot) MHz | p |
| oscillator start-up | at most 250 ns | five corners | 18.7 (ff_cold) to 60.7 (ss_hot) ns; 86 to 122 ns at the loaded word in reception | p |
| IF gain 10 to 50 MHz | at least 45 dB | five corners | 48.5 (ff_hot) to 53.3 (ss_cold) dB | p |
| IF gain under mismatch (`if_gain_mismatch`) | at least 45 dB | ss_cold, ss_hot, 10 samples | 52.4 to 53.7 and 48.1 to 49.7 dB | p |
| offset loop phase margin | at least 45 deg | five corners | 84.1 to 86.9 deg (acquisition mode 53.7 to 67.8 deg) | p |
| offset loop residual at the IF input (`offset_loop_residual`) | at most 0.04 mV | ss_cold, ss_hot, 10 samples | at most 0.026 mV | p |
| offset loop range in use (`offset_loop_range_use`) | at most 0.8 | ss_cold, ss_hot, 10 samples | at most 0.39 | p |
| threshold under mismatch (`threshold_mismatch`) | at least 35 mV | ss_cold, ss_hot, 10 samples | 47.4 mV lowest | p |
| threshold at the end of the idle against the static one (`threshold_settled`) | at most 1 mV | five corners | 1.26 (tt), 0.74, 0.29, 1.64 (ff_cold), 0.44 mV; missed at tt and ff_cold, pending; the shift is the solver's numerical noise, and copies of the deck with a 25 ps step and `reltol=1e-4` read 0.18 and 0.27 mV at tt and ff_cold outside CI (design notes) | p |
| '0' level margin over its budget | at least 0 | five corners | 20.3 (tt), 15.7 (ss_cold), 25.1 (ss_hot), 16.7 (ff_cold), 22.7 (ff_hot) mV, estimate | m |
| prescaler division (`prescaler_division`) | at least 700 MHz | five corners | 2003 (ss_cold), 2112 (ss_hot), and the top of the chirp (2948 to 2950 MHz) at tt, ff_cold and ff_hot | p |
| drawn oscillator monotonic (`oscillator_monotonic`) | 1 | tt, ss_cold, ff_hot | 1 at each | c, p |
| DRC, LVS of the drawn oscillator | clean, match | | no violation, match | c, p |
| sensitivity for a bit error rate of 1e-3 (`sensitivity`), model estimate | at most -55 dBm | five corners | -72.24 (tt), -71.76 (ss_cold), -67.48 (ss_hot), -75.19 (ff_cold), -70.73 dBm (ff_hot), each worst with the IF at 50 MHz; -76.32, -74.41, -72.37, -78.68 and -72.63 dBm at the calibrated IF of 31.6, 36.8, 25.9, 32.0 and 36.4 MHz | t |
| sensitivity under mismatch (`sensitivity_mismatch`), model estimate | at most -55 dBm | tt, 10 samples | -72.33 to -73.84 dBm | t |
| stretch sensitivity (`sensitivity_stretch`), model estimate | at most -60 dBm | five corners | as `sensitivity`, met at each | t |
| model against transistors on the detector step (`model_agreement`) | at most 2 dB | five corners | 1.104 (tt), 1.307 (ss_cold), 1.055 (ss_hot), 1.273 (ff_cold), 1.489 dB (ff_hot); the model reads high at every corner and level (design notes, model against transistors) | t |
| flow, replica loop | | | not built yet | pending |

The noise and error model's '0' level terms at the worst IF (50 MHz), and
the agreement bench's detector steps, transistors against model (t), in mV:

| corner | IF noise, rms | noise-only shift | sigma0 | detector offset, 3 sigma | comparator offset, 3 sigma | threshold | step at -78 dBm | step at -50 dBm |
|---|---|---|---|---|---|---|---|---|
| tt | 79.65 | 10.84 | 1.184 | 4.90 | 6.01 | 48.03 | 40.41 / 45.88 | 172.02 / 187.46 |
| ss_cold | 99.09 | 16.72 | 1.640 | 4.87 | 6.12 | 52.11 | 38.24 / 44.45 | 140.82 / 162.72 |
| ss_hot | 66.61 | 6.72 | 0.838 | 4.84 | 6.38 | 47.11 | 24.43 / 27.58 | 188.30 / 192.76 |
| ff_cold | 83.32 | 12.71 | 1.324 | 4.94 | 6.11 | 47.04 | 53.79 / 62.28 | 172.53 / 191.92 |
| ff_hot | 60.24 | 5.38 | 0.705 | 4.91 | 6.27 | 42.08 | 20.03 / 23.78 | 191.96 / 210.86 |

The threshold is the static one of the model; with the ring running the
agreement bench read 46.73, 51.05, 46.27, 45.26 and 41.18 mV. The LO's own
shift of the '0' level is at most 0.13 mV (ff_cold).

Frequencies of the ring at words 0 and 15, and where the search ends (p):

| corner | f(0) | f(15) | word, model search | word, calibration | end stop |
|---|---|---|---|---|---|
| tt | 471.7 MHz | 311.5 MHz | 7 | 7 | none |
| ss_cold | 387.7 MHz | 241.5 MHz | 1 | 1 | none |
| ss_hot | 382.5 MHz | 240.6 MHz | 0 | 1 | model: word 0, every trial failed |
| ff_cold | 535.8 MHz | 368.8 MHz | 14 | 14 | none |
| ff_hot | 530.1 MHz | 364.6 MHz | 14 | 14 | none |
| tt, drawn and extracted (u) | 338.3 MHz | 258.8 MHz | 0 | not run | model: word 0, every trial failed |
| ss_cold, drawn and extracted (u) | 268.8 MHz | 198.4 MHz | 0 | not run | model: word 0, every trial failed |
| ff_hot, drawn and extracted (u) | 389.9 MHz | 305.7 MHz | 2 | not run | none |

At ss_hot word 1 lies at the edge of the search's window: the model search
on the stepped frequencies rejects it and the transistor calibration keeps
it, so the IF is 25.5 MHz in `reception` and 41.9 MHz in `calibration`, both
in band.

After `done`, calibration at tt (p) measured 265.0 uA: bias 5.37 uA, mixer
52.05 uA, oscillator 92.34 uA, IF amplifier 96.71 uA, envelope detector
7.73 uA, comparator 5.56 uA and the stopped prescaler -4.6 nA. The prescaler
draws 5.6 to 9.7 uA while the search runs. At ff_hot the receiver draws
365.0 uA, over the 350 uA that the specification sets at tt.

CPU time of one run of each bench inside `.ci/run` (v), in seconds, with
eight or more simulations sharing the 8 cores and the oscillator's own
sign-off beside them for its first minutes:

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| receiver | 2806 | | | | |
| reception, with the project rows' second pair at tt, ss_cold and ss_hot | 4328 | 3779 | 3455 | 2366 | 2122 |
| calibration | 1343 | 1180 | 1214 | 1828 | 1939 |
| tuning | 107 | 96 | 94 | 152 | 129 |
| tuning, each mismatch sample | | 85 to 128 | 75 to 112 | | |
| prescaler | 46 | 35 | 23 | 33 | 31 |
| model | 279 | 257 | 247 | 312 | 283 |
| model, each mismatch sample | 213 to 236 | | | | |
| agreement | 1530 | 1340 | 1353 | 1605 | 1572 |

The benches held about 42,000 s of CPU, so on 8 cores the total sets the
wall time: run (v) took 6382 s, 5862 s of it for the receiver's rows and
505 s for its three faults, and the run behind that commit's landing passed
the 120 minutes that a landing allows (pending list, `cpu_budget`). The
agreement runs start last and ended run (v) with three cores idle for about
1250 s, so the agreement bench now runs its two tones in two copies of the
chain side by side, and its transistor side takes 4.5 us of wall time in
place of 7 us, for 1.5 us more of CPU. It ran by hand at tt (w). A whole
`.ci/run` with it has not run at this commit. The model bench runs the
ring's two simulations (stepping, then the LO at the IF output) beside its
block runs, and the
agreement bench runs the model's block runs beside its transistor runs, each
simulation with one thread in a folder of its own. The runs of the project
rows `decode_strong` and `decode_weak` are second pairs inside the
`reception` runs. Each bench's time-out (`minutes`) is at least 2.5 times
its largest CPU inside `.ci/run` (t), so that a machine twice as slow still
finishes: receiver 150, reception 195, calibration 85, agreement 65, model
20, tuning 7 and prescaler 2 minutes. On 2 cores the whole `.ci/run` would
take about four times as long, past the 120 minutes that a landing allows.
The crossing runs are recorded in the crossing runs
document, and the layout is shown in `doc/plots/oscillator_layout.png`.

## Operation

After power-up the host holds `rst_n` low until the supply and `iref` are
settled, then releases it. The benches ramp the supply over 100 ns and release
reset at 0.2 us, when the bias lines are within 1% of their final values at tt
and ss_cold. The search takes 118 cycles of the 16 MHz clock
(7.4 us) and raises `done`. `data_out` is not valid until `done` is high.
While the search runs, the IF amplifier's offset loop runs nine times faster
(its acquisition mode, on the logic's prescaler enable), so that the IF
chain has cancelled its input offset and the detector's threshold has
settled by the time `done` rises. Transients from power-up outside CI at
ss_cold settled the threshold to within 1 mV 4.2 to 4.8 us after the supply
ramp on three mismatch samples with 3.6 to 11.2 mV of input offset (design
notes, acquisition mode).

The host reads `data_out` once a bit, at the last rising edge of `clk` in
the bit. The model's bit error rate and sensitivity assume this rule, equal
numbers of '0' and '1', and 5 us bits.

The word is set once, at reset, and the ring's frequency at a fixed word follows
the supply. The drift run (`make drift`, tt process, schematic, commit 9bf5640)
held the word found at 0 C and 1.08 V and the word found at 85 C and 1.32 V
at the other conditions and measured -0.04 MHz/C and 151 to 159 MHz/V. The
drift run covers the typical corner only, where a supply change of about
100 mV keeps the IF in band. At the slow corner a rise of less than 100 mV
from 1.08 V moves the IF out of the band (failing), so the host searches
again, by pulsing `rst_n`, after every change of the supply. At the typical
corner the temperature range of 0 to 85 C moves the LO by less than 4 MHz.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_in | input | 408 MHz OOK from the board's lumped match |
| iref | input | bias reference current from the host's constant-gm source, sunk by the IP (5 uA at 27 C) |
| clk | input | 16 MHz clock, comparator strobe and logic clock |
| rst_n | input | asynchronous reset, released synchronously |
| data_out | output | comparator decision, latched on clk |
| done | output | search finished, prescaler stopped |

## Benches

Every bench is run by `signoff` at the corners of the locked limits, with the
schematics of the leaf cells and estimated wire loads. Decks use a 50 ps
maximum step. The drawn oscillator has a configuration of its own
(`signoff/oscillator.toml`), which runs DRC, LVS, capacitance extraction and
`tuning` on the extracted cell at tt, ss_cold and ff_hot. `make crossings`
runs `tuning`, `if_response`, `calibration` and `reception` once at the
crossings of the specified ranges, outside CI.

| bench | kind | what it runs | figures |
|---|---|---|---|
| receiver | deck, tt | whole receiver from power-up: reset released at 0.2 us, search with the logic in `d_cosim`, then a -50 dBm 1-0 pair through the match from 7.8 to 17.8 us | decoded, word, settle_us |
| calibration | deck | whole top level from power-up with the logic in `d_cosim` and the RF input terminated through the match, reset released at 0.2 us, to 8.2 us (about 0.6 us after `done`) | settle_us, if_mhz, word, end_stop, supply_ua and block currents after `done` |
| prescaler | deck | the prescaler alone on its own supply, driven through a kit inverter by a chirp from 200 MHz to 3 GHz in 200 ns | max_div_mhz |
| reception | command | one run stepping the word for the per-word frequencies, the search by the logic model, an operating point of the chain with both LO gates held at vdd, then the whole receiver with that word from power-up, idle to 4.5 us, a -50 dBm '1' from 4.5 to 9.5 us and a '0' from 9.5 to 14.5 us; at tt a -30 dBm pair follows, and at ss_cold and ss_hot a -55 dBm pair with the word whose IF lies nearest 50 MHz in the band, loaded at 14.5 us, each from 16.0 to 26.0 us | decoded, supply_ua, block currents, if_mhz, lo_ripple_mv, startup_ns, chain_settle_us, threshold_mv, threshold_static_mv, threshold_error_mv, step_mv; for the second pair strong_ or weak_ dbm, word, decoded, if_mhz, threshold_mv, step_mv |
| tuning | command | power-up runs of 300 ns at words 0 and 15 (word 15 at the corners only, not for mismatch samples), one run stepping the 16 words, the search by the logic model | startup_ns, monotonic, max_step_mhz, f_word0_mhz, f_word8_mhz, f_word15_mhz, if_mhz |
| if_response | deck | IF amplifier driven by the mixer and loaded by the detector, AC gain and the offset loop's loop gain in the receive and acquisition modes, with 10 mismatch samples at ss_cold and ss_hot | gain_min_db, gain_mid_db, gain_lo_db, phase_margin_deg, fast_phase_margin_deg, residual_mv, loop_range_use, threshold_mv |
| model | command | the stepping run and search; `.noise` of the mixer with one switch on and of the chain with both LO gates on, folded from both sidebands and 3LO ± IF; AC of match, mixer and IF amplifier; a stepped-tone transient of the IF chain for its limiting; a 0.45 us transient of the chain with the ring, from its operating point, for the LO at the IF output; the detector's DC transfer and low-pass; comparator noise; offsets over seeds 101 to 110 at a corner or the sample's own under mismatch; then the model's equations | sensitivity_dbm (worst over IFs of 10 to 50 MHz on both sides of 408 MHz), worst_if_mhz, calibrated_if_mhz, calibrated_sensitivity_dbm, and each term of the '0' level |
| agreement | command | the stepping run and search, then two copies of the chain side by side, each with the ring at that word from its operating point (LO gates and ring stage 1 held by `.ic` and released at 0) and idle to 1.5 us, one with -78 dBm to 4.5 us and the other with -50 dBm to 4.0 us at 408 MHz through the match; the model's block runs at the same corner beside them, less its offset runs | threshold_mv (ring running, weak tone's copy), f_lo_mhz and f_lo_high_mhz (each copy's LO, which the model's step at that level takes), step_low_mv, step_high_mv, their settling times, model_threshold_mv, model_step_low_mv, model_step_high_mv, step_error_db (the larger of the two step errors in dB) |
| zero_level | script, `make zero_level`, five corners, outside CI | `.noise` of the mixer with one switch on and of the chain, folded by hand, the detector's DC transfer, and the threshold and comparator offset over mismatch seeds 101 to 110 | each term of the '0' level budget and its margin, as an estimate |
| noise_check | script, `make noise_check`, tt, outside CI | the chain with the ring running at word 7 from power-up to 10 us, with seeded `trrandom` sources sized from the `.noise` runs of zero_level (seeds 11 and 12) and with them at zero | noise-only shift and sigma0 of det - ref from the transient beside the estimate's, and their ratios |
| logic | command, no corners | self-checking bench and reset test of the calibration logic in Icarus | failures, unknown_outputs |
| drift | command, tt, `make drift` | word found at one temperature and supply, held at the others | LO frequency and IF per condition |

`decoded` is 1 when every sample of `data_out` at a rising edge of `clk` is 0
in the microsecond before the pair, 1 in the last 40% of the '1' bit and 0 in
the last 40% of the '0' bit. `supply_ua` is the mean vdd current over the
pair, integrated over the transient's time points. `if_mhz` is the distance
between 408 MHz and the LO with the final word. `lo_ripple_mv` is the
amplitude of the LO component at the detector input while idle, from a
single-bin DFT over whole LO periods.

`chain_settle_us` is the time from power-up after which det - ref, averaged
over each clock period, stays within 1 mV of its mean over the last four clock
periods before the pair. `threshold_mv` is that mean, and `step_mv` counts the
rise of det - ref late in the '1' from it. The bench fails when det - ref still
moves by more than 1 mV inside those four periods, so the idle is never shorter
than the chain's settling. `threshold_static_mv` is ref - det at the operating
point of the chain alone with both LO gates held at vdd, and
`threshold_error_mv` is the magnitude of the difference between the two.

The calibration bench reads the words on the pins from reset release to its
end. Each trial word must follow from the one before it, and a trial passed
when its bit is still set in the next word. `end_stop` is 1 when the four
trials all failed (word 0) or all passed (word 15). The search never tries
the word beyond either end, so the bench cannot tell an end stop from a
target that lies just at it. The bench also fails when a bias line is more
than 2% from its idle value at reset release (`bias_error_pct`). Block
currents are averaged from 0.2 us after `done` to the end, with the
prescaler stopped. `max_div_mhz` is the highest chirp frequency over the
divided periods before the first that is not exactly 8 clock cycles, so a
figure near 3000 MHz means that the prescaler divided to the end of the
chirp.

## Use

Build everything and run the receiver from reset at the typical corner:

    make receiver

Run the tests (pytest, then `signoff run` on every configuration in `signoff/`, the oscillator's beside the receiver's, whose log `build/logs/oscillator.log` is printed when both end):

    make test

The sign-off tool `signoff` is required and is not part of this repository.
Only its last line `SIGNOFF PASS` means signed off. While rows of the
specification stand in `signoff/pending`, it ends with `SIGNOFF OPEN`.
`.ci/run` installs the Python packages, builds from source, runs `make test`,
prints the pending list and its own wall time. It also needs ngspice with
XSPICE `d_cosim`, xschem, Icarus Verilog, Magic and the IHP SG13G2 kit under
`PDK_ROOT` (default `/opt/pdk`).

## Contents

| path | what it holds |
|---|---|
| `circuits/*.sch` | xschem leaf cells: bias, mixer, oscillator, prescaler, if_amplifier, envelope_detector, comparator |
| `layout/` | Magic script that draws the oscillator with the kit's device generators, and the GDS post-step that adds EXTBlock over the rppd resistors |
| `circuits/gotif.spice` | hand-written top level above the leaves |
| `circuits/logic.spice` | kit standard cells and bridges between the analog nets and the logic |
| `rtl/calibration.sv` | counter of the prescaled LO, window timer, search and prescaler enable |
| `gotif/` | Python logic model and measurement code |
| `benches/` | ngspice decks and command benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, with the shared search vectors in `tests/cases/` |
| `doc/` | design review table, design notes, crossing runs, plots |
