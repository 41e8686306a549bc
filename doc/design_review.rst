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
       noise-only detector shift beside ``sensitivity_dbm`` waits for the
       model, which is not built yet and is listed as pending.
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
       ``rst_n`` after the supply has moved by 100 mV since the last search.
       With the ring biased from the rppd replica the temperature term is
       gone, but the supply term is four times that of the first ring. A
       ring that drifts less with the supply, or a search repeated by the
       logic, is still open.
     - ``make drift`` (``benches/drift.py``, tt process, schematic) held
       the word found at 0 C and 1.08 V and at 85 C and 1.32 V. The first
       ring moved 0.9 to 1.1 MHz/C and 31 to 43 MHz/V, the present one
       (commit 9bf5640) -0.04 MHz/C and 151 to 159 MHz/V, so the IF stays in
       band for a supply change of 101 mV (word found at 0 C and 1.08 V) and
       119 mV (85 C and 1.32 V). Run; the host's rule is given under Operation.
   * - R2.2
     - Four first-order stages holding 45 dB at 50 MHz still have gain at
       the LO, and the LO ripple that reaches the detector shifts its output.
       No row shows it.
     - serious
     - One RC pole between stages 3 and 4 took gain at 370 MHz from 16.4 to
       11.4 dB at tt, with mid-band gain 51.5 to 56.3 dB at the five corners.
       ``reception`` prints the LO amplitude at the detector. Adding it to the
       model's '0' level comes with the model.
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
