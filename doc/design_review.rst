Design review
=============

The plan was reviewed before design by reviewers who had no part in it and
worked from the requirements and the plan alone. Each finding below is a
failing case that they could show, with its severity, the fix taken into the
plan and the test or run that covers it. The column "run" says whether that
test or run has been made on the circuits of this repository, and by which
command.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, and whether it has run
   * - DR1
     - A 20 us run of the whole receiver from reset at every corner cannot
       fit the CI time (25 min a corner at a 50 ps step, over 50 min at
       25 ps).
     - serious
     - The run from reset with the logic is held at tt (``receiver``).
       Every corner gets ``calibration`` and ``reception``. Maximum step
       50 ps.
     - ``receiver`` runs at tt only, ``calibration`` and ``reception`` at every
       corner, each deck at a 50 ps maximum step. The CPU time of every bench
       at every corner is recorded in the results of the README, and
       ``.ci/run`` prints its wall time. The check of ``reception`` at 25 ps
       is a recorded run (see the design notes).
   * - DR2
     - Tuning measured nothing it claimed: 60 ns per word from power-up is
       shorter than a late start-up, and a failed measure kept the previous
       word's value.
     - serious
     - Start-up from power-up runs of at least 300 ns at words 0 and 15,
       frequencies from one continuous run that steps the word, and a failed
       measure fails the bench.
     - The unit tests of ``gotif.oscillation`` (known sine, never-oscillating,
       truncated and stalled inputs) run in every CI. ``oscillator_startup``
       runs at every corner in ``signoff run``.
   * - DR3
     - With tail currents from a fixed 5 uA, four stages spread from -9 to
       +6 dB over the corners, so 48 dB at tt gives 39 dB at ff_hot.
     - serious
     - The bench reference is a constant-gm current (proportional to T,
       inverse to rppd), locked per corner, and the mixer and IF stages are
       biased from it.
     - ``if_gain`` runs at all five corners in ``signoff run``. The
       noise-only detector shift is printed beside ``sensitivity_dbm`` by
       the ``model`` bench at every corner.
   * - DR4
     - 48 dB mid-band with 45 dB at 50 MHz leaves +6 to +12 dB at the LO, and
       a single-balanced mixer puts 35 to 70 mV of LO on its loads.
     - serious
     - Gain at the LO budgeted at +6 dB at most. The mixer keeps its LO
       ripple under 5 mV with a bleed and a shunt pole.
     - ``if_response`` prints ``gain_lo_db`` and ``reception`` prints
       ``lo_ripple_mv``, both at every corner. Gain at 370 MHz is -8.0 to
       4.95 dB over the five corners (schematic, with C15 of 4.4 um across
       the stage 1 outputs), within the +6 dB budget.
   * - DR5
     - A 150 kHz post-detection low-pass leaves 15% of a strong '1' 2 us
       into the next '0'.
     - serious
     - Corner between 250 and 350 kHz, and the decision window is the last
       40% of each bit.
     - The project's own row ``decode_strong`` (a -30 dBm pair through
       ``reception``) runs at tt in ``signoff run``.
   * - DR6
     - A bank of 1, 2, 4 and 8 units and one dummy cannot load both outputs
       of a stage equally.
     - minor
     - 15 units and a dummy on each output, in one 4 by 8 common-centroid
       array.
     - ``tuning_monotonic_mismatch`` runs over 20 seeds at ss_cold and
       ss_hot on the schematic. The bank is not drawn yet, so its LVS has not
       run.
   * - DR7
     - Ring and buffer current from C V f come to about 65 uA, over the
       60 uA budgeted.
     - minor
     - Oscillator budget 70 uA, total 196 uA.
     - ``supply_current`` runs at tt, and ``reception`` prints the current of
       each block at every corner.
   * - DR8
     - A 4-bit bank with its largest step under 30 MHz covers a ring spread
       of about 1.5 at one word, while rppd and cap_cmim alone spread 1.49.
     - serious
     - Ring spread budgeted at 1.5, tuning ratio at least 1.7, largest step
       27 MHz, bias chosen for the smallest spread.
     - ``tuning`` runs at all five corners. The crossing runs have not been
       made and are listed as pending. The ring misses the spread budget
       (1.70 at word 0 between ss_cold and ff_hot, schematic).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, and whether it has run
   * - R2.1
     - The word is set once at reset. A later change of temperature or
       supply moves the ring at a fixed word, and the IF can leave the band
       or land on the LO while ``done`` stays high.
     - serious
     - ``data_out`` is valid only while ``done`` is high, and the host pulses
       ``rst_n`` after every change of the supply: at the slow corner a rise
       of less than 100 mV from 1.08 V moves the IF out of the band
       (failing). With the ring biased from the rppd replica the
       temperature term is gone at the typical corner, but the supply term
       is four times that of the first ring. A
       ring that drifts less with the supply, or a search repeated by the
       logic, is still open.
     - ``make drift`` (``benches/drift.py``, tt process, schematic) held
       the word found at 0 C and 1.08 V and at 85 C and 1.32 V. The first
       ring moved 0.9 to 1.1 MHz/C and 31 to 43 MHz/V, the present one
       (commit 9bf5640) -0.04 MHz/C and 151 to 159 MHz/V, so at the typical
       corner the IF stays in band for a supply change of 101 mV (word found
       at 0 C and 1.08 V) and 119 mV (85 C and 1.32 V), and the temperature
       range of 0 to 85 C moves the LO by less than 4 MHz. The drift run
       covers the typical corner only and holds no word at the slow or fast
       corners. Run at tt; the host's rule is given under Operation.
   * - R2.2
     - Four first-order stages holding 45 dB at 50 MHz still have gain at
       the LO, and the LO ripple that reaches the detector shifts its output.
       No row shows it.
     - serious
     - One RC pole between stages 3 and 4 took gain at 370 MHz from 16.4 to
       11.4 dB at tt, with mid-band gain 51.5 to 56.3 dB at the five corners.
       ``reception`` prints the LO amplitude at the detector. Adding it to the
       model's '0' level: the ``model`` bench takes the LO at the IF output
       from a short transient with the ring and prints its shift.
     - ``if_response`` at the five corners and ``reception`` at every
       corner. With C15 of 4.4 um the gain at 370 MHz is at most 4.95 dB
       (ff_cold) and ``reception`` gave 11.8 and 12.1 mV of LO at the
       detector at ff_cold and ff_hot, within the budgets. Run.
   * - R2.3
     - No configuration of kind analog holds the drawn oscillator, so a
       layout that breaks the rules or differs from its schematic would pass.
     - serious
     - A configuration of kind analog for the oscillator cell, holding its
       tuning and start-up rows, comes with the layout.
     - Not built yet. Listed in the pending list.
   * - R2.4
     - The agreement check at -50 dBm runs with the IF amplifier limiting,
       so a model conversion gain 6 dB too high would pass.
     - serious
     - The agreement bench compares a second level where the amplifier is
       linear (about -75 dBm), also within 2 dB.
     - Not built yet. Listed in the pending list with the model.

Review of the first receiver
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, and whether it has run
   * - R3.1
     - At ss_hot a -55 dBm tone at a 50 MHz IF gave a noise-free detector
       step of 31 mV against a threshold of 53 mV, so the chain decoded only
       near -51.5 dBm there.
     - serious
     - Mixer resized for -0.4 to +4.1 dB of conversion gain at a 50 MHz IF,
       IF amplifier for 48.3 to 53.5 dB from 10 to 50 MHz, threshold 44.0 to
       47.0 mV over the corners, falling rather than rising with
       temperature.
     - Project row ``decode_weak`` (``reception_weak``, a -55 dBm pair with
       the word whose IF is nearest 50 MHz, noise-free) at ss_hot and
       ss_cold. Run at ss_hot and ss_cold with the first ring (commit b6c26b1 with the new signal path): decoded at both, step 136.0 and 123.0 mV against thresholds of 32.9 and 32.3 mV at IFs of 43.3 and 40.9 MHz. It runs again in every ``signoff run``.
   * - R3.2
     - Ring spread 1.70, and about 4% frequency sigma from small shared bias
       diodes; 9 of 20 seeds at ss_cold landed the IF above 50 MHz.
     - serious
     - Ring starved from an rppd replica, so that its frequency follows
       1/(rppd·C); bias reference of 16 fingered units. See the design notes
       (ring spread over process and temperature).
     - ``tuning`` at five corners in ``signoff run`` and at the crossings in
       ``make crossings``; ``tuning_in_band_mismatch`` over 20 seeds at
       ss_cold and ss_hot. Run on the schematic: spread 1.40 at word 0 over the five corners and 1.40 with the crossings included (``make crossings``, ``tuning``); 9 seeds at ss_cold gave about 1.2% sigma against the 0.7% of the plan, which is listed as pending. ``tuning_in_band_mismatch`` runs in every ``signoff run``. On the drawn and extracted ring the frequency is far lower (pending list).
   * - R3.3
     - Tuning read word 0 while the ring still settled, and the LO was loaded
       by 10 fF instead of the mixer.
     - serious
     - Word 0 is held 300 ns from power-up, a frequency whose two halves
       differ by more than 0.1% fails the bench, and the mixer and one
       prescaler input load the LO.
     - Unit tests with a drifting sine (``tests/test_oscillation.py``) in
       every CI; ``tuning_largest_step`` at five corners. Run in every CI.
   * - R3.4
     - Measurement code in the benches had no tests, and six one-line
       mutations of the package passed its tests.
     - serious
     - The code is in ``gotif/`` (waveform, tuning, calibration, drift,
       reception) with known-answer tests and one test for each mutation.
     - pytest in every CI. Each of the six mutations was applied by hand to
       a copy and made at least one test fail (run once while the tests were
       written, not part of CI).
   * - R3.5
     - The logic's planted fault had no ``[[fault]]`` entry.
     - minor
     - ``tests/faults/strict_threshold.patch`` with ``fails =
       "spec:logic_bench"``.
     - The fault check of every ``signoff run``. Run in every ``signoff run``; a second planted fault (bank bits 1 and 2 swapped, caught by ``tuning_monotonic``) and the layout fault (a bank unit on the wrong word, caught by LVS in the oscillator's own configuration) run beside it.
   * - R3.6
     - The README's figures cited a run older than the first commit, its CPU
       table was half blank, its landing margin held only for small steps,
       and it hid the end stops.
     - minor
     - Each figure names its run and commit, the CPU table is full, and the
       word and end stop of each corner are given.
     - Read in the README of this commit.
   * - R3.7
     - 1 um cap_cmim under the minimum, mixer mirrors off their unit fingers,
       post-detection corner 245 kHz at ss_hot, IF bench loaded by 10 fF,
       ``calibration.sp`` naming the kit's path, an unused rsync in CI.
     - minor
     - Each mended at its cause; the bank units are 1.15 um, the smallest
       square that meets the kit's MIM area rule.
     - DRC of the drawn oscillator in ``signoff run signoff/oscillator.toml``;
       ``if_response`` at five corners (low-pass 275.9 to 316.6 kHz). ``signoff run signoff/oscillator.toml`` gave no DRC error and an LVS match.
   * - R3.8
     - The receiver took 52 min of CPU at tt, and a clean clone's CI failed
       on a second machine after 89 minutes.
     - serious
     - Prescaler and clock gate in transistors, ``option xtrtol=7`` in every
       deck with XSPICE devices, the pair started soon after ``done``.
       Trapezoidal integration was tried on every bench and gave at most 5%
       (design notes).
     - CPU of every bench at every corner in the README, and the wall time
       that ``.ci/run`` prints. The receiver still takes 1837 s of CPU at tt against 25 min (2903 s inside ``.ci/run``, where eight simulations share the cores), after three recorded attempts (design notes), and is listed as pending. ``.ci/run`` took 5176 s of wall time on a clean clone of commit f47faf1.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, and whether it has run
   * - R4.1
     - A ring limited only by its starving current loses about 20% over the
       supply range, which the locked corners never show.
     - serious
     - Frequency set by rppd and capacitance through the replica, so the
       supply term is small.
     - ``tuning`` at the supply and passive crossings in ``make crossings``,
       recorded in the crossing runs document. Run once: f(0) 442.5 MHz at ss_cold and 1.32 V and 498.4 MHz at ff_hot and 1.08 V, and 427.7 to 442.1 MHz at the four passive crossings, all inside the 382.6 to 535.8 MHz of the locked corners (schematic).
   * - R4.2
     - The first revised inequality counted mismatch twice.
     - serious
     - Bounds F(1 − m) ≥ 358 MHz and S·F(1 + m)/R ≤ 398 MHz.
     - ``tuning_in_band_mismatch`` and ``tuning_largest_step``. Both run in every ``signoff run`` on the schematic.
   * - R4.3
     - A prescaler of kit flip-flops would add 122 devices to every step of
       the receiver.
     - serious
     - Prescaler of true single-phase-clock dividers behind a glitch-free
       gate, 42 devices.
     - ``calibration`` at five corners prints the prescaler's fastest
       toggle and its current. Run at the five corners and at the crossings: fastest toggle 1815 to 2066 MHz against a fastest LO of 535.8 MHz, 5.6 to 9.6 uA while searching.
   * - R4.4
     - Where the chain limits, ss_cold can have the smaller step, and the
       highest in-band IF at ss_hot was 46 MHz.
     - serious
     - ``decode_weak`` at ss_hot and ss_cold with the word whose IF is
       nearest 50 MHz, printing the IF.
     - ``decode_weak``. Run at ss_hot and ss_cold in every ``signoff run``.
   * - R4.5
     - The start-up row covers every word, while tuning powers up at words 0
       and 15 only.
     - minor
     - Reception prints ``startup_ns`` at its loaded word.
     - ``reception`` at five corners. Run at ss_cold, ss_hot, ff_cold, ff_hot and the two supply crossings: 91.8 to 125.3 ns (``make crossings``).

Review of the corners, mismatch and drawn oscillator
----------------------------------------------------

The receiver with its closed corners, its transistor prescaler and its drawn
oscillator was read as netlists, layout scripts, extracted capacitances and
CI logs, with short single-block runs, two runs of the chain with the ring
running, 40 mismatch samples of ``if_response`` at the slow corners and a
clean clone's CI. The plan was changed where a finding showed it wrong.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, and whether it has run
   * - R5.1
     - The '0' level had no measured margin. Every decode bench is
       noise-free, and the IF noise alone raises the detector output while
       the offsets of detector, replica and comparator move it further,
       against a threshold of 46.6 mV at ss_cold: about 6 mV to spare by a
       first estimate.
     - serious
     - The '0' level budget of the level plan. The threshold now falls with
       temperature as the noise-only shift does, the detector pair and
       replica are 4 by 1 um, and the mixer's gate resistor and bleed were
       changed (design notes, '0' level budget).
     - ``make zero_level`` estimates each term at the five corners (static
       ``.noise`` with one switch on, folded by hand, so an estimate). Run
       at commit be46769: margins of 15.7 (ss_cold) to 25.1 mV (ss_hot)
       over the budget. The project row ``threshold_mismatch``
       holds the threshold of each of 10 samples at ss_cold and ss_hot
       against the budget's bar (run in every ``signoff run``). The rows
       ``sensitivity`` and ``sensitivity_mismatch`` come from the ``model``
       bench, which prints each term of the '0' level, and run in every
       ``signoff run``: in the clean-clone ``.ci/run`` of commit 81ed07b,
       -75.19 (ff_cold) to -67.48 dBm (ss_hot), worst with the IF at 50 MHz
       at every corner, and -72.33 to -73.84 dBm over 10 mismatch samples at
       tt; the model's detector steps stood 1.055 to 1.489 dB above the
       transistors' (``model_agreement``).
   * - R5.2
     - The offset loop corrected only about ±4.5 mV at the IF input against
       an input offset of several mV under mismatch. Of 10 samples of
       ``if_response`` at ss_cold, 4 failed their crossover measure and 2
       more fell to 11.5 and 17.1 dB.
     - serious
     - Run with mismatch on one group at a time, the mixer's switches set
       5.3 mV of the 5.7 mV rms input offset at ss_cold. The loop's range was
       widened to ±33.1 mV at ss_cold and ±43.9 mV at ss_hot (5.9 and 7.3
       sigma) with more injection current, little degeneration and longer
       sense loads. While the search runs (``enable`` high) the sense pair
       takes nine times its current into a ninth of its loads, so a sample
       with 11.2 mV of input offset settles from power-up before ``done``
       (design notes, offset loop under mismatch, acquisition mode).
     - Locked row ``if_gain_mismatch`` and the project rows
       ``offset_loop_residual``, ``offset_loop_range_use`` and
       ``threshold_mismatch``, each over 10 samples at ss_cold and ss_hot.
       Run at commit 27c7e4f with ``signoff sim signoff/gotif.toml
       if_response --corner X`` at the five corners, 10 samples each: IF
       gain 48.0 to 53.7 dB, range in use at most 0.39, residual at most
       0.026 mV, threshold 42.4 to 55.1 mV, phase margin 62.5 to 90.9
       degrees, and 51.3 to 70.9 degrees in the acquisition mode. The
       settling from power-up under mismatch was run once outside CI, at
       ss_cold on three seeds (design notes). Runs in every
       ``signoff run``.
   * - R5.3
     - The IF ``.noise`` held both LO gates on, where the transconductor's
       noise cancels at the output, so the front end's noise was counted low;
       the gate resistor took about half the signal power and the bleed
       added about 85% of the transconductor's noise.
     - serious
     - The estimate takes the mixer with one switch on and folds the
       band-limited sources from both sidebands and 3LO ± IF. The gate
       resistor is 5.6 kOhm (source-to-gate gain 8.8 to 11.9 dB at tt) and
       the bleed is degenerated, with an RC ahead of its gate (its noise
       share 0.90 to 0.27 of the transconductor's).
     - ``make zero_level`` (run, figures above). The model's noise check,
       ``make noise_check`` (a seeded ``trrandom`` transient at tt with the
       ring running, outside CI), ran once at commit c29a8c9: noise-only
       shift 13.76 ± 0.37 mV against 12.13 mV estimated, sigma after the
       low-pass 1.311 mV (± 20%) against 1.333 mV (design notes, seeded-noise
       check of the '0' level). Not run at the other corners.
   * - R5.4
     - The drawn ring runs 28% below its schematic with a tuning ratio near
       1.3, short of the spread it must cover.
     - serious
     - Bank split over two stages at equal current, larger units, wiring
       budgets a node, schematic back-annotated (frequency plan).
     - Not built yet; listed as pending (``oscillator_extracted``).
   * - R5.5
     - The replica loop's stability is not shown, and its output device
       sits at the edge of saturation at ss_cold.
     - serious
     - Locked row ``replica_loop_stability`` with a ``replica_loop`` deck,
       and more loop gain.
     - Comes with the redrawn ring; the row is listed as pending.
   * - R5.6
     - CI took 86 minutes, and no run outside tt had the whole circuit with
       its logic acting.
     - serious
     - ``calibration`` is the whole top level from power-up with the logic
       in ``d_cosim`` at every corner, and stops shortly after ``done``. The
       prescaler's chirp has a bench of its own (``prescaler``, project row
       ``prescaler_division``). The receiver releases reset at 0.2 us and
       starts its pair soon after ``done``. Seeded tuning runs skip the
       word-15 power-up. The project rows' pairs (``decode_strong`` at tt,
       ``decode_weak`` at ss_cold and ss_hot) follow the -50 dBm pair inside
       the ``reception`` run, so they start with the locked rows' runs.
     - ``calibration`` and ``prescaler`` at five corners in every ``signoff
       run``. The CPU of each bench is in the README, and ``.ci/run`` prints
       its wall time: 6255 s on a clean clone of commit 85bade9, when the
       three runs of the project rows ``decode_strong`` and ``decode_weak``
       set the last 41 minutes, and 4468 s on commit cb8c079 with their
       pairs inside the ``reception`` runs, over the 45 minutes of the budget
       and the aim of 60, and listed as pending (``cpu_budget``). The whole
       top level now runs with its logic at every corner (``calibration``),
       which costs CPU; the tt run of ``reception`` (4016 s) sets the wall
       time now.
   * - R5.7
     - Bit 0 of the bank is not common-centroid and the two outputs are not
       interleaved, so one ring node carries 2.1 fF more than the other.
     - minor
     - Both outputs interleaved and bit 0 centred in the redrawn bank.
     - Comes with the redrawn ring; pending.
   * - R5.8
     - Smaller slips: the threshold held flat over temperature, the detector
       pair's offset not budgeted, the low-pass capacitors as PMOS gates
       near inversion, the sense pair's tail fingers off the mirror rule, a
       waveform test that asserts nothing, a pending row citing the first
       ring's CPU, the README's pair times of an older deck.
     - minor
     - The threshold and the detector pair are mended (R5.1). The window
       check of the waveform code returns its sample count and its test
       asserts it. The pending list and the README's pair times follow the
       present benches. The PMOS gate capacitors of the low-pass are not
       changed: the corner stays between 250 and 350 kHz at the corners and
       crossings, but how it moves with the detector's level was not run.
       The tail fingers of the oscillator's sense amplifier are left for the
       redesign of the ring and its replica loop.
     - pytest in every CI for the waveform test. The rest was read in the
       design notes, the README and the pending list of this commit.
   * - R5.9
     - The reception benches read the threshold while the chain still
       settled from power-up (31 to 33 mV printed where the settled figure is
       45 to 47 mV), and the '1' bit started before the chain had settled.
     - serious
     - The reception family idles 4.5 us, prints the chain's settling time
       (``chain_settle_us``), reads ``threshold_mv`` over the last four
       clock periods of the idle and compares it with the static threshold
       from an operating point of the chain with both LO gates at vdd.
     - Project row ``threshold_settled`` (at most 1 mV) on ``reception`` at
       the five corners. Run in ``.ci/run`` on commits 85bade9 and cb8c079, alike: 1.26 mV at tt
       and 1.64 mV at ff_cold, missed, and 0.74, 0.29 and 0.44 mV at
       ss_cold, ss_hot and ff_hot. The running LO raises det by 1.1 mV over
       the static point at tt (design notes, reception read the chain before
       it settled). The shift is the solver's numerical noise at the 50 ps
       step, which the detector rectifies: copies of the deck run by hand to
       the end of the idle with a 25 ps step and ``reltol=1e-4`` read 0.18 mV
       at tt and 0.27 mV at ff_cold (design notes, numerical noise of the
       ring-running transient). The row is in the pending list, since CI
       cannot afford that step.
