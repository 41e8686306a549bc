Design notes
============

Each failure met while the blocks were designed is kept here with its cause
and its fix. Every figure is from a simulation of the schematics, at tt unless
a corner is named. Where a note names no bench, the figure comes from a
transient, AC or operating-point run of that block alone, made outside CI
while it was designed and not kept in the repository.

Mirror widths against the bias diode
------------------------------------

A mirror drawn as ``w=6u ng=1`` from the ``w=2u l=2u`` bias diode gave 3.86
times iref instead of 3, because narrow-width and edge effects differ between
one wide finger and the diode's single narrow one. Every mirror is now drawn
as k fingers of the unit (``w=2k u ng=k``), or as unit devices in series for
a fraction of iref.

Mixer transconductor ratio
--------------------------

The transconductor drawn as ``w=8u ng=2`` against a 1 um replica carried
29 uA instead of 20 uA, for the same reason. It is now eight fingers of 1 um.

Parasitic capacitance of long rppd resistors
--------------------------------------------

The kit's rppd model puts half of the body capacitance on each terminal. A
2 MOhm sense resistor hung directly on the IF outputs pulled the fourth stage's
pole from 110 MHz to 30 MHz. The offset loop's low-pass now sits behind a sense
pair, and long resistors are split into series segments.

Detector level at ff_hot
------------------------

At ff_hot the detector output rose above vdd - 0.5 V, out of the comparator's
input range. A resistor shared by both loads of the fourth IF stage lowers the
output common mode, and the stage 2 and 3 loads were raised to 47 kOhm to win
back the 0.3 dB this cost at ss_hot.

Threshold spread
----------------

A narrow 0.6 um PMOS threshold source gave a threshold of 57 to 85 mV over the
corners (det - ref with no signal, ``if_response`` at the five corners). One unit PMOS carrying iref/4 into 36 kOhm gives 41.7 to 59.5 mV,
because iref tracks the rppd sheet resistance.

Loop-gain testbench sharing the LO
----------------------------------

The broken-loop copy of the IF amplifier in ``if_response`` first shared the
AC-driven LO of the main copy, which put the LO's signal into the loop gain.
The copy has its own static LO.

Offset loop stuck at start-up
-----------------------------

With the LO sources starting at the rails, the operating point put the whole
mixer current on one side. The offset loop saturated, and its correction node
recovers with a time constant near 27 us, so det - ref stayed at +152 mV for
10 us. The chain transient now starts both LO gates at mid-supply; the
receiver's own power-up is covered in its own note.

LO clock paused in the logic testbench
--------------------------------------

The Icarus testbench first paused lo_ck while it re-phased it at each step.
The one-cycle counter clear then never reached the LO/8 domain, and the
second step counted 120. The LO now keeps running and only its cycles before
the window are stretched or shrunk, by at most about 10%.

Mean of non-uniform samples
---------------------------

A plain mean of ngspice's samples overstated the supply current by about 30%,
because the solver takes its shortest steps on the edges where the current
flows. Currents are integrated by the trapezoid rule over the time axis.

Simulation time at reltol=1e-4
------------------------------

The first run of the whole receiver from reset with ``reltol=1e-4`` had taken
53 minutes of CPU without finishing its 20 us, against a budget of 25
minutes, and a 1.5 us cut of the same deck took 212 s at the default
``reltol=1e-3`` against more than 510 s at ``1e-4``. The tuning bench at tt
gave word-0, word-8 and word-15 frequencies within 0.3% of each other at the
two tolerances (483.22, 353.78 and 301.86 MHz against 484.71, 353.97 and
302.24 MHz), its largest step within 1.7% (21.56 against 21.93 MHz), and took
50 s of CPU against 100 s. The configuration now keeps ``method=gear`` with
the default ``reltol``.

Ring frequency compressed with code
-----------------------------------

In the first ring the bank stage's node stopped completing its swing once the
bank stage's delay exceeded the rest of the ring's. At code 15 it was a
triangle from 0.23 to 0.85 V, the bank delay saturated, and the low codes took
the large steps (45 MHz for the first one). The bank stage now runs at 2.7
times the current of the other stages, which brought the largest step at tt
to 21.9 MHz and cost tuning ratio (1.75 down to 1.61). Reaching a ratio of
1.7 without compression needs the bank node's capacitance at code 15 to be
about six times that at code 0, where minimum units give about four.

Shared starved rails
--------------------

With one starving device shared by both sides of a stage, the virtual rails
sagged to 0.78 V at the top and rose to 0.36 V at the bottom, which capped the
bank node's swing. Every inverter now has its own starving pair.

Starving gates on the bias lines
--------------------------------

Starving devices with l=2u hung directly on vbn and vbp put about 1 pF on the
bias lines. The bias settled slowly after power-up, and the ring started in a
wrong mode that was faster at word 15 than at word 0. The ring now draws its
starving current from internal iref/2 lines of its own.

Tuning bench read word 0 too early
----------------------------------

Word 0 was first measured from 38 to 60 ns after power-up, while the ring and
its bias were still settling (470 MHz rising to 521 MHz until about 70 ns),
so the first step read 26.7 MHz where it was about 45 MHz. Word 0 is now
measured from 72 to 100 ns, and the time spent on every word is set by a count
of cycles at the slowest expected ring (180 MHz), which also lets the bench
measure at ss_cold instead of stopping on three cycles.

LO at the detector
------------------

With four first-order stages the IF amplifier had 16.4 dB of gain at 370 MHz
at tt, and 21 mV peak of LO reached the detector against the 15 mV of the
level plan. A third RC in the mixer took 9.5 dB off the LO but 4.6 dB off a
50 MHz IF. A mixer output filter of rising resistance kept the IF but raised
the output noise from 57 to 87 mV rms, since its resistors sit ahead of 54 dB
of gain. Less current in the switching pair cost 2.7 dB of conversion gain.
An RC between IF stages costs about 0.2 dB at 50 MHz for each dB it takes at
370 MHz, so one of 30 kOhm and a 1 um cap_cmim was kept between stages 3 and
4. Gain at 370 MHz is now 11.4 dB at tt and the 370 MHz component at the
detector is 10.8 to 11.9 mV peak, which holds only for an LO near 370 MHz
(17.6 mV at 340 MHz).

Offset loop saturated by the bench
----------------------------------

A chain transient that began from an operating point with the LO gates at
opposite rails put a 43 mV difference on the IF inputs at t=0 and saturated
the offset loop, which then took about 19 us to recover. From a supply ramp,
the loop slews its capacitor at about 17 mV/us and stays within 0.6 mV of
its idle value while the LO starts and the word steps, so the circuit was
left as it was. An oscillator that took more than about 1 us to start would
bring the saturation back.

Biasing of the LO gates in if_response
--------------------------------------

Holding the mixer's LO gates at mid-supply in ``if_response`` starved the
transconductor and put the IF inputs at 1.09 V, against 0.80 V with the gates
at vdd and 0.82 V on average while switching. The bench now holds them at
vdd, which adds about 1.4 dB at ss_hot and 50 MHz. This is a change of the
bench, not of the circuit.

Unknown test on a concatenation in Icarus
-----------------------------------------

Icarus 13 reported ``$isunknown({word, done})`` as 1 for a fully known
``0000`` and ``1``, so the reset test counted unknown outputs that were not
there. Each output is now tested on its own.

Testbench LO started before its first vector
--------------------------------------------

The logic testbench's LO model started before the first vector was read, with
a frequency of 0 and so an infinite period, and then got a negative delay and
hung. The LO now waits until a vector is loaded and counts its first edge from
the current time.

Maximum step of the reception bench
-----------------------------------

Reception at tt was run at 50 ps and at 25 ps maximum step. Word (6) and
decision (1) agree, and supply current, block currents and the LO at the
detector move by under 0.6% (178.77 against 178.40 uA). The LO moves by
0.23% (377.25 against 378.13 MHz), which is 2.9% of the IF (30.75 against
29.87 MHz), so the IF misses the 1% aim. The 25 ps run took 1675 s of CPU
against 1093 s.

Simulation time of the logic's bridge
-------------------------------------

The receiver from reset took 52 minutes of CPU at tt, against 18 minutes for
the 13 us reception run without the logic, and the calibration run 807 s for
9 us. The bridge on the 370 MHz lo_ck makes the solver land on every LO edge,
which shortens the average step from 48 ps to about 31 ps. Gating lo_ck with
``done`` in a kit nor2b cell at the interface was tried on a copy of the
receiver: after 40 minutes of CPU the run had not finished, so no saving was
shown and the change was not kept.

Prescaler device widths
-----------------------

The prescaler was first drawn with its gate and its first divider at about
twice the minimum width. Driven through a 0.6/0.3 um inverter, like the
oscillator's LO buffer, by a chirp from 300 MHz to 3.5 GHz in 350 ns, it
divided by 8 up to 1894 MHz at ss_cold and drew 10.0 uA at a 420 MHz LO. With
minimum devices it divided up to 2080 MHz and drew 6.9 uA, since the wider
devices mostly loaded their own nodes. Minimum devices were kept, except the
output stage, which is twice the minimum for the wire and the logic's input
buffer. Both figures are from a private chirp deck of the prescaler alone.

Division count across the divider's delay
-----------------------------------------

The first division check counted LO edges between consecutive LO/8 edges. At
ss_cold it read 9 in one period near 1073 MHz and stopped there, although the
divider was still right. The delay from an LO edge to the LO/8 edge had grown
past one LO period, which moves one LO edge into the previous LO/8 period. The
LO's edge index is now interpolated at each LO/8 edge, and a period counts as
a division by 8 when it spans 8 ± 0.25 LO cycles. The same run then divided
correctly up to 2040 MHz, the top of its chirp.

Power-up edges of the prescaler test copy
-----------------------------------------

The first calibration run at tt failed its post script with no LO/8 period
of the test copy divided by 8. The copy's clock and output each cross mid-supply
once while the supply ramps, about 50 and 65 ns after power-up, and that pair
was taken as the first period. Only edges after the chirp starts (1 us) are
counted now, and the same waveforms give 2060 MHz.

IF at the fast, hot, low-supply crossing
----------------------------------------

``signoff sim signoff/gotif.toml calibration --corner ff_hot --at vdd=1.08``
ended the search on word 15 with the LO at 405.7 MHz, an IF of 2.3 MHz,
outside the band of 10 to 50 MHz. The ring ran at 620.6 MHz while word 0 was
held before the first trial, so the bank covers too small a part of the ring's
spread at that crossing. The fix belongs to the oscillator's spread and was
not made here. The prescaler
divided by exactly 8 through the whole search there, 620.6 MHz included, and
its test copy up to 2066 MHz.

Simulation time of the calibration bench
----------------------------------------

With lo_div in place of lo_ck on the bridge and ``option xtrtol=7``, the
calibration bench took 839 s of CPU at tt (777 to 1261 s over the five
corners) against the 5 minutes of the CPU budget. The 50 ps maximum step now
sets the step (184177 points for 9 us), and each point costs about four
Newton iterations of 226 transistors. The prescaler test copy with its driver
and load is 15% of that (164.8 against 192.9 s for the first 2 us at tt).
Three attempts were run at tt with the same word (6) and settling time
(7.363 us):

.. list-table::
   :header-rows: 1

   * - attempt
     - CPU
     - IF
   * - gear, 50 ps maximum step
     - 839 s
     - 31.00 MHz
   * - trapezoidal, 50 ps
     - 802 s
     - 30.20 MHz
   * - gear, 100 ps
     - 840 s
     - 32.22 MHz

Trapezoidal integration took 844 and 972 s at ss_cold and ff_hot against 777
and 1032 s with gear, with the same words and settling times and the IF
within 0.92 MHz, so it gives no saving and gear was kept. In a 2 us cut at
tt a 100 ps step gave 35% fewer points but only 7% less CPU, and in a 0.9 us
cut 3307 of its 14792 steps were rejected. With trapezoidal integration a
100 ps step no longer resolved the top of the 2.1 GHz chirp, so the test copy
failed its check. The budget is not met, and 777 s at ss_cold is the
best figure.

Simulation time of the receiver
-------------------------------

The receiver from reset, with the pair from 8.2 to 18.2 us, took 1837 s of
CPU at tt with gear and a 50 ps maximum step, against the 25 minutes of the
CPU budget. Trapezoidal integration took 2224 s and a 100 ps step 1890 s,
with the same word (6), settling time (7.363 us) and decision (1), and the IF
at 29.92 and 32.29 MHz against 30.92 MHz. Gear with 50 ps was kept, since
neither saves CPU and the 100 ps step moves the LO by 0.37%. The figures are
the ``cpu_s`` of ``signoff sim signoff/gotif.toml receiver --corner tt`` and
of copies of it with the method or the step changed. The budget is not met,
and 1837 s is the best figure.
