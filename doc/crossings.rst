Crossing runs
=============

The locked corners pair slow transistors with 1.08 V and wcs passives, and
fast transistors with 1.32 V and bcs passives. The runs below cross them: slow
transistors cold at 1.32 V and fast transistors hot at 1.08 V, which widen
the ring's spread most, and each transistor corner with the other passive
corner (slow with bcs, fast with wcs), with the reference current that its
temperature and resistor corner give. Each block's shortest bench ran once
at each crossing with ``make crossings`` (``benches/crossings.py``) on the circuits
of commit df11f58 (the base runs started from 4b8fd71, whose circuits are the
same), on the schematics with estimated wire loads. The base runs at the
locked corners are listed beside them. Every run is listed, failures too.

Oscillator
----------

``tuning``, with the logic model's search on the per-word frequencies:

.. list-table::
   :header-rows: 1

   * - case
     - f(0), MHz
     - f(15), MHz
     - largest step, MHz
     - start-up, ns
     - word
     - IF, MHz
   * - ss_cold, 1.32 V
     - 442.49
     - 283.74
     - 17.44
     - 24.69
     - 4
     - 26.95
   * - ff_hot, 1.08 V
     - 498.37
     - 342.72
     - 15.90
     - 42.64
     - 11
     - 36.77
   * - ss_cold, bcs
     - 442.15
     - 293.74
     - 15.31
     - 56.99
     - 5
     - 32.14
   * - ss_hot, bcs
     - 427.68
     - 286.06
     - 15.06
     - 58.10
     - 4
     - 33.76
   * - ff_cold, wcs
     - 438.43
     - 286.89
     - 16.48
     - 16.29
     - 4
     - 27.25
   * - ff_hot, wcs
     - 433.45
     - 283.65
     - 15.94
     - 18.11
     - 4
     - 31.25
   * - ss_hot (base)
     - 382.56
     - 242.01
     - 15.75
     - 60.71
     - 0
     - 25.44
   * - ff_cold (base)
     - 535.82
     - 370.75
     - 16.67
     - 18.71
     - 14
     - 30.22

Every crossing lies inside the range of the locked corners (382.6 to
535.8 MHz at word 0), so the spread over the whole range stays 1.40 at word 0.
Since the ring follows 1/(rppd·C), the passive corner moves it more than the
transistor corner, and each passive crossing lands near the middle.

IF amplifier and detector
-------------------------

``if_response``:

.. list-table::
   :header-rows: 1

   * - case
     - gain 10 to 50 MHz, dB
     - gain at 370 MHz, dB
     - threshold, mV
     - phase margin, deg
     - low-pass, kHz
   * - ss_cold, 1.32 V
     - 55.50
     - -0.50
     - 51.21
     - 91.24
     - 291.1
   * - ff_hot, 1.08 V
     - 47.74
     - 4.13
     - 40.16
     - 93.14
     - 335.9
   * - ss_cold, bcs
     - 51.97
     - 6.47
     - 46.79
     - 91.56
     - 357.6
   * - ss_hot, bcs
     - 48.61
     - 4.24
     - 46.03
     - 92.49
     - 355.0
   * - ff_cold, wcs
     - 53.70
     - -0.83
     - 45.26
     - 91.14
     - 275.1
   * - ff_hot, wcs
     - 49.40
     - -3.10
     - 44.27
     - 92.91
     - 275.3

The gain holds the specification's 45 dB at every crossing. With bcs passives
at the slow corners the post-detection corner rises to 355.0 and 357.6 kHz,
above the 250 to 350 kHz of the level plan, since the low-pass resistors are
rppd. The gain at 370 MHz of 6.47 dB at ss_cold with bcs passives is over the
+6 dB budget, as it was at ff_cold on the locked corners.

The detector's gate capacitors were then made 5.8% wider and C15 across the
IF amplifier's stage 1 outputs 4.4 um square, and ``python3
benches/crossings.py if_response`` ran again on those circuits. Every
crossing exited 0 with the IF gain 47.58 dB (ff_hot, 1.08 V) to 55.16 dB
(ss_cold, 1.32 V), gain at 370 MHz at most 3.50 dB (ss_cold, bcs), the
post-detection corner 260.1 kHz (ff_cold, wcs) to 338.0 kHz (ss_cold, bcs),
and phase margin 91.10 to 93.12 degrees, so both budgets now hold at the
crossings.

Prescaler and calibration logic
-------------------------------

``calibration``, the search from power-up with the logic in co-simulation:

.. list-table::
   :header-rows: 1

   * - case
     - word
     - IF, MHz
     - settling, us
     - fastest toggle, MHz
     - current while searching, uA
   * - ss_cold, 1.32 V
     - 5
     - 39.39
     - 7.363
     - 2060
     - 7.44
   * - ff_hot, 1.08 V
     - 11
     - 36.77
     - 7.363
     - 2066
     - 7.22
   * - ss_cold, bcs
     - 5
     - 32.35
     - 7.363
     - 1817
     - 6.13
   * - ss_hot, bcs
     - 4
     - 33.92
     - 7.363
     - 1815
     - 5.98
   * - ff_cold, wcs
     - 4
     - 27.43
     - 7.363
     - 2056
     - 8.47
   * - ff_hot, wcs
     - 4
     - 31.27
     - 7.363
     - 2063
     - 8.97

The prescaler's first stage toggles at 1815 MHz or more at every crossing,
over three times the fastest LO of any corner (535.8 MHz).

Receiver
--------

``reception``, a -50 dBm 1-0 pair with the word that the logic model finds:

.. list-table::
   :header-rows: 1

   * - case
     - word
     - IF, MHz
     - decoded
     - step, mV
     - threshold, mV
     - supply, uA
   * - ss_cold, 1.32 V
     - 4
     - 26.78
     - 1
     - 158.44
     - 31.74
     - 233.7
   * - ff_hot, 1.08 V
     - 11
     - 36.79
     - 1
     - 171.25
     - 32.91
     - 304.8
   * - ss_cold, bcs
     - 5
     - 32.08
     - 1
     - 154.39
     - 39.59
     - 226.5
   * - ss_hot, bcs
     - 4
     - 33.71
     - 1
     - 182.67
     - 39.53
     - 269.1
   * - ff_cold, wcs
     - 4
     - 27.26
     - 1
     - 161.51
     - 24.63
     - 259.8

The ff_hot crossing with wcs passives was not run. Its base run at ff_hot
decoded (word 14, IF 34.60 MHz, step 190.42 mV), but ``signoff sim`` exited
non-zero because it judged the supply at that corner (356.9 uA against the
350 uA that the specification sets at tt), and the script takes a non-zero
exit of the base run as a failure.

The threshold in these transient runs is the idle difference between
reference and detector, lower than the operating-point threshold of
``if_response`` because the idle detector carries rectified LO.
