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
oscillator's schematic (see the pending list). Runs:

- (a) `make crossings` on the circuits of commit df11f58 (the base runs started from 4b8fd71, whose circuits are the same): base runs of `tuning`, `if_response`, `calibration` and `reception` at ss_cold, ss_hot, ff_cold and ff_hot, and the crossings.
- (b) `signoff sim signoff/gotif.toml tuning --corner tt` at commit 4b8fd71.
- (c) `signoff run signoff/oscillator.toml` at commit d317e0d (drawn and extracted oscillator).
- (d) `signoff sim signoff/gotif.toml reception_weak` at ss_hot and ss_cold, commit b6c26b1 (first ring, and the signal path before the trims of run i).
- (e) `signoff sim signoff/gotif.toml if_response` at the five corners and `reception` at tt, signal path of commit 647a2e8 with the first ring.
- (f) `signoff sim signoff/gotif.toml receiver --corner tt` and `calibration` at commit b62df20 (first ring).
- (g) `.ci/run` on a clean clone of commit f47faf1: SIGNOFF OPEN for the receiver, with only the model, agreement and flow rows failing, and SIGNOFF PASS for the drawn oscillator, in 5176 s of wall time.
- (h) `make drift` at commit 9bf5640 (tt, schematic, the drift bench's five conditions).
- (i) `signoff sim signoff/gotif.toml if_response --corner X --samples 0` at the five corners, with the detector's low-pass and the IF amplifier's C15 of commit 150b45b.
- (j) `signoff sim signoff/gotif.toml BENCH --corner X` at commit ce1ebab, with the benches of that commit: `calibration` at tt, ss_cold, ss_hot and ff_hot, `prescaler` at the five corners, `reception` at tt, ss_cold and ff_hot, `reception_weak` at ss_hot, `tuning --corner ss_cold --samples 2` and `receiver` at tt.

The whole `signoff run` of every configuration is made by `.ci/run`; its
figures are the sign-off, and `signoff/pending` holds every row and budget
that is not met, with its best figure.

| figure | limit | corner | value | run |
|---|---|---|---|---|
| decode with the calibrated word (`decode`) | 1 | five corners | 1 at each | g |
| decode with the chain settled (`decode`) | 1 | tt, ss_cold, ff_hot | 1 at each (step 180.4, 149.3 and 196.9 mV) | j |
| threshold at the end of the idle against the static one (`threshold_settled`) | at most 1 mV | tt, ss_cold, ff_hot | 0.68, 0.44 and 0.40 mV (45.09 against 45.77 mV, 46.51 against 46.96 mV, 43.58 against 43.98 mV), settled after 3.10, 3.28 and 2.90 us | j |
| decode at -55 dBm, IF nearest 50 MHz (`decode_weak`) | 1 | ss_hot, ss_cold | 1 and 1 (step 137.8 and 128.2 mV, threshold 32.0 and 31.1 mV read before the chain had settled, IF 41.5 and 36.3 MHz) | g |
| decode at -55 dBm with the chain settled (`decode_weak`) | 1 | ss_hot | 1 (step 151.7 mV, threshold 45.88 mV against 46.18 mV static, settled after 3.23 us, IF 41.53 MHz) | j |
| decode from reset (`decode_typical`) | 1 | tt | 1 (word 7) | g |
| decode from reset, pair from 7.8 us (`decode_typical`) | 1 | tt | 1 (word 7, settling 7.351 us, IF 31.58 MHz) | j |
| supply current | at most 350 uA | tt | 258.6 uA | g, j |
| IF under mismatch, 20 seeds (`tuning_in_band_mismatch`) | 10 to 50 MHz | ss_cold, ss_hot | 20.8 to 36.4 MHz over the 40 seeds | g |
| IF after calibration | 10 to 50 MHz | five corners | 31.6 (tt), 36.9 (ss_cold), 25.9 (ss_hot), 32.0 (ff_cold), 36.4 (ff_hot) MHz | g |
| IF after calibration, whole top level | 10 to 50 MHz | tt, ss_cold, ss_hot, ff_hot | 31.60, 36.97, 25.97 and 36.40 MHz | j |
| search settling | at most 10 us | five corners | 7.363 us | g |
| search settling, reset released at 0.2 us | at most 10 us | tt, ss_cold, ss_hot, ff_hot | 7.351 us (7.350 at ff_hot) | j |
| prescaler division (`prescaler_division`) | at least 700 MHz | five corners | 2003 (ss_cold), 2112 (ss_hot), and the top of the chirp at tt, ff_cold and ff_hot (2950, 2948, 2948) MHz | j |
| tuning monotonic | 1 | five corners | 1 at each | g |
| largest step | at most 30 MHz | five corners | 16.0 (ss_cold) to 17.0 (ff_cold) MHz | g |
| oscillator start-up | at most 250 ns | five corners | 18.7 (ff_cold) to 60.7 (ss_hot) ns | g |
| IF gain 10 to 50 MHz | at least 45 dB | five corners | 48.3 (ff_hot) to 53.5 (ss_cold) dB | i |
| offset loop phase margin | at least 45 deg | five corners | 91.2 to 92.9 deg | i |
| drawn oscillator monotonic (`oscillator_monotonic`) | 1 | tt, ss_cold, ff_hot | 1 at each | c |
| DRC, LVS of the drawn oscillator | clean, match | | no violation, match | c |
| model sensitivity, agreement, flow | | | not built yet | pending |

Frequencies of the ring at words 0 and 15, and where the search ends:

| corner | f(0) | f(15) | word, model search | word, calibration | end stop | run |
|---|---|---|---|---|---|---|
| tt | 471.8 MHz | 311.5 MHz | 7 | 7 | none | g; word and `end_stop` 0 also j |
| ss_cold | 387.7 MHz | 241.5 MHz | 1 | 1 | none | g; word and `end_stop` 0 also j, f(0) and f(15) also j (tuning) |
| ss_hot | 382.5 MHz | 240.6 MHz | 0 | 0 | word 0, every trial failed | g; word and `end_stop` 1 also j |
| ff_cold | 535.9 MHz | 368.8 MHz | 14 | 14 | none | g |
| ff_hot | 529.3 MHz | 364.6 MHz | 14 | 14 | none | g; word and `end_stop` 0 also j |
| tt, drawn and extracted | 338.3 MHz | 258.8 MHz | | | | c |
| ss_cold, drawn and extracted | 268.8 MHz | 198.4 MHz | | | | c |
| ff_hot, drawn and extracted | 390.0 MHz | 305.7 MHz | | | | c |

At the end stop of ss_hot the IF is still in band (25.9 MHz), since the
frequency plan puts f(0) above 358 MHz at the slowest corner and f(15) below
398 MHz at the fastest. The model search and the transistor calibration end
on the same word at every corner. Before the bank units became 1.15 um
(commit 5a98255) the calibration ended on word 15 at the ff corners (run a).

The prescaler draws 5.6 to 9.6 uA while the search runs and under 20 nA
after `done` (a). In j it drew 7.44, 5.60, 5.57 and 9.60 uA during the search
and -4.7, -1.6, 2.4 and 14.3 nA after it at tt, ss_cold, ss_hot and ff_hot.
On its own it divides a chirp by 8 up to 2003 MHz at ss_cold and 2112 MHz at
ss_hot, and to the chirp's top at tt and the ff corners (j), against a fastest
LO of 535.9 MHz.
Block currents in reception at ss_hot (a) are bias 5.5 uA, mixer 50.1 uA,
oscillator 66.2 uA, IF amplifier 88.3 uA, envelope detector 8.5 uA and
comparator 5.4 uA. After `done` in calibration at tt (j) the whole receiver
draws 258.6 uA: bias 5.37 uA, mixer 54.06 uA, oscillator 92.26 uA, IF
amplifier 88.10 uA, envelope detector 8.10 uA and comparator 5.57 uA. At
ff_hot the whole receiver draws 356.9 uA (a) and 357.4 uA after `done` in
calibration (j), over the 350 uA that the specification sets at tt.

CPU time of one run of each bench, in seconds. Figures of run j come first.
An older figure, with its run, is that bench's CPU before the present
benches (for calibration, reception and receiver, a shorter or smaller run),
and a cell that holds only an older figure was not run at j. Run j shared
the machine's 8 cores with up to thirteen simulations.

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| receiver | 2450 (older 1837, f) | | | | |
| reception | 1817 | 1641 (older 1460, a) | (older 1415, a) | (older 1818, a) | 2055 (older 1703, a) |
| reception_weak | | (older 1067, d) | 1732 (older 1034, d) | | |
| calibration | 1142 (older 839, f) | 993 (older 881, a) | 1008 (older 853, a) | (older 1204, a) | 1348 (older 1124, a) |
| prescaler | 17 | 16 | 15 | 16 | 16 |
| tuning | (older 90, b) | 85, mismatch samples 65 and 72 (older 78, a) | (older 75, a) | (older 108, a) | (older 100, a) |
| drift | (older 451, h) | | | | |
| logic | (older 1) | | | | |

Inside `.ci/run` (g), with up to eight simulations sharing the cores and the
older benches, the receiver took 2903 s at tt, reception 1674 to 2088 s,
reception_strong 1906 s, reception_weak 1624 and 1734 s, calibration 1004
to 1452 s and tuning at most 122 s. Each bench's time-out (`minutes`) is
about 2.5 times the largest CPU of run j where the bench was run there, so
that a machine twice as slow still finishes: receiver 103, reception 86,
reception_weak 73, calibration 57, tuning 5 (from the older 108 s at ff_cold,
above the 85 s of j) and prescaler 1 minute. The others keep the time-outs
set from run g: reception_strong 80 and drift 20 minutes, and the default
30 minutes for if_response.

The crossing
runs are recorded in the crossing runs document, and the layout is shown in
`doc/plots/oscillator_layout.png`.

## Operation

After power-up the host holds `rst_n` low until the supply and `iref` are
settled, then releases it. The benches ramp the supply over 100 ns and release
reset at 0.2 us, when the bias lines are within 1% of their final values at tt
and ss_cold. The search takes 118 cycles of the 16 MHz clock
(7.4 us) and raises `done`. `data_out` is not valid until `done` is high.

The word is set once, at reset, and the ring's frequency at a fixed word follows
the supply. The drift run (`make drift`, tt process, schematic, commit 9bf5640)
held the word found at 0 C and 1.08 V and the word found at 85 C and 1.32 V
at the other conditions and measured -0.04 MHz/C and 151 to 159 MHz/V. The
temperature range of 0 to 85 C moves the LO by less than 4 MHz, so a change
of temperature alone needs no new search, but the host pulses `rst_n` again
after the supply has moved by 100 mV since the last search.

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
| reception | command | one run stepping the word for the per-word frequencies, the search by the logic model, an operating point of the chain with both LO gates held at vdd, then the whole receiver with that word from power-up, idle to 4.5 us, a -50 dBm '1' from 4.5 to 9.5 us and a '0' from 9.5 to 14.5 us | decoded, supply_ua, block currents, if_mhz, lo_ripple_mv, startup_ns, chain_settle_us, threshold_mv, threshold_static_mv, threshold_error_mv, step_mv |
| reception_strong | command, tt | the same with a -30 dBm pair | decoded |
| reception_weak | command, ss_hot and ss_cold | the same with a -55 dBm pair and the word whose IF lies nearest 50 MHz in the band, noise-free | decoded, if_mhz, step_mv, threshold_mv |
| tuning | command | power-up runs of 300 ns at words 0 and 15 (word 15 at the corners only, not for mismatch samples), one run stepping the 16 words, the search by the logic model | startup_ns, monotonic, max_step_mhz, f_word0_mhz, f_word8_mhz, f_word15_mhz, if_mhz |
| if_response | deck | IF amplifier driven by the mixer and loaded by the detector, AC gain and the offset loop's loop gain | gain_min_db, gain_mid_db, gain_lo_db, phase_margin_deg |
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

Run the tests (pytest, then `signoff run` on every configuration in `signoff/`):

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
