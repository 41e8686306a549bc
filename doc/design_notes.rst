Design notes
============

Each failure met while the blocks were designed is kept here with its cause
and its fix. Every figure is from a simulation of the schematics, at tt unless
a corner is named, except where a note names the extracted layout. Where a note names no bench, the figure comes from a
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

Later changes to the IF amplifier brought the gain at 370 MHz back up to
7.85 dB at ff_cold, and the LO at the detector to 16.1 and 16.2 mV at the ff
corners. Both RC sections already had a pole each (100 um of rppd and a
3.5 um cap_cmim after stages 2 and 3). Larger capacitors there (4 um) took
2.4 dB at 370 MHz but 0.9 to 2.0 dB from the band, which left ff_hot at
47.5 dB. Stage 1 has the highest pole in the chain, so the capacitor C15
across its outputs costs far less at 50 MHz: at 4 um it left ff_cold only
0.2 dB under the budget, and at 4.4 um it takes 2.7 to 2.9 dB at 370 MHz for
0.15 to 0.36 dB of the band. The gain at 370 MHz is now -8.0 to 4.95 dB over
the five corners (``if_response``) and at most 3.5 dB at the crossings, and
``reception`` puts 11.8 and 12.1 mV of LO on the detector at ff_cold and
ff_hot.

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

Mixer conversion gain
---------------------

The first mixer gave -8.9 dB at ss_hot and -6.3 dB at tt from its gate node to
the IF outputs at a 50 MHz IF. Its second RC section (5 kOhm and 320 fF) hung
its capacitor on the 4.65 kOhm loads and cost 5.5 dB at 50 MHz, and the
transconductor carried only 22 uA. The transconductor now has 14 fingers of
its replica (46 uA at tt), each 7.3 kOhm load carries one 600 fF shunt
capacitor, and the LO filtering of the removed section is done in the IF
amplifier. The figures below come from a transient of the mixer loaded by the
IF amplifier and detector, with a square LO at 358 MHz from inverters of the
LO buffer's size (80 ps edges) and a -65 dBm tone at 408 MHz through the
match. The LO column is the 358 MHz component at the IF output with no tone.

=======  ===============  =====================
corner   conversion gain  LO at the IF output
=======  ===============  =====================
tt       +1.97 dB         9.2 mV
ss_cold  -0.44 dB         3.7 mV
ss_hot   -0.31 dB         3.8 mV
ff_cold  +4.05 dB         21.7 mV
ff_hot   +3.69 dB         19.9 mV
=======  ===============  =====================

Bleed against the transconductor
--------------------------------

With the bleed mirrored from vbp and the transconductor from its own replica,
the switch pair carried 6.5 uA at ss_cold and 20 uA at ff_hot (operating
point of a 16-finger transconductor with a 7-unit bleed). The transconductor
ran at 17 to 19.5 times its replica's current, because its drain sits 0.15 to
0.3 V above the replica's, and the bleed did not follow. The bleed now mirrors
two fingers of the same replica through a PMOS diode of its own, and the
switches carry 15 to 16% of the transconductor current at every corner.

Mirror fingers of the mixer
---------------------------

The first transconductor had 0.875 um fingers against its 1 um replica and
carried 22.4 uA instead of 17.5 uA at tt, and the first bleed had 5 um fingers
against the 6 um PMOS unit. Both are now whole fingers of their units (M1 and
M7 of the replica, M4 of the bleed diode M8).

Miller capacitance in the IF stages
-----------------------------------

The first IF amplifier fell 6.6 dB from its mid-band to 50 MHz (54.3 and 47.7
dB at tt, ``if_response``), with stage poles of 79 to 149 MHz in an AC run of
the amplifier alone. A 4 um, 0.25 um input device has 2.9 fF from gate to
drain against 7.4 fF of gate capacitance, so each stage input was dominated
by its gate-drain capacitance times the stage gain. Cross-coupled cap_cmim capacitors of about that size,
from each input to the opposite output, now cancel most of it. The band falls
1.6 dB from mid-band to 50 MHz at tt (53.1 and 51.5 dB), and the LO is taken
off by a differential capacitor across the stage 1 outputs and the RC
sections after stages 2 and 3. Gain at 370 MHz is -4.6 to 7.8 dB over the
corners, against 7.9 to 14.7 dB before.

IF gain over temperature
------------------------

The IF gain from 10 to 50 MHz is lowest at ff_hot (48.3 dB) and highest at
ss_cold (53.5 dB) in ``if_response``. In weak inversion gm·R holds over the
corners, but the 0.25 um pairs have an output conductance of 1.4 to 1.8 times
their current per volt, and since I·R rises with T their own output
resistance loads each stage harder when hot.
The low thresholds of the fast corners also leave the pairs with 0.23 to 0.3
V across them, which raises that conductance further. A resistor on top of
the stage 1 loads and a lower mixer common mode raised ff_hot by 1.2 dB.
Level shifts through the RC resistors (iref/2 sinks) took ss_hot from 48.9
to 46.5 dB, because the stage tails ran out of headroom, and were not kept.

Threshold over temperature
--------------------------

A threshold of iref/8 into an rppd rises with T (41.0 mV at ss_cold, 53.8 mV
at ss_hot and 58.7 mV at ff_hot, ``if_response``). A Vgs/R current taken as
the difference of a PMOS copy and an NMOS copy of a diode with a parallel
resistor gave 12.8 mV at ff_cold, because the copy sat 0.36 V higher in drain
voltage than its diode and carried 19% more current. A tap on a resistor
across a diode's Vgs followed the PTAT current as long as the divider drew
most of the diode current (12 nA were left in the diode at ss_cold with iref/4
fed in). Now iref/2 flows through a wide diode on the replica node, a divider
of 540 um and 56 um of rppd taps about a tenth of its Vgs, and iref/8 adds a
PTAT part at the tap. The threshold falls slightly with temperature.

=======  ==============  ================
corner   threshold       low-pass corner
=======  ==============  ================
tt       45.76 mV        294.7 kHz
ss_cold  46.96 mV        277.7 kHz
ss_hot   46.18 mV        275.9 kHz
ff_cold  44.88 mV        316.6 kHz
ff_hot   43.96 mV        316.6 kHz
=======  ==============  ================

Both columns are from ``signoff sim signoff/gotif.toml if_response --corner
X --samples 0`` at each corner.

Post-detection low-pass over the corners
----------------------------------------

rppd and cap_cmim both move by about 10% with the corner and in the same
direction, so the first rppd and cap_cmim low-pass spanned 243 kHz (ss_hot)
to 368 kHz (ff_cold), a ratio of 1.5 against the 1.4 of the 250 to 350 kHz
window (AC of the detector driven in common mode). The low-pass capacitors
are now PMOS gate capacitors to vdd, whose oxide moves by 4% against the
resistors, which gives the column above. Their gate current reaches 15 nA per
100 um² at ff_hot and is alike on det and ref.

With bcs passives at the slow corners the corner reached 355.0 and
357.6 kHz (crossing runs). The gate capacitors M12 and M13 are now 5.8%
wider (25.4 um), which lowers the corner by that ratio everywhere: 275.9 to
316.6 kHz at the five corners and 260.1 to 338.0 kHz at the crossings
(``python3 benches/crossings.py if_response``).

Comparator offset
-----------------

The comparator was run with the kit's MOS mismatch models
(``mos_tt_mismatch`` and ``mos_ss_mismatch``, seeds 1 to 20), ref held at the detector's idle
level and det ramped by 40 mV over 10 us, a resolution of 0.25 mV per clock.
The trip point was 1.03 mV mean and 1.85 mV sigma at tt and 0.95 mV and 1.85
mV at ss_cold, so mean plus three sigma is 6.6 mV against a third of the
smallest threshold (14.7 mV at ff_hot). At ss_cold the comparator does not
resolve with both inputs at 0.6 V. The detector idles at 0.40 V there, and
ref does not move with the signal.

Detector step against input level
---------------------------------

The step is det - ref in the last 0.4 us of a 3.5 us tone minus its value in
the 0.4 us before the first tone, with the levels stepped in one transient
from -75 to -50 dBm after 1.5 us of idle. The chain is the mixer, IF
amplifier, detector and comparator with a 16 MHz clock through 50 Ohm, the
square LO above, and the tone through the match, noise-free. The ss runs of
this sequence stopped at 15.37 and 15.42 us with a time step too small, so
their -50 dBm figures are averaged up to that point, and a separate 5 us run
at ss_hot and -50 dBm gave 154.3 mV.

=======  ======  ========  ========  ========  ========  =========
corner   IF      -75 dBm   -65 dBm   -55 dBm   -50 dBm   threshold
=======  ======  ========  ========  ========  ========  =========
tt       50 MHz  19.2 mV   84.4 mV   147.0 mV  156.4 mV  45.2 mV
ss_hot   50 MHz  8.0 mV    51.6 mV   133.4 mV  154.6 mV  45.6 mV
ss_cold  50 MHz  21.4 mV   80.0 mV   124.3 mV  131.8 mV  46.4 mV
ss_hot   30 MHz                      176.3 mV            45.6 mV
ss_hot   10 MHz                      215.8 mV            45.6 mV
ss_cold  30 MHz                      152.7 mV            46.3 mV
ss_cold  10 MHz                      184.9 mV            46.4 mV
=======  ======  ========  ========  ========  ========  =========

The threshold column is ref - det while idle with the LO running. At -55 dBm
the step is 2.7 to 4.7 times the threshold, and the comparator decided 0 at
-75 dBm and 1 from -65 dBm up at all three corners. The reception bench
(``signoff sim signoff/gotif.toml reception --corner X --samples 0``) decoded
the -50 dBm pair at tt, ss_hot and ff_cold with 6.7, 2.6 and 16.4 mV of LO at
the IF output, and ``reception_strong`` decoded the -30 dBm pair at tt.

IF output noise
---------------

The flatter band and the higher mixer gain raised the IF output noise
estimate (``.noise`` with both LO gates held at vdd, 100 kHz to 2 GHz) to
63.4 mV rms at tt, 75.0 mV at ss_cold and 63.8 mV at ff_cold, against 64 and
72 mV before and the 60 mV of the level plan, so that budget is still not
met. ss_cold is the highest-gain corner. Most of the noise comes from the
stage 1 pair and its loads and from the mixer loads, and a quarter of its
power lies below 10 MHz, inside the offset loop's passband.

With ideal noiseless resistors put in place of each group in turn (the same
``.noise`` deck, which is not committed), the mixer loads give 41% of the
output noise power at ss_cold, the stage 1 loads 6% and the bench's 5 kOhm
LO-gate resistors 5%, and most of the rest comes from the stage 1 pair. Three
attempts, each run at the five corners with ``if_response`` and with the
noise deck at tt and ss_cold, on top of the kept C15 (62.5 and 73.7 mV):

1. A faster offset loop (C5 of 19.5 um, high-pass corner 1.0 to 2.1 MHz)
   gave 62.2 and 73.6 mV, since the band gain rose by 0.2 dB.
2. Larger capacitors in the second RC section (4 um) gave 60.5 and 70.8 mV
   but took 0.5 to 0.7 dB from the band at every corner.
3. A stage 1 pair 1.5 times wider at the same current, with shorter loads to
   hold the gain, raised its gm by 9% and gave 61.8 and 73.2 mV.

None was kept. The noise is highest at the highest-gain corner, and the band
gain spreads from 48.3 dB (ff_hot) to 53.5 dB (ss_cold), so meeting it needs
a flatter gain over the corners or quieter mixer loads.

Offset loop under mismatch
--------------------------

The offset loop senses the IF output with the pair M61/M62, whose rppd loads
R6/R7 and the capacitor C5 set the loop's dominant pole, and corrects the
offset by steering the tail current of the pair M51/M52 between the stage 1
outputs. Referred to the IF input, the largest correction is the injection
tail current over the gm of one stage 1 device, as long as the sense pair's
swing can steer that tail fully.

The first loop corrected only ±4.1 mV at the IF input at ss_cold (DC sweep
of a source in series with the IF input, loop closed, commit 5c9a8c8), and
the threshold fell to 35 mV at ±3.2 mV. Its closed-loop DC gain was 16.4.
The sense swing limited it, since with the 175 kOhm degeneration resistors
the full swing steered only about 1.2 uA of the 1.9 uA tail (a current share
of 0.63 to 0.66 in the saturated samples). In ``signoff sim
signoff/gotif.toml if_response --corner ss_cold --samples 10`` on the same
commit four samples had no crossover (the loop saturated), two had an IF gain
of 11.5 and 17.1 dB, and the threshold spread from -142 to 47.7 mV. At ss_hot three samples had
no crossover, two had 12.3 and -3.9 dB, and the threshold spread from -188
to 46.7 mV.

Sources of the offset
~~~~~~~~~~~~~~~~~~~~~

The offset was found by turning off the mismatch of every device in the mixer
and the IF amplifier except one group (``mm_ok=0``, which the kit's rppd
takes as well as its sg13_lv devices) and reading the offset that the loop
must cancel. That offset is the voltage of a source in series with the IF
input at which M51 and M52 carry equal currents. Turning off one group at a
time moved the random draws of every device after it, so one group was left
on at a time instead. The runs used 20 seeds at ss_cold on the circuits of
commit 5c9a8c8.

============================================  ====================
group on                                      input offset, rms
============================================  ====================
mixer switches M5, M6                         5.26 mV
IF stage 1 pair M11, M12                      2.56 mV
IF stages 2 to 4                              1.21 mV
IF stage 1 loads R10 to R12                   0.26 mV
mixer loads R2 to R4                          0.07 mV
sense pair, its loads and tail                0.02 mV
injection pair, degeneration and tail         0.00 mV
mixer bias and transconductor                 0.00 mV
all                                           5.65 mV
============================================  ====================

With every group on, the sigma is 5.65 mV at ss_cold and 6.07 mV at ss_hot
(largest of 20 seeds 11.7 and 13.0 mV). ``if_response`` holds both LO gates
at vdd, where the switch pair divides the tail current as a differential
pair, so the threshold mismatch of the 2 by 0.13 um switches appears in full
and sets most of the offset. The mixer is outside this block, so the loop's
range was widened rather than the offset reduced. A stage 1 pair of four
times the area would only take the sigma from 5.65 to about 5.2 mV. The
injection pair's own mismatch costs sense swing but no injection current,
and the sense pair's offset appears at the IF output directly (8.8 mV rms
there with the old 1 by 0.5 um pair).

Changes
~~~~~~~

========  ==============  ======================  ===============================================
device    before          after                   reason
========  ==============  ======================  ===============================================
M53a, b   2/2 um, iref/2  10/2 um ng=5, 2.5 iref  correction range, 5.9 sigma at ss_cold
R8, R9    336.4 um        2 um                    steers the whole tail within the sense swing
M51, M52  2/0.25 um       4/2 um                  output resistance at s1, drain room at ff_hot
R10       10 um           2.8 um                  holds s1 with the injection current in R11, R12
M61, M62  1/0.5 um        2/1 um                  offset of the sense pair at the output
R6, R7    5769.1 um       7500 um                 more loop gain for the same swing
C5        55 um           85 um                   holds the crossover at 0.95 to 2.3 MHz
========  ==============  ======================  ===============================================

The closed-loop DC gain from the IF input to the IF output is now 0.79 at
ss_cold and 0.85 at ss_hot, against 16.4 and 16.3. The DC sweep with the
loop closed gives the correction range as the offset at which the injection
pair carries 95% of its tail on one side. The threshold stays above 35 mV
over the whole of that range.

=======  ================  ==========  =========================
corner   range             5 sigma     threshold 35 mV reached at
=======  ================  ==========  =========================
tt       ±37.7 mV                      ±40.1 mV
ss_cold  ±33.1 mV          28.3 mV     ±35.3 mV
ss_hot   ±43.9 mV          30.4 mV     ±46.2 mV
ff_cold  ±34.9 mV                      ±37.2 mV
ff_hot   ±45.6 mV                      ±47.5 mV
=======  ================  ==========  =========================

Intermediate steps, each run with ``if_response`` at the named corners:

1. 2.5 iref in the injection tail with 33 um degeneration and R10 at 7 um
   raised the loop gain to 48 dB, but the stage 1 outputs fell by 92 mV at
   ff_hot and the output conductance of the 2/0.25 um injection pair loaded
   them, so the gain fell from 48.3 to 46.6 dB at ff_hot and to 40.4 dB in one ss_hot
   sample.
2. R10 at 2.8 um and a 4/1 um pair still left ff_hot at 47.4 dB. A 1/2 um
   pair restored the gain but needed more swing than the sense pair has,
   which limited the range to ±21.6 mV at ss_cold.
3. A 2/2 um pair with 8 um degeneration and C5 at 70 um gave ±33 mV, but
   left 0.048 mV of residual at ss_hot (sample 9), above the limit below. The longer sense loads, the lighter degeneration and the wider
   pair of the kept circuit halved that residual.

Power-up with mismatch
~~~~~~~~~~~~~~~~~~~~~~

``if_response`` reads the loop at its operating point. From a supply ramp
(0 to 1.08 V in 100 ns, ss_cold, LO gates at vdd, transients outside CI on
the circuits of commit 1b7da85) the IF output first saturates, and the sense
pair then slews C5 at its tail current over twice C5, about 4 mV/us, until
the correction is reached. The settling time therefore grows with the offset.

=========  ==============  ==============================================
seed       input offset    threshold after the supply ramp
=========  ==============  ==============================================
4 (old)    -3.6 mV         still saturated at 40 us
4          -3.6 mV         45.8 mV at 8 us, 47.68 mV from 15 us
6          8.0 mV          16.5 mV at 10 us, 44.68 mV from 15 us
9          11.2 mV         still saturated at 10 us, x slewing at 3.9 mV/us
=========  ==============  ==============================================

The run of seed 9 stopped at 12.8 us with a time step too small, and a first
run of it at 5.2 us, so its settling time was not read. The old loop needed
a larger swing for the same correction and was slower still. A faster
large-signal settling needs a higher crossover or more sense current at the
same crossover. The acquisition mode below gives both while the search
runs.

Acquisition mode
~~~~~~~~~~~~~~~~

While ``enable`` is high, from the release of reset until ``done``, the loop
runs in an acquisition mode. The switches M63 and M63b add a tail of iref/4
(M64a to M64d) to the sense pair's iref/32, and the PMOS switches M65 and M66
put R6a and R7a (937.5 um, one eighth of R6 and R7) in parallel with the
loads. The sense current rises nine times and the loads fall to one ninth, so
the DC swing and the loop gain stay as they are, while the slew rate on C5
rises nine times and the crossover about eight times. When ``enable`` falls
the switches open and the narrow-band loop starts from the voltage already on
C5. An inverter of two small devices inside the block drives the PMOS gates.
The switches are 0.5 by 0.5 um, so the difference of their channel charge
moves C5 by microvolts.

A single tail switch leaked 5.3 nA into the 224 nA sense tail at ff_hot in
receive mode and raised the receive crossover there from 1406 to 1446 kHz.
With l=2u it still leaked 4.0 nA. Two switches in series leak 1.9 nA, and the
crossover is 1416 kHz.

``if_response`` ties the new pin low for every receive figure, then raises
the broken-loop copy's ``enable`` and repeats the loop-gain run. At the five
corners (``signoff sim signoff/gotif.toml if_response --corner X``, commit
e5e8ff2) the IF gain and the gain at 370 MHz are those of the table below to
within 0.03 dB, and the phase margin (84.7 to 87.4 deg) to within 0.1 deg.
The low-pass corner (275.9 to 316.6 kHz) and the threshold (43.95 to
46.96 mV) did not move.

=======  =================  =====================  ==========================
corner   receive crossover  acquisition crossover  acquisition phase margin
=======  =================  =====================  ==========================
tt       1522 kHz           10.8 MHz               63.8 deg
ss_cold  1339 kHz           11.1 MHz               61.3 deg
ss_hot   947 kHz            7.04 MHz               71.4 deg
ff_cold  2258 kHz           14.6 MHz               57.3 deg
ff_hot   1416 kHz           8.46 MHz               70.7 deg
=======  =================  =====================  ==========================

With 10 samples (``--samples 10``, same commit) the acquisition mode crosses
over at 9.47 to 11.5 MHz with 58.2 to 67.7 deg at ss_cold and at 6.16 to
7.52 MHz with 69.8 to 74.6 deg at ss_hot. The rows on the loop are met with
the figures of commit 1b7da85 to within 0.1%: residual 0.0011 to 0.0167 mV
and 0.0020 to 0.0262 mV, range in use at most 0.332 and 0.258, IF gain at
least 51.82 and 48.35 dB. The receive phase margin is 85.7 to 87.4 deg and
87.3 to 87.8 deg. The draws of the mixer and of the IF amplifier's earlier
devices did not move, but the new devices shift the draws of every device
netlisted after them, so the detector now draws other samples and the
threshold reads 41.71 to 52.05 mV at ss_cold and 41.03 to 51.22 mV at
ss_hot. With the new devices of a first version cut from every net, the same
draws gave the same thresholds (40.58 and 47.13 mV in two samples), so the
thresholds belong to the draws and not to the change.

The settling was read in transients outside CI of the mixer, IF amplifier,
detector and comparator with the LO gates at vdd, on the circuits of commit
e5e8ff2. The supply ramps from 0 to vdd in 100 ns, and ``enable`` comes from
a kit buffer, high from 0.6 to 8 us. The runs use gear integration and a
5 ns maximum step and stop at 14 us. The threshold is ref - det averaged over
one clock period, and its final value is its mean from 13 to 14 us.

=========  ============  ========  =================  =================  =========  ============
seed       input offset  C5        IF output settled  threshold settled  threshold  kick at 8 us
=========  ============  ========  =================  =================  =========  ============
tt, none   0             0         at once            3.15 us            45.77 mV   -0.53 mV
4          -3.6 mV       17.1 mV   1.51 us            4.24 us            45.19 mV   -0.40 mV
6          8.0 mV        -35.0 mV  1.44 us            4.40 us            52.05 mV   -0.44 mV
9          11.2 mV       -51.2 mV  1.79 us            4.83 us            49.61 mV   -0.51 mV
=========  ============  ========  =================  =================  =========  ============

The settling times count from the start of the supply ramp and hold the
signal within 1 mV of its value, the IF output's before ``enable`` falls and
the threshold's at the end. The IF output settles about 1 us after
``enable`` rises, and the rest is the post-detection low-pass. When
``enable`` falls the IF output offset jumps by 7 to 27 mV and is back within
1 mV in 0.40 to 0.66 us, and the threshold dips by about 0.5 mV, at tt as
well, so the kick is common to both sides. Every seed settles about 3 us
before ``done``. The input offsets are those of the same seeds in the note
above, since the mixer's draws did not move, and each threshold agrees with
its ``if_response`` sample to 0.01 mV.

Seeds 4 and 9 of the first version stopped with a time step too small at
9.43 and 6.68 us (trouble with node vdd) and ran through with
``reltol=1e-4``, seed 4 with the same figures. On commit e5e8ff2 every run
went through at the default tolerance, while seed 9 with ``reltol=1e-4``
stopped at 0.80 us. Seed 9 with ``reltol=1e-4`` and a 2 ns step gave the
figures of the default run to within 0.01 mV.

The IF amplifier's supply current in receive mode is 97.94 uA at tt (mean
from 13 to 14 us), beside the 97.9 uA of tail currents at commit 1b7da85,
and the acquisition mode adds 1.17 uA at tt and 0.84 to 0.89 uA at ss_cold.

Acquisition pin in the static decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The static deck of the reception family and the deck of ``make zero_level``
were written against the IF amplifier before it gained its ``enable`` pin,
so after the two were merged each instance had one node too few and ngspice
stopped with an empty netlist (``reception`` at tt, ``reception_strong`` at
tt and ``reception_weak`` at ss_cold and ss_hot, commit 27c7e4f). Both
benches failed rather than print a figure. Each deck now ties the pin to
ground, the receive mode (commit be46769).

Figures at the five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/gotif.toml if_response --corner X`` on commit 5c9a8c8
(before) and on commit 1b7da85 (after). The current is the sum of the IF
amplifier's tail currents at the operating point. The noise is the IF output
noise from 100 kHz to 2 GHz of a ``.noise`` run with both LO gates at vdd,
made outside CI on the same netlists.

=======  ==============  =============  ============  ==============  ================  ==============
corner   gain 10-50 MHz  gain 370 MHz   phase margin  crossover       current           output noise
=======  ==============  =============  ============  ==============  ================  ==============
tt       51.25 / 51.08   -1.13 / -1.92  91.6 / 86.1   217 / 1527 kHz  87.8 / 97.9 uA    62.4 / 62.3 mV
ss_cold  53.48 / 53.21   -6.12 / -6.89  91.4 / 86.3   191 / 1344 kHz  69.3 / 77.4 uA    73.7 / 73.8 mV
ss_hot   49.64 / 49.35   -8.00 / -8.80  92.3 / 87.4   140 / 950 kHz   87.9 / 98.5 uA    58.9 / 58.3 mV
ff_cold  51.82 / 51.77   4.95 / 4.16    91.2 / 84.7   318 / 2267 kHz  94.3 / 104.9 uA   63.0 / 63.1 mV
ff_hot   48.27 / 48.07   2.83 / 2.04    92.9 / 86.7   178 / 1406 kHz  118.5 / 132.0 uA  42.5 / 42.4 mV
=======  ==============  =============  ============  ==============  ================  ==============

The gain is in dB, and each cell reads before / after. The loop gain at 10
Hz rose from 25.1 to 30.6 dB to 52.0 to 56.8 dB. The post-detection low-pass
(275.9 to 316.6 kHz) and the threshold (43.95 to 46.96 mV) did not move. The
faster loop removes noise below the high-pass corner, which nearly balances
the higher mid-band gain: the noise rose by 0.2 mV at ss_cold and ff_cold and
fell by 0.1 to 0.5 mV at the other corners, so the 60 mV budget is still not
met. The IF amplifier's current rose by 8.1 to 13.5 uA (2 iref), which the
range needs: it is above the 80 uA aimed at. C5 grew from 3025 to 7225 um²
and R6, R7 by 30%.

At ff_hot M51 and M52 run at the edge of saturation (Vds 0.210 V against a
saturation voltage of 0.209 V), so at that corner a large correction lowers
the output resistance on one side. No mismatch row is held at ff_hot.

Mismatch samples
~~~~~~~~~~~~~~~~

``signoff sim signoff/gotif.toml if_response --corner X --samples 10 -j 2``
on commit 1b7da85 (seeds 1 to 10):

==========================  ====================  ====================
figure                      ss_cold               ss_hot
==========================  ====================  ====================
gain 10 to 50 MHz           51.82 to 53.92 dB     48.35 to 49.73 dB
threshold                   44.68 to 50.32 mV     43.75 to 49.39 mV
residual at the IF input    0.0011 to 0.0167 mV   0.0020 to 0.0262 mV
range in use                0.012 to 0.332        0.006 to 0.258
phase margin                84.7 to 86.7 deg      85.6 to 88.4 deg
gain at 370 MHz             -8.14 to -5.63 dB     -9.69 to -8.20 dB
==========================  ====================  ====================

With 20 seeds (outside CI, same circuits) the threshold spread from 44.7 to
52.4 mV at ss_cold and from 43.8 to 51.3 mV at ss_hot, and the DC offset at
the IF output stayed within ±11.1 mV.

Limit on the residual
~~~~~~~~~~~~~~~~~~~~~

A DC offset at the IF output raises the detector's '0' level, and so lowers
the threshold, nearly as its square. With the loop closed at ss_cold, the
threshold falls by 1 mV at an output offset of 18.4 mV, by 2 mV at 26.1 mV
and by 3 mV at 32.0 mV (30.6 mV for 2 mV at ss_hot). The '0' level budget
at ss_cold leaves 46.6 - 22 - 11 - 3.09 × 2.5 - 3 = 2.9 mV after the noise-only
shift, the 3-sigma offsets of detector, replica and comparator, the noise
term and the 3 mV margin. Of that, 2 mV is given to the loop's residual,
which allows 26.1 mV at the IF output. The highest mid-band gain over the
samples is 55.7 dB (610) at ss_cold, so the residual referred to the IF input
must stay below 26.1 / 610 = 0.043 mV. The row ``offset_loop_residual`` holds
it at 0.04 mV. At ss_hot the same limit is conservative, since the gain is
lower there.

The bench reads the range in use as the larger of two shares: the injection
pair's current difference over its tail current, and the sense pair's
differential swing over the drop on both of its loads. Both reach 1 when the
loop saturates, whichever limits it. The row ``offset_loop_range_use`` holds
it at 0.8, and ``threshold_mismatch`` holds the threshold at 35 mV, a
provisional bar from the '0' level budget.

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

The receiver now releases reset at 0.2 us and starts its pair at 7.8 us,
about 0.24 us after ``done``, and stops at 17.9 us. The chain has been powered
since t=0 and settles within about 3.3 us (reception at tt and ss_cold). At
commit ce1ebab it decoded the pair with word 7 and took 2450 s of CPU at tt,
more than the 1837 s above for a longer run, because up to thirteen
simulations shared the machine's 8 cores at the time.

The project rows' pairs inside the reception runs
--------------------------------------------------

``signoff`` queues the benches of project rows after every run of the locked
rows, so in ``.ci/run`` on commit 85bade9 the three runs of
``reception_strong`` (tt) and ``reception_weak`` (ss_cold, ss_hot) started
about 55 minutes in and set the last 41 minutes, with five cores idle. Each
repeated the stepping run, the operating point and the 4.5 us power-up idle
of a ``reception`` run at the same corner. Their pairs now follow the -50 dBm
pair inside the ``reception`` run (``--then``): at tt a -30 dBm pair, and at
ss_cold and ss_hot a -55 dBm pair with the word whose IF lies nearest 50 MHz,
loaded at 14.5 us, each from 16.0 to 26.0 us after a 1.5 us gap. At ss_hot
the search's word is 0 and the edge word 1, so the word changes between the
pairs there. ``signoff sim signoff/gotif.toml reception --corner X -j 1`` on
the working tree after commit e25078a, three runs side by side with other
simulations:

=======  ====================================  ==========  ============================
corner   second pair                           CPU         before, two runs, 85bade9 CI
=======  ====================================  ==========  ============================
tt       -30 dBm, word 7, decoded, 174.65 mV   3541 s      2433 + 2478 s
ss_cold  -55 dBm, word 1, decoded, 141.14 mV   3117 s      2164 + 2113 s
ss_hot   -55 dBm, word 1, decoded, 156.11 mV   3163 s      2124 + 2065 s
=======  ====================================  ==========  ============================

The steps are those of the separate runs within 0.2 mV (174.5, 141.0 and
156.1 mV), the first pair's figures are unchanged, and the threshold before
the second pair is 46.97, 51.56 and 46.95 mV against 46.77, 51.37 and
46.81 mV before the first. The three rows' runs now start with the locked
ones, and by these figures the three take about 3,500 s less CPU than the
six runs before. In ``.ci/run`` on a clean clone of commit cb8c079 the
reception runs took 4016 s (tt), 3716 s (ss_cold), 3514 s (ss_hot),
2613 s (ff_cold) and 2358 s (ff_hot) of CPU, the tt run set the signoff
run's 4037 s, and the whole ``.ci/run`` took 4468 s against 6255 s on
commit 85bade9, and the same rows met and missed.

Reception read the chain before it settled
------------------------------------------

The reception benches took the threshold as the mean of det - ref from 1 to
3 us after power-up, while the chain was still settling with a time constant
of about 0.6 us, so they printed 31 to 33 mV, and the '1' bit began at 3 us.
Read over 0.25 us windows from the same kind of run at tt (reception, commit
ce1ebab), det - ref was -7.3, -29.7, -38.9, -42.6, -44.1, -44.7 and -45.0 mV
at 1, 1.5, 2, 2.5, 3, 3.5 and 4 us. The idle now lasts 4.5 us, and the
threshold is read over the last four clock periods before the pair. The
bench also measures when the chain settles and an operating point of the
chain with both LO gates held at vdd:

.. list-table::
   :header-rows: 1

   * - corner
     - settled after
     - threshold at the end of the idle
     - static threshold
     - step
   * - tt, -50 dBm, word 7
     - 3.102 us
     - 45.09 mV
     - 45.77 mV
     - 180.38 mV
   * - ss_cold, -50 dBm, word 1
     - 3.281 us
     - 46.51 mV
     - 46.96 mV
     - 149.27 mV
   * - ff_hot, -50 dBm, word 14
     - 2.898 us
     - 43.58 mV
     - 43.98 mV
     - 196.94 mV
   * - ss_hot, -55 dBm, word 1 (reception_weak)
     - 3.227 us
     - 45.88 mV
     - 46.18 mV
     - 151.66 mV

The operating point needs gmin stepping to converge at tt.

These runs used the mixer, IF amplifier and detector of commit ce1ebab. With
the mixer, detector and offset loop of commit be46769 the same benches gave
(``signoff sim signoff/gotif.toml BENCH --corner X``, one run each):

=====================================  ========  ==============  ======  ======
bench and corner                       settled   idle against    error   step
                                       after     static
=====================================  ========  ==============  ======  ======
reception, tt, word 7                  3.063 us  46.77/48.03 mV  1.26    173.9
reception_strong, tt, word 7           3.063 us  46.77/48.03 mV  1.26    174.5
reception_weak, ss_cold, word 1        3.168 us  51.37/52.11 mV  0.74    141.0
reception_weak, ss_hot, word 1         3.191 us  46.82/47.11 mV  0.29    156.1
=====================================  ========  ==============  ======  ======

Errors and steps are in mV. At tt the threshold with the ring running stays
1.26 mV under the static one, over the 1 mV of ``threshold_settled``. It is
not a slow tail of the power-up. The chain alone (bias, mixer with both LO
gates at vdd, IF amplifier, detector and comparator, tt) run from the same
supply ramp for 12 us outside CI read 47.93 mV at 4.5 us and 48.03 mV from
6 us, with the clock running or held low alike. In the receiver at 4.5 us,
ref sat at the same 567.0 mV while det sat 1.1 mV higher (520.2 against
519.1 mV), so the LO that reaches the detector's inputs is rectified by the
pair and not by the replica, whose input is the low-passed common mode.
The differential LO at the detector input is only 5.0 mV (``lo_ripple_mv``),
which the pair's curvature turns into well under 0.1 mV, so the common-mode
LO at the IF output is the likely carrier. The fix that follows from this is
to feed the replica the inputs' common mode at high frequency too (the
low-pass capacitor split into one capacitor from each input to the replica's
node in place of one to ground), so that both sides rectify the same
common-mode LO. It has not been tried. The shift lowers the '0' level's
threshold, and it is a term of the '0' level budget that the estimate of
``make zero_level`` does not hold; at tt its 1.26 mV is inside that
estimate's 20.3 mV of margin. In ``.ci/run`` on commit 85bade9 the error
was 1.26, 0.74, 0.29, 1.64 and 0.44 mV at tt, ss_cold, ss_hot, ff_cold and
ff_hot, with 5.0, 1.9, 1.6, 12.4 and 11.6 mV of differential LO at the
detector input, so the differential LO alone does not order the corners.
``threshold_settled`` stays in the pending list.

Numerical noise of the ring-running transient
---------------------------------------------

The 1.1 mV by which det sits higher with the ring running is not a common-mode
LO. In the reception run of ``.ci/run`` on commit 85bade9 at tt, the IF output
carried 23.9 mV rms of differential content between 1 and 60 MHz over 3.5 to
4.5 us, with no input and no noise source, spread over the band rather than
in lines, while its common mode held under 0.6 mV peak to peak. The detector
rectifies it as it rectifies noise, and the noise-only shift goes as the
square of the rms, so 24 mV against the 83 mV of the '0' level estimate at
tt gives about 1.5 mV. Copies of that reception deck, cut to 2 us and run by
hand outside CI (scratch decks, not committed), read the same content over
1.2 to 2 us with one thing changed at a time. CPU is user time with up to
eight runs sharing the cores:

=====================================  ==============  =================  ======
deck                                   IF output, rms  mixer output, rms  CPU
=====================================  ==============  =================  ======
gear, 50 ps maximum step (as in CI)    20.2 mV         0.050 mV           237 s
the same, clock held low               15.1 mV         0.035 mV           237 s
the same, ideal supply (1 mOhm)        19.7 mV         0.047 mV           241 s
gear, 50 ps, ``trtol=1``               6.6 mV          0.016 mV           529 s
gear, 50 ps, ``reltol=1e-4``           5.7 mV          0.012 mV           649 s
gear, 25 ps                            3.8 mV          0.008 mV           380 s
gear, 25 ps, ``reltol=1e-4``           6.3 mV          0.014 mV           703 s
trapezoidal, 50 ps                     13.2 mV         0.029 mV           244 s
=====================================  ==============  =================  ======

The content falls three- to fivefold when the solver is held tighter, and
not when the supply is made ideal, so most of it is the solver's own error:
where each step lands against an LO edge sets a small error in each switch's
conducting time, which the mixer turns into 35 to 50 uV rms at its output
and the IF amplifier's 50 dB into about 20 mV. Holding the clock low took
about a quarter off. A real ring's jitter acts on the mixer in the same way, and the model
of noise and errors will have to hold that term; these runs do not size it.

Three attempts to read the threshold without that error, each a copy of the
reception deck run by hand to the end of the idle (4.5 us) outside CI, with
the threshold read over the last four clock periods as the bench does:

=========================================  =============  =============  ======  ======
deck                                       tt             ff_cold        CPU tt  IF rms
=========================================  =============  =============  ======  ======
gear, 50 ps (``.ci/run``, 85bade9)         46.77 (1.26)   45.41 (1.64)   561 s   23.9
trapezoidal, 50 ps                         47.52 (0.51)   44.58 (2.46)   560 s   13.2
gear, 25 ps, ``reltol=1e-4``               47.85 (0.18)   46.77 (0.27)   1601 s  4.5
=========================================  =============  =============  ======  ======

Thresholds in mV with the error against the static threshold (48.03 mV at
tt, 47.04 mV at ff_cold) in brackets; the IF column is the differential
content at tt in mV rms over the last microsecond. The ff_cold runs took 787
and 2578 s. With the solver held tight the threshold lies within 0.18 and
0.27 mV of the static one and still rises by about 0.15 mV each half
microsecond, so at these two corners the circuit settles within the 1 mV
of R5.9; trapezoidal
integration halves the error at tt and makes it worse at ff_cold, so it is
no remedy. The earlier proposal, feeding the replica the inputs' common mode
at high frequency, answers a cause that these runs rule out, and was not
tried. Reading the row within 1 mV in CI needs the 25 ps step, about 1.6
times the CPU of the reception family, which the CPU budget does not hold,
so ``threshold_settled`` stays in the pending list with the CI's figures.

The same numerical noise sits in every decode bench, which is called
noise-free: about 20 to 27 mV rms at the IF output at tt and ff_cold. It
costs the decode benches about 1 to 2 mV of the '0' level's margin, and it
is larger than the signal of a linear level near -75 dBm, which the
agreement bench of the model will have to take into account.

Calibration on the whole top level
----------------------------------

The calibration bench held the oscillator, the mixer, the prescaler and a
prescaler test copy under a chirp, so no run outside tt had the whole circuit
with its logic acting. It now holds the whole top level with the block supplies
metered, releases reset at 0.2 us and stops at 8.2 us, about 0.6 us after
``done``. The chirp test moved to a prescaler bench of 270 ns. The bias lines
were within 0.53% (tt), 0.94% (ss_cold), 0.70% (ss_hot) and 0.40% (ff_hot) of
their idle values at the release,
and the search ended on the same words as before (7 and 1) with the settling
time at 7.351 us, 12 ns shorter because the release now falls at another
phase of the clock. With the IF amplifier, detector and comparator added and
8.2 us in place of 9 us, it took 1142 s of CPU at tt and 993 s at ss_cold
(commit ce1ebab), against 839 and 881 s before, and 1008 s at ss_hot and
1348 s at ff_hot, with other simulations sharing the machine's cores. The
words were 0 at ss_hot, with every trial failed (``end_stop`` 1), and 14 at
ff_hot, as before.

Ring spread over process and temperature
----------------------------------------

The first ring spread 1.70 at word 0 between ss_cold and ff_hot. Its
starving current followed iref (proportional to T, inverse to the rppd sheet
resistance), and its bank stage, at 2.7 times the starving current of the
others, was an unstarved inverter whose delay followed the threshold voltage.
Its shared bias diodes of 0.25 to 2 um² of gate gave about 4% frequency
sigma.

The ring now draws its starving current from a replica. A divider of ten equal
rppd units puts 0.3 vdd on its tap, an amplifier holds the sense node of one
rppd at the tap, and the current through that rppd (0.3 vdd/R) is mirrored
into every stage by a reference of 16 starving units (8 in series, 2 wide).
The frequency then follows 1/(rppd·C) and loses the temperature term of
iref. The supply term was expected to cancel too, since the swing of a starved
stage follows vdd, but it does not: at a fixed word the drift run (``make
drift``, tt, schematic, commit 9bf5640) measured -0.04 MHz/C and 151 to
159 MHz/V, against 0.9 to 1.1 MHz/C and 31 to 43 MHz/V for the first ring.
The drift run covers the typical corner only, where a supply change of about
100 mV keeps the IF in band. At the slow corner a rise of less than 100 mV
from 1.08 V moves the IF out of the band (failing), so the host searches
again after every change of the supply. At the typical corner the
temperature range of 0 to 85 C moves the LO by less than 4 MHz.

Every stage, the bank stage included, is starved, and the bank stage
has four starving units against two for the others.

Runs of ``tuning`` on the schematic of commit 330d6a3 (``signoff sim
signoff/gotif.toml tuning``, wire estimates still in) gave f(0) of 382.6 MHz
(ss_hot) to 535.3 MHz (ff_cold), a spread of 1.40 at word 0 against 1.70
before, and f(0) of 442.4 MHz at ss_cold and 1.32 V and 498.0 MHz at ff_hot
and 1.08 V. f(15) was 242.0 to 370.7 MHz and the largest step 15.7 to
17.7 MHz. Nine mismatch seeds at ss_cold gave f(0) from 378.7 to 394.7 MHz,
about 1.2% sigma against the 0.7% of the frequency plan; the end-stop bounds
still hold with that sigma because the spread is 1.40 and not 1.65.

Frequency mismatch of the ring
------------------------------

Nine mismatch seeds of ``tuning`` at ss_cold (``signoff sim
signoff/gotif.toml tuning --corner ss_cold --samples 9``, schematic, commit
9bf5640, f(0) read over 250 to 300 ns of the word-0 hold) give 378.7 to
394.7 MHz, a sigma of 1.16% against the 0.7% of the frequency plan. Each
attempt below changed one group of devices and ran the same nine seeds:

===================================================  ==========  =======
change                                               mean f(0)   sigma
===================================================  ==========  =======
none                                                 386.5 MHz   1.16%
starving, reference, copy and diode units 2x area    411.6 MHz   1.08%
inverter and latch devices twice as wide             261.5 MHz   1.32%
amplifier pair 12u/2u and loads 2u/8u                386.8 MHz   1.12%
sense resistor 1 um wide and 516 um long             383.4 MHz   1.18%
===================================================  ==========  =======

The larger starving units are 0.85 um wide and 0.7 um (pmos) or 1.4 um (nmos)
long. The seeds keep the same order in every run (seed 3 slowest, seed 6 fastest),
so one shared term dominates and none of these groups is it. A probe of
seeds 3 and 6 found the sense node 8.7 and 4.9 mV below the divider tap, with
bias_p at 265.1 and 258.3 mV, so the replica loop's finite gain turns the
mismatch of the reference chain into a 1.2% difference of the starving
current between those two seeds. A loop with more gain (a second stage in the
amplifier) is the next step and has not been tried. With 1.2% the end-stop
bounds still hold, because the spread is 1.40 and not 1.65, and
``tuning_in_band_mismatch`` is met over 40 seeds. None of the changes was
kept.

Wiring of the drawn ring
------------------------

The first drawing of the oscillator put the bank below the three ring stages
and ran the ring nodes on metal4 trunks at the edge of each slice, beside the
bias lines. Extraction (``signoff run signoff/oscillator.toml``, capacitance
only) found about 70 fF of wiring on the six ring nodes (20.8 fF on rp1,
18.0 fF on rn1, 6.2 to 9.6 fF on the others) where the schematic estimated
22 fF, and the extracted ring ran at 281.2 and 221.0 MHz at words 0 and 15 at
tt, against 471.6 and 313.2 MHz on the schematic.

The present drawing stands the link trunks on the inverters' input vias, runs
the wrap from stage 3 back to stage 1 on metal5 one pitch further out, and
brings each side of the bank up on TopMetal2 straight over its own column of
units, with one metal4 run to stage 1's drains. The column pitch of the bank
is 3.45 um, the least that keeps TopMetal1 space beside the spines' via
pads. The wiring is now 17.5 fF on rp1, 15.6 fF on rn1, 4.2 and 4.3 fF on
stage 2 and 6.8 and 7.0 fF on stage 3. Most of what is left on stage 1 lies in
the bank itself: its top-plate joins and spines couple about 8 fF to the
substrate, 3.1 fF to the other side and 3.2 fF to the bottom plates. The run
of ``signoff run signoff/oscillator.toml`` at commit d317e0d gave DRC and LVS clean and f(0) and f(15) of 338.3 and 258.8 MHz at tt,
268.8 and 198.4 MHz at ss_cold and 390.0 and 305.7 MHz at ff_hot.

The search needs f(0) of at least 358 MHz at the slowest case and f(15) of
at most 398 MHz at the fastest, so the tuning ratio f(0)/f(15) must be at
least 0.9 times the spread, about 1.35 at a spread of 1.40 once the mismatch
is added. The bank of minimum units switches about 17 fF on each side, while
stage 1's nodes carry about 27 fF that do not switch and the other stages 9
to 12 fF each, so the extracted ratio is 1.27 to 1.31. Four attempts to
re-centre the drawn ring failed:

1. A sense resistor of 156 um instead of 258 um (first drawing) brought f(0)
   at tt to 403 MHz, but the ring spread 1.79 between ss_hot (282 MHz) and
   ff_cold (506 MHz).
2. Equal currents in every stage, by starving devices of 2.7 um in each stage
   (first drawing, extracted netlist with the devices resized): 452.3 and
   344.2 MHz at tt, 557.4 and 435.8 MHz at ff_cold and about 333 MHz at
   word 0 at ss_hot, a spread of 1.67 and a ratio of 1.31. At ss_hot the
   tuning bench stopped because word 0 still moved by 0.15% over its hold.
3. Three times the starving current in stages 2 and 3, alone and with 1.5
   times wider inverter and latch devices (same method): 506.0 and 395.1 MHz,
   and 509.6 and 406.0 MHz at tt, with spreads of 1.85 and 1.73 (358 and
   370 MHz at ss_hot, 663.4 and 641.8 MHz at ff_cold).
4. The present drawing, above: the ratio rose from 1.27 to 1.31 but f(0) at
   ss_cold is 268.8 MHz.

More current restores the frequency only by taking the stages out of the
starved regime, where the spread grows past 1.65, and it leaves the ratio
near 1.3. Meeting both needs about half of the fixed capacitance on stage 1,
that is a bank whose top plates join over much shorter distances than a 4 by
8 array with a ring of dummies allows. Until then the receiver's benches
simulate the oscillator's schematic with its wire estimates. On the extracted
cell the ``tuning`` search of ``signoff run signoff/oscillator.toml`` at
commit 007b54d ends at word 0 with the IF at 69.7 MHz at tt and 139.2 MHz at
ss_cold, and at word 2 with 34.4 MHz at ff_hot, so the rows of the IF after
calibration and of the 20 mismatch seeds, which the specification binds to
the extracted oscillator, fail on it.

'0' level budget
----------------

With no signal the comparator must read 0 at every corner and over mismatch,
so the threshold ΔV (ref - det with no signal) must cover the detector's
noise-only shift, the 3-sigma offsets of the detector pair, its replica and
the comparator, 3.09 times the sigma after the post-detection low-pass (a
'0' read as '1' at most once in 1e3), and 3 mV to spare. Every decode bench
is noise-free, so ``make zero_level`` (``benches/zero_level.py`` at the five
corners) estimates each term from small runs of the blocks:

- IF output noise. The mixer runs in ``.noise`` with one switch on, since
  with both held on the transconductor's noise cancels at the output.
  Sources white at the switch pair's tail (transconductor, bleed, switches)
  keep their one-switch-on density. Sources behind the match (the 50 Ohm
  source, the board parts, the gate resistor) and behind a filtering node
  (the bias lines, the bleed's mirror) are referred to the gate and folded
  from LO ± f and 3LO ± f with a conversion of 2/π and 2/(3π). The rest of
  the chain (mixer loads, IF amplifier, detector) comes from ``.noise`` of
  the chain with both LO gates on. The worst over LOs at 408 MHz ± 10 to
  50 MHz is kept.
- Noise-only shift. The detector's static transfer det - ref against a DC
  differential input at the IF output's common mode, averaged over a
  Gaussian of the IF noise's rms.
- Sigma after the low-pass. The square-law term, with the detector's
  curvature averaged over the same Gaussian, turns the IF density into a
  low-frequency density of curvature² / 2 times the integral of its square,
  which the low-pass passes over π/2 times its corner. The detector's own
  noise is added.
- Offsets. The threshold of the detector alone, fed from the IF output's
  common mode through two rppd resistors, over mismatch seeds 101 to 110
  (rms about the nominal run), and the comparator's offset from a ramp of
  ±10 mV over 2.5 us with the comparator strobed at 16 MHz, on the same seeds.
  Both are combined as a root sum of squares.

ngspice has no periodic noise analysis, so the noise terms are estimates.
They leave out the switches' noise while they cross, the higher LO
harmonics, and the IF amplifier's residual output offset under mismatch
(before the offset loop's range was widened it moved the threshold of
``if_response`` with 10 samples at ss_hot as low as -182 mV; the widened
loop leaves at most 0.026 mV at the IF input). The first
version of the fold took the bleed's mirror as white at the tail, as its
static figure at 30 MHz is 6.7 times the transconductor's, and gave 160 mV
rms at the IF output at tt. The mirror's noise leaves its diode node through
a pole of some tens of MHz, far below the LO sidebands that fold to the IF,
so it is now folded like the match.

Terms of the present circuits (``make zero_level ZERO_LEVEL_JOBS=1``,
commit 98f8ced, estimate):

===========================  ======  =======  ======  =======  ======
term                         tt      ss_cold  ss_hot  ff_cold  ff_hot
===========================  ======  =======  ======  =======  ======
IF output noise, rms         82.9    103.1    68.9    86.3     62.9
noise-only shift             12.5    19.5     7.7     14.3     6.2
sigma after the low-pass     1.37    2.01     0.90    1.50     0.74
detector 3-sigma offset      4.90    4.87     4.84    4.94     4.91
comparator 3-sigma offset    6.06    6.12     6.66    6.11     6.27
offsets combined             7.80    7.82     8.24    7.86     7.96
threshold ΔV                 48.0    52.1     47.1    47.0     42.1
margin                       20.5    15.6     25.4    17.3     22.7
===========================  ======  =======  ======  =======  ======

All figures are in mV. The low-pass corner is 292.6, 276.7, 273.8, 314.4 and
313.2 kHz in the same order. Seed 103 sets the detector's largest offset
(-3.8 to -3.9 mV) and seed 110 the comparator's (4.9 to 5.4 mV).

The circuits of commit 5c9a8c8, run with the same estimate, gave:

===========================  ======  =======  ======  =======  ======
term                         tt      ss_cold  ss_hot  ff_cold  ff_hot
===========================  ======  =======  ======  =======  ======
IF output noise, rms         89.5    101.7    80.1    94.3     67.0
noise-only shift             15.7    20.6     11.6    17.9     8.2
sigma after the low-pass     1.63    2.00     1.31    1.77     0.91
offsets combined             8.39    8.18     8.78    8.45     8.50
threshold ΔV                 45.8    47.0     46.2    44.9     44.0
margin                       13.6    9.0      18.8    10.1     21.5
===========================  ======  =======  ======  =======  ======

The budget held at every corner by this estimate before the changes below,
with 9.0 mV at ss_cold. The changes were made for the causes the corner
review named, and each moved its own term:

- The mixer's gate resistor of 1.9 kOhm loaded the match at about the
  transformed source resistance and so took about half the signal power.
  At 5.6 kOhm (``l=21u``) the gain from the source's EMF to the gate at
  408 MHz rose from 8.8 to 11.9 dB at tt (11.6 to 12.1 dB over the
  corners), and the gate
  resistor's share of the tail noise fell from 0.14 to 0.10 of the
  transconductor's while the source's rose from 0.18 to 0.37.
- The PMOS bleed carried 0.90 of the transconductor's noise power at tt.
  An rppd resistor of 19 squares (0.13 to 0.22 V over the corners) under
  the bleed and six
  times that under its mirror diode cut it to 0.27. An RC of 100 kOhm and
  1 pF between the mirror diode and the bleed's gate puts a pole near
  1.6 MHz ahead of the mirror's noise, whose folded share fell from 0.12 to
  below 0.001.
- The detector pair and replica of 2 um² each gave a threshold spread of
  5.7 mV (3 sigma). At 4 um² (``w=4u l=1u``) it is 4.9 mV, and what is left
  comes mostly from the current mirrors around the replica node. A first
  try at 8 um² (``w=8u l=1u ng=2``) gave 4.3 mV, but its vgs was 30 mV lower
  than the ``l=0.5u`` device's, so det and ref rose by 30 mV, the
  comparator's PMOS pair lost headroom at ss_cold and its 3-sigma offset
  rose from 5.9 to 7.8 mV, and to 9.1 mV with the higher threshold below.
  At ``w=4u l=1u`` the detector output sits 10 mV above its old level at
  ss_cold and the comparator's offset is back at 6.1 mV.
- The threshold was held flat over temperature (44.0 to 47.0 mV) while the
  noise-only shift is 1.8 to 2.2 times larger cold than hot. The threshold now taps
  0.13 of the replica's vgs instead of 0.094 and takes iref/20 instead of
  iref/8 into its divider, so it falls by about 0.06 mV/K, and with the
  vgs it is higher at the slow corners, where the IF gain and the shift are
  highest: 52.1 mV at ss_cold and 47.1 mV at ss_hot.

After the changes the mixer's conversion gain at a 50 MHz IF, from the gate
with the one-switch-on static gain times 2/π, is 1.5 (ss_hot) to 5.6 dB
(ff_cold). The IF output noise at ss_cold did not fall, because there the
mixer's loads (10.9 nV/√Hz at the mixer output at 30 MHz) and the IF
amplifier's first pair set most of it, while the signal at the gate rose by
3 dB.
By this estimate the IF output noise is over the level plan's 60 mV rms at
every corner but ff_hot, before and after the changes, and the budget
above is met with that noise.

The IF chain after these changes (``signoff sim signoff/gotif.toml
if_response --corner X -j 1`` on the circuits of commit 98f8ced, nominal
run), with the figures of the same bench on commit 5c9a8c8 in brackets:

=======  ===============  ============  ============  ==============  =================
corner   IF gain          phase margin  threshold     low-pass        gain at 370 MHz
=======  ===============  ============  ============  ==============  =================
tt       51.6 (51.3) dB   91.4 deg      48.0 (45.8)   292.6 (294.7)   -2.6 (-1.1) dB
ss_cold  53.6 (53.5) dB   91.2 deg      52.1 (47.0)   276.6 (277.7)   -7.6 (-6.1) dB
ss_hot   49.4 (49.6) dB   91.8 deg      47.1 (46.2)   273.5 (275.9)   -10.2 (-8.0) dB
ff_cold  52.2 (51.8) dB   91.0 deg      47.0 (44.9)   314.5 (316.6)   3.6 (4.9) dB
ff_hot   48.7 (48.3) dB   92.4 deg      42.1 (44.0)   313.3 (316.6)   1.5 (2.8) dB
=======  ===============  ============  ============  ==============  =================

Thresholds are in mV and low-pass corners in kHz. The 10 mismatch samples of
the same runs, with the offset loop of that commit, failed ``if_gain_mismatch``
at ss_hot (4 of 10 under 45 dB, down to 14.2 dB) and left 3, 6 and 1
samples without a loop crossover at tt, ss_cold and ff_cold, which was the
offset loop's range and not the blocks changed here. With the widened loop
(below) every sample holds.

``signoff sim signoff/gotif.toml reception_weak --corner ss_cold -j 1`` on
the circuits of commit 98f8ced decoded the -55 dBm pair (word 1, IF
36.3 MHz) with a step of 129.5 mV, against 128.2 mV before the changes, so
the chain limits there and the 3 dB won at the gate hardly shows in the
step. Its printed threshold of 37.5 mV is read before the chain has settled;
the settled threshold of 52.1 mV is 0.40 of the step, up from 0.37, and
under half of it by 12.7 mV. The run drew 37.0 uA in the mixer and 6.2 uA in
the detector, and took 1595 s of CPU. ss_hot was not run.

The '0' level with the widened offset loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mixer and detector above were merged with the widened offset loop of the
IF amplifier and its acquisition mode. ``make zero_level ZERO_LEVEL_JOBS=2``
at commit be46769 gave, in mV and as an estimate:

===========================  ======  =======  ======  =======  ======
term                         tt      ss_cold  ss_hot  ff_cold  ff_hot
===========================  ======  =======  ======  =======  ======
IF output noise, rms         83.2    102.6    69.1    87.4     63.0
noise-only shift             12.6    19.4     7.7     14.6     6.2
sigma after the low-pass     1.40    2.00     0.92    1.58     0.76
detector 3-sigma offset      4.90    4.87     4.84    4.94     4.91
comparator 3-sigma offset    6.10    6.12     6.94    6.11     6.23
offsets combined             7.82    7.82     8.47    7.86     7.93
threshold ΔV                 48.0    52.1     47.1    47.0     42.1
margin                       20.3    15.7     25.1    16.7     22.7
===========================  ======  =======  ======  =======  ======

The comparator's offsets were read from a ramp of ±20 mV over 80 strobes, so
they came in steps of 0.5 mV. The ramp now spans ±10 mV over 40 strobes, the
same step in half the CPU (about 45 s less in each model run at a corner):
``model`` by hand at tt read a comparator 3-sigma offset of 6.01 mV with it,
against 5.85 mV with the wider ramp, and the same sensitivity (-72.23 dBm). The devices added to the IF amplifier shift the
mismatch draws of the cells netlisted after it, so the comparator's figures
differ from those of the same seeds on commit 9ac185e. ``signoff sim signoff/gotif.toml if_response
--corner X`` on the same circuits, with 10 mismatch samples at each corner,
gave IF gains of 48.0 (ff_hot) to 53.7 dB (ss_cold) over every sample,
thresholds of 40.2 (ff_hot) to 54.5 mV, phase margins of 73.4 to 90.5 degrees
and at most 0.39 of the loop's range in use.

Noise and error model
---------------------

The model (``gotif/model.py``) turns block runs at one corner and seed into a
bit error rate and a sensitivity. Its command bench ``model`` makes every
run through the sign-off header, so a mismatch sample draws its own offsets
and gains, and no parameter is typed in:

- the stepping run and the search by the logic model, for the calibrated word
  and its IF;
- ``.noise`` of the mixer with one switch on and of the chain with both LO
  gates held on, folded from LO ± f and 3LO ± f as in the '0' level budget
  above, for the IF output density at each LO with the IF at 10, 20, 30, 40
  or 50 MHz on either side of 408 MHz;
- AC of the match and of the mixer from its gate with one switch on, and of
  the IF amplifier driven through the mixer's output resistance;
- a 4.5 us transient of mixer, IF amplifier, detector and comparator with a
  30 MHz tone on the LO gates stepped in 14 octaves, whose IF output
  amplitudes fit the clip level of a tanh limiter behind the AC gain, and
  whose detector source levels, against the DC transfer averaged over the
  same amplitudes, give how much of that transfer the detector keeps at
  the IF (its efficiency, by least squares over the levels between 2 mV of
  step and the clip level);
- a 0.45 us transient of the chain with the ring at the calibrated word,
  from the operating point with the LO gates held at vdd, for the LO at the
  IF output (read over its last 0.3 us);
- the detector's DC transfer at the IF output's common mode, its low-pass
  corner and its own noise, and the preamplifier noise of the comparator;
- the threshold of the chain's operating point, and the offsets of the
  detector and comparator: at a corner, three sigma over seeds 101 to 110
  of the kit's mismatch sections, and in a mismatch sample the sample's own
  comparator offset, with the detector's offset already in its threshold.

The tone's linear IF amplitude is the generator's EMF times the match's gain
at 408 MHz, 2/π times the mixer's static gain at the IF, and the IF
amplifier's gain there. The detector's mean output is its DC transfer,
scaled by its efficiency at the IF, averaged over the tone's phase, the
LO's phase and the Gaussian IF noise
after the limiter. Its sigma after the low-pass holds the tone's beat with
the in-phase noise at the IF (the slope of the mean against amplitude times
twice the IF density) and the noise's beat with itself (the mean curvature),
both over π/2 times the low-pass corner, with the detector's and the
comparator's own noise. The host reads ``data_out`` once a bit, at its last
clock edge, and each level holds what the low-pass keeps of the bit before
it. The error rate is the mean of the '0' and '1' error probabilities, at an
offset of plus and minus three sigma toward '1' at a corner and at the
sample's own offset under mismatch, and the sensitivity is the lowest
level at which the worse of the two is 1e-3, found by bisection between
-110 and 0 dBm. Where the rate never falls to 1e-3 (an error floor), the
bench prints the IFs concerned and fails.

It is an estimate. ngspice has no periodic noise analysis, and the model
leaves out the switches' noise while they cross, the LO harmonics beyond the
third, the latch's own noise, the detector's frequency response other than
its efficiency at 30 MHz, and the noise's own limiting beyond the tanh's.

``signoff sim signoff/gotif.toml model --corner X -j 1 --samples 0`` on the
circuits of commit b8c4804 with this bench (not yet committed then) gave:

============================  ======  =======
figure                        tt      ss_cold
============================  ======  =======
sensitivity, worst IF         -72.57  -72.08
IF where it is worst          50 MHz  50 MHz
sensitivity, calibrated IF    -76.64  -74.72
calibrated IF                 31.4    36.3
IF output noise, rms          79.65   99.09
noise-only shift              11.31   17.34
LO shift                      0.01    0.00
sigma after the low-pass      1.232   1.699
detector 3-sigma offset       4.90    4.87
comparator 3-sigma offset     5.85    6.12
threshold                     48.03   52.11
clip level                    516.1   444.6
LO at the IF output           3.44    0.68
step at -50 dBm               195.3   168.7
step at -75 dBm               71.5    68.0
CPU                           251 s   241 s
============================  ======  =======

Levels are in dBm, frequencies in MHz and the rest in mV. Two mismatch
samples at tt (``--samples 2``) gave -74.09 and -73.01 dBm in 188 and 220 s
of CPU. The IF output noise sits near the '0' level budget's figures of
``make zero_level`` (83.2 and 102.6 mV), which took the worst LO over the
band where this table gives the one at the worst IF.

The model's steps at -75 dBm are larger than the transistor steps of the
detector step table above (19.2 mV at tt and 21.4 mV at ss_cold, at a 50 MHz
IF on earlier circuits with a gate resistor of 1.9 kOhm). The agreement
bench compares both on the present circuits.

Model parameter runs that failed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator's noise was first divided by its gain inside ngspice, and
``let`` failed with 'RHS invalid', since the gain measured in the AC plot is
out of reach once the noise plot is current. Both are now printed and
divided in Python. The first limiter drive stopped at a gate tone of 123 mV
(3.2 mV at the IF input), which did not reach limiting on a copy with a
lower stage 1 gain, so the fit of its clip level ran to the edge of its
search and the bench failed. The drive now reaches 492 mV. At ff_cold the
comparator's ramp on offset seed 105 stopped with a time step too small
(node iref, at 2.55 us), because the sign-off header sets ``method=gear``
alone where the '0' level estimate's own header had ``reltol=1e-4`` too. The
offset, comparator and limiter decks now set ``reltol=1e-4`` themselves, and
the same deck then ran to its end. The runs of the
table above were made with the first drive and before the detector's
efficiency was taken. A rerun at tt with both read an efficiency of 0.959
and gave -72.25 dBm (worst at 50 MHz), steps of 187.3 and 68.5 mV at -50 and
-75 dBm, and 276 s of CPU.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The detector steps of the ring-running chain at the calibrated word
(staircases of the agreement bench's deck run by hand at commit 7c9f75f
from -78 to -70 dBm and at -50 dBm, 2.5 us a level) against the model's
steps (``model`` by hand with the detector's efficiency, commits 69e4299 and
26cc120; the -50 dBm transistor step at ff_hot is that of ``reception`` in
the clean-clone CI of commit cb8c079), in mV:

=======  ======  ==========  ==========  ==========  ==========
corner   IF      -78, trans  -78, model  -50, trans  -50, model
=======  ======  ==========  ==========  ==========  ==========
tt       31.6    40.4                    173.0       187.3
ss_cold  36.7    37.6        44.4        141.8       162.7
ss_hot   25.3    24.2                    189.5       192.7
ff_hot   36.4                            194.2       210.7
=======  ======  ==========  ==========  ==========  ==========

At -75 dBm the transistors gave 63.4, 58.8 and 41.8 mV at tt, ss_cold and
ss_hot, and the model 68.5 (tt) and 46.0 mV (ss_hot). The model reads high
by 0.03 to 1.45 dB, most at ss_cold and at -78 dBm. The agreement bench at
every corner in CI gives the figures of record.

Where the excess comes from was read at tt from a scratch copy of the
agreement bench's deck (commit 50a0194, 2.5 us a tone, the IF amplifier's
inputs and outputs and the detector's source saved) and the model's block
runs of the same commit at the same corner, by hand:

- The tone at the IF amplifier's inputs at -78 dBm is 0.614 mV in the
  chain and 0.612 mV in the model, so the conversion gain of 2/π times the
  static gain with one switch on holds with the ring running. The square-LO
  assumption, first suspected, is not the cause.
- At the IF output the chain carries 235.0 mV of tone at -78 dBm, where the
  model's 272.0 mV before the limiter and about 255 mV after it stand 0.7 dB
  higher. The chain's gain from IF input to output, 383, sits below the AC
  gain of 444.7 at 31.6 MHz by more than the limiter's compression. The LO at
  the amplifier's inputs is the likely cause, and it has not been measured.
- In deep limiting the model over-reads the detector on its own stepped-tone
  run: for IF inputs of 6.4 to 63 mV the detector's source settles 163.5 to
  169.5 mV above idle, and the model gives 175.3 to 191.3 mV (0.6 to 1.1 dB).
  The tanh limiter at 516.7 mV clips to a square wave whose fundamental
  (658 mV) matches the transistors' 652 mV, but the amplifier's last stages
  filter the harmonics, and the detector reads the rounder wave lower. At
  -50 dBm this gives the model's 187.5 mV against the chain's 172.0 mV.
- A fit of clip level and efficiency together to the detector's shifts
  (475.4 mV and 0.960) brought the -50 dBm step to 171.3 mV but left -78 dBm
  at 45.3 mV against 40.4 mV. It under-read the middle of the limiting range
  by up to 0.6 dB and moved the sensitivity at tt by 0.12 dB (-73.34 to
  -73.22 dBm, offsets left out), so it was not adopted.
- The model's LO run from a supply ramp read 3.4 mV of LO at the IF output
  over 0.4 to 0.7 us, where the settled chain carries 5.13 mV. The run now
  starts from the operating point, as the agreement bench does (below).

Planted model fault
~~~~~~~~~~~~~~~~~~~

The fault aimed at ``sensitivity`` draws the pole capacitor across the IF
amplifier's stage 1 outputs 44 um square in place of 4.4 um. On a patched
copy, ``signoff sim signoff/gotif.toml model --corner X`` gave -45.17 dBm
at tt and -45.90 dBm at ff_hot (both worst at a 50 MHz IF), against -72.57
dBm at tt on the clean circuits, with the step at -75 dBm falling from 71.5
to 0.63 mV at tt. A first slip, the stage 1 loads drawn 3.55 um long in
place of 35.5 um, moved the figure only to -55.40 dBm at tt, just inside
the limit, so it was not kept.

Seeded-noise check of the '0' level
-----------------------------------

The noise-only shift and sigma0 of the '0' level budget come from static
``.noise`` runs folded by hand, because ngspice has no periodic noise
analysis and its devices make no noise in a transient. ``make noise_check``
(``benches/noise_check.py``, tt, nominal, no mismatch, outside CI) checks
them once against a transient of the chain with the ring running, in which
seeded sources sized from the same ``.noise`` runs stand for the noise.

The chain is that of the top level without the prescaler, whose clock input
is one kit buffer as in the tuning bench: bias, oscillator at word 7, mixer,
IF amplifier in receive mode, detector and the strobed comparator as its
load, with the top level's decoupling and wire estimates. It is powered up
from 0 as in the reception bench (100 ns supply ramp, gear, 50 ps maximum
step, default ``reltol``) and runs to 10 us with no tone at the generator.
Each source is a ``trrandom`` Gaussian value held for 200 ps and seeded by
``.option seed``. A held value of sigma s has a one-sided density of
2 s² T sinc²(f T) for a hold T, so the sources are white to within 0.98 of
their power at the LO sidebands and 0.80 at 3LO + IF (1274 MHz). ngspice
keeps the first ``.option seed`` it reads, so the script replaces the seed
of the estimate's header rather than adding one. A current source with
``trrandom`` holds its first value for the whole run in this ngspice, so
each noise current is a transconductance of 1 uS driven by a held voltage.
A trial deck at the start of every run checks that one seed repeats, that
another seed differs, and that both kinds of source give their sigma within
10%.

=====================  ==================================  ================================================  ==============
source                 where                               stands for                                        density
=====================  ==================================  ================================================  ==============
generator              in series with the match input      the 50 Ohm generator and the board parts' ESR,    0.993 nV/√Hz
                                                           referred from the gate at 408 MHz
gate resistor          current across XR1                  XR1, from its noise at the gate at 408 MHz        1.75 pA/√Hz
tail                   current from the switches' tail     transconductor, bleed, its resistor and the       3.36 pA/√Hz
                       to ground                           switches, one switch on, at 30 MHz
mixer output           current across if_p and if_n       mixer loads and IF amplifier, from the chain      2.04 pA/√Hz
                                                           with both LO gates on
=====================  ==================================  ================================================  ==============

The generator's 4kTR alone is 0.910 nV/√Hz (0.913 from ``.noise``). The
transconductor makes 0.78 of the tail's noise. The mixer-output current is
white and carries the same integrated IF output noise as the estimate's
rest of the chain (47.5 mV rms), with an integral of the squared density
1.15 times the estimate's, since the IF amplifier's later stages are
referred to its input. In the estimate at an LO of 378 MHz these four
groups make 15.0% (match), 3.5% (gate resistor), 47.5% (tail) and 34.0%
of the IF noise power. Left out are the bias lines and the bleed's mirror
(5e-5 of that power), the detector's and comparator's own noise
(0.093 mV rms at det - ref by the estimate), the switches' noise while they
cross, and any jitter of the ring, whose devices are silent.

The record is det - ref averaged over each 62.5 ns clock period from 3 to
10 us. Two runs carry the sources (seeds 11 and 12), and a third holds the
same sources at zero sigma (seed 1), so that its steps and breakpoints are
those of the noisy runs. The shift is the mean of each noisy record less the
quiet one, which takes out the last of the settling and the clock's ripple,
and sigma0 is the standard deviation of those differences, less in quadrature
the quiet record's own spread about a quadratic fit. Behind the 292.6 kHz
low-pass one independent sample comes every two time constants (1.09 us).

``make noise_check`` at commit c29a8c9 (tt, word 7, LO 377.12 MHz, IF
30.88 MHz), against the estimate's spectrum at an LO of 378 MHz:

==============================  =============  ========  =====
figure                          transient      estimate  ratio
==============================  =============  ========  =====
noise-only shift                13.76 ± 0.37   12.13     1.13
sigma after the low-pass        1.311 ± 20%    1.333     0.98
IF output, rms, noisy           97.8, 101.9    81.4
IF output, rms, quiet           40.7
threshold, quiet                44.50          48.03
==============================  =============  ========  =====

All figures are in mV. The transient holds 12.9 independent samples (14 us
of record), so its sigma0 is known to about 20% and its shift to 0.37 mV
(one sigma). The shift over the first and second halves of the record was
13.25 and 14.28 mV. The quiet record's spread was 0.10 mV. At its worst LO
(418 MHz) the estimate gives 12.59 and 1.401 mV, the figures of the budget.
The three ring runs took 2029, 1998 and 1968 s, and the whole target
5912 s of CPU. That is about 200 s per simulated microsecond, where scratch
runs of the first 0.4 us took 102 s per microsecond without the sources,
because every breakpoint of the held values cuts the step.

The estimate's sigma0 holds within the transient's 20%. The transient's
shift is 13% above the estimate's, about four times its own standard
error, so the estimate's shift is somewhat optimistic at tt; the 1.6 mV
difference is well inside the budget's 20.3 mV margin at tt. The noisy IF
output, less the quiet run's numerical content in power, is 91 mV rms
against the estimate's 81.4 mV, a power ratio of 1.25, and the detector
compresses at that level, which fits a shift ratio below the power ratio.
The breakpoints of the held sources doubled the numerical content at the IF
output (40.7 mV rms against about 20 mV in the reception bench) and moved
the quiet threshold to 44.50 mV, 3.5 mV under the static 48.03 mV. The
subtraction takes that out only if the numerical and the seeded noise add
in power, which these runs do not show. A run with a 100 ps hold would
also test the droop's part, but cost 2.1 times the CPU of the chain without
sources in the same scratch runs, against 1.55 times for 200 ps, and was not
run. The printed ``left_out_share`` of
that commit (0.0130) is the LO drive resistors of the chain deck, which the
estimate does not count; the script now prints the bias lines' and mirror's
5e-5.

Agreement bench and its low level
---------------------------------

The agreement bench runs the receive chain with the ring running (bias,
oscillator, mixer, IF amplifier, detector and the comparator as its clocked
load, wired and loaded as in the top level, with one kit cell in place of the
stopped prescaler's clock input) through the match. A run from a supply ramp
would spend about 4 us of its CPU on the chain's settling, so the run starts
from the operating point instead, solved with both LO gates held at vdd (the
operating point of the static threshold) and with stage 1 of the ring held
apart. Every hold is released at time zero and the ring swings fully within
2 ns. Its first edges put all of the tail current on one side of the mixer,
so the IF output sits at 400 to 550 mV for about 20 ns and det - ref rises by
about 6 mV (from -48.03 to -42.0 mV at tt), which the post-detection low-pass
then sheds. A first idle of 1 us was still 0.8 mV from its final level at
ss_cold, so the threshold is read at 1.5 us.

The low level was chosen from a staircase in one run, a scratch copy of the
bench's deck (commit 7c9f75f) with 1.5 us of idle and 2.5 us at each level,
at the word of the search. Steps are det - ref over the last four clock
periods of each level less its value at the end of the idle, in mV, with the
ratio to the step 3 dB lower (2 in square law) in brackets:

=======  ======  =============  =============  =============  ======  =====  ========
corner   IF      -78 dBm        -75 dBm        -72 dBm        -70     -50    idle IF
=======  ======  =============  =============  =============  ======  =====  ========
tt       31.6    40.4           63.4 (1.57)    90.6 (1.43)    110.7   173.0  19.6
ss_cold  36.7    37.6           58.8 (1.56)    81.0 (1.38)    95.8    141.8  12.5
ss_hot   25.8    24.2           41.8 (1.73)    66.5 (1.59)    86.7    189.5  7.9
=======  ======  =============  =============  =============  ======  =====  ========

The IF column is in MHz, and the last column is the rms of the differential
IF output while idle (numerical content, in mV). At -78 dBm the IF output
already carries 131 to 168 mV rms of signal, so the detector is past its
square law at every level from -78 to -70 dBm. -78 dBm is the least
compressed of them, and its step is 24 to 40 times the 1 mV or so that the
numerical content leaves on det - ref, so the bench takes -78 dBm as its low
level. The runs took 1898, 1685 and 1601 s of CPU for 13.5 us, about
120 to 140 s per simulated microsecond with three runs sharing the machine.

A second staircase at ss_cold (same deck, -84, -81 and -78 dBm) gave steps
of 12.7, 24.4 and 39.5 mV, with ratios of 1.91 and 1.62, so the detector
keeps its square law only up to about -81 dBm there, below the range of
-78 to -70 dBm that the bench was asked to choose from. Its -78 dBm step,
reached from -81 dBm, read 39.5 mV against 37.6 mV reached from the idle
in the first run. Both were still rising by 0.16 to 0.22 mV over their last
0.25 us, so 2.5 us leaves the step within about 5% (0.4 dB) of its final
value, not 1%; the offset loop's slow response to the rectified signal in
the IF stages is the likely tail and has not been measured.

``signoff sim signoff/gotif.toml agreement --corner tt,ss_cold -j 2
--samples 0`` at commit 7c9f75f, with two other simulations sharing the
machine, exited with an error at both corners because the model is not
there, as it must, after these transistor figures:

=======  ====  =======  ==========  =========  =======  =======  ======
corner   word  IF       threshold   settled    -78 dBm  -50 dBm  CPU
=======  ====  =======  ==========  =========  =======  =======  ======
tt       7     31.57    46.73       0.77 us    40.41    172.00   946 s
ss_cold  1     36.71    51.05       0.79 us    37.59    140.81   815 s
=======  ====  =======  ==========  =========  =======  =======  ======

IF in MHz, threshold and steps in mV. The ring reached 80% of its swing
within 2.7 ns, and each step stayed within 1% of its rise, or 0.2 mV, of
its level over the last four clock periods from 2.0 to 2.2 us after its
tone began. The CPU holds the stepping run for the word (about 100 s) and
the 6.5 us of the chain, about 130 s per simulated microsecond, against the
8 minutes that the CPU budget gives the bench at each corner.
The whole bench at commit 50a0194 failed at ss_hot in the ``.ci/run`` of
that commit, and by hand (``signoff sim signoff/gotif.toml agreement
--corner X -j 1 --samples 0``, five corners side by side): det - ref at
-78 dBm was still 0.25 mV from its final value 2.29 us after the tone
began, inside the read window of a 2.5 us tone, whose bound is 1% of the
24 mV step. The other corners read, in mV and dB:

=======  =======  =========  =========  =========  =========  ======  ======
corner   IF, MHz  -78, tran  -78, mod.  -50, tran  -50, mod.  error   CPU
=======  =======  =========  =========  =========  =========  ======  ======
tt       31.57    40.41      45.89      172.00     187.48     1.106   1234 s
ss_cold  36.71    37.59      44.45      140.81     162.72     1.455   1132 s
ff_cold  32.01    53.02      62.29      172.51     191.93     1.400   1408 s
ff_hot   36.38    19.85      23.79      191.97     210.90     1.573   1270 s
=======  =======  =========  =========  =========  =========  ======  ======

The weak tone now holds 3.0 us and the strong one 2.5 us, so the run ends at
7.0 us. With it, at ss_hot (commit after 50a0194, by hand, one other run
beside it): IF 25.78 MHz, -78 dBm 24.43 mV (settled 2.36 us after the tone
began) against 27.58 mV, -50 dBm 188.30 against 192.76 mV, step_error_db
1.055, 1051 s of CPU. The bench's model side now leaves out the offset runs
(the detector's and the comparator's over eleven seeds, about 90 s), which
the noise-free steps do not use.

The whole bench in the clean-clone ``.ci/run`` of commit 81ed07b (run (t)
of the README), in mV and dB:

=======  =======  =========  =========  =========  =========  ======  ======
corner   IF, MHz  -78, tran  -78, mod.  -50, tran  -50, mod.  error   CPU
=======  =======  =========  =========  =========  =========  ======  ======
tt       31.57    40.41      45.88      172.02     187.46     1.104   1329 s
ss_cold  36.70    38.24      44.45      140.82     162.72     1.307   1182 s
ss_hot   25.78    24.43      27.58      188.30     192.76     1.055   1084 s
ff_cold  32.01    53.79      62.28      172.53     191.92     1.273   1472 s
ff_hot   36.38    20.03      23.78      191.96     210.86     1.489   1373 s
=======  =======  =========  =========  =========  =========  ======  ======

The weak tone's step settled within 1% 2.16 (tt) to 2.71 us (ff_cold)
after it began, so at ff_cold the read window, which opens at 2.75 us,
follows it by only 43 ns; the tail is slower than the low-pass's 0.55 us
and is likely the offset loop's response, which has not been measured.

Wall time of the clean-clone run
--------------------------------

The clean-clone ``.ci/run`` of commit 50a0194 (the run behind its landing)
took 7124 s, and that of commit 81ed07b, with the oscillator's sign-off
beside the receiver's, 7098 s, against the 120 minutes (7200 s) that a
landing allows. In the second, the receiver's rows took 6256 s and its
three faults 822 s. The rows' part ends on the agreement runs, which start
last (their row comes last in the specification's order) and run 1084 to
1472 s of CPU each, about 1100 s with three cores idle. The faults' part is
set by the model fault, whose five corners ran two at a time in three waves
of about 270 s. The model bench's simulations were one after another: the
stepping run (about 95 s), the block runs (about 130 s) and the LO run
(about 50 s). Its ring runs (stepping, then the LO at the IF output) need
none of the block runs, so they now run beside them in a thread of their
own, each simulation with one thread in a folder of its own; by hand at tt
the bench took 210 s of wall time for 316 s of CPU, with the same figures
(-72.24 dBm, LO at the IF output 5.17 mV). The agreement bench likewise runs
the model's block runs beside its transistor run: by hand at ss_hot it read
the same figures (step_error_db 1.055) in 1020 s of wall time for 1134 s of
CPU. With the change, the model bench by hand at tt with two mismatch
samples read -72.81 and -73.84 dBm, as samples 1 and 2 of the clean-clone
run did, and on a copy with the planted stage 1 pole capacitor it read
-45.66 dBm at ff_hot. The clean-clone ``.ci/run`` of commit 7d401ee (run
(v) of the README), with these changes, exited 0 in 6382 s.

The run behind the landing of commit 7d401ee passed the 120 minutes inside
the receiver's sign-off and was stopped. In run (v) the receiver's rows took
5862 s and its faults 505 s, for about 42,000 s of CPU on 8 cores, so the
total CPU sets the wall time, and a machine about 13% slower than this one
does not land. The rows' part again ended on the five agreement runs, which
started 4259 to 4366 s into it and took 1283 to 1524 s each, the last 1250 s
or so with only them running and three cores idle. Fix: the agreement bench
runs its two tones in two copies of the chain side by side, each from the
same operating point and through the same 1.5 us idle, so its transistor
side takes the weak tone's 4.5 us of wall time in place of 7 us, for 1.5 us
more of CPU. The model's step for each tone now takes that copy's LO. The
total CPU is not cut, so the wall time still rests on it (pending list,
``cpu_budget``).

Two solver settings were tried on copies and dropped. KLU in place of
Sparse took 43.6 to 44.6 s of CPU against 46.2 to 49.5 s on a 0.5 us copy of
the tuning deck at tt (three runs of each, side by side), with the same
10,419 time points and 44,472 against 44,447 Newton iterations. But ngspice
runs no ``.noise`` with KLU, the calibration bench at tt took 1951 s of CPU
with it against 1343 s in run (v) (same figures, on a machine no more loaded
than in CI), and it changed the numerical content of the ring-running chain:
the agreement's weak tone at tt read det - ref up to 0.8 mV away from the
Sparse run, and was still 0.42 mV from its final value inside its read
window, against a bound of 0.41 mV. Trapezoidal integration gained nothing
on the present ring: with it the tuning bench's mismatch samples at tt took
147 to 183 s and the agreement bench 1708 s, against 75 to 128 s (samples
at ss_cold and ss_hot) and 1530 s in run (v), on a machine loaded as in CI.

The agreement bench with its tones side by side, by hand at tt (run (w) of
the README, schematic, nothing else running): word 7, IF 31.567 MHz, threshold
46.73 mV, -78 dBm step 40.409 mV (settled 2.156 us after the tone began)
against the model's 45.881 mV, -50 dBm step 171.44 mV (settled 2.078 us)
against 187.46 mV, step_error_db 1.103, in 648 s of wall time for 1243 s of
CPU. Run (v) read the same weak step and threshold, 172.02 mV at -50 dBm
from the end of the weak tone, and 1.104 dB. A whole ``.ci/run`` with the
change has not run at this commit.

Operating rules and rows stated beyond their runs
-------------------------------------------------

The host's rule of a new search after the supply had moved by 100 mV, and
the bound of 4 MHz on the LO's move over temperature, were taken from the
drift run at the typical corner alone, whose slope is a mean over 1.08 to
1.32 V. A run outside CI of the oscillator's schematic loaded as in the top
level, with the word held, moved the IF out of the band at slow transistors
for a supply rise of less than 100 mV from 1.08 V. The README also gave the
IF rows that the specification binds to the extracted oscillator as met,
with the schematic ring's figures, although the extracted ring's search ends
at word 0 at tt and ss_cold. Fix: the host searches again after every change
of the supply, the 4 MHz bound is stated for the typical corner, and the two
IF rows are given as failing on the extracted ring (Wiring of the drawn
ring). The drift bench still holds no word at the slow or fast corners.
