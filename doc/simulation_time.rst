.. ==============================================================================
.. simulation_time.rst  Profile of a whole-modulator transient
.. ==============================================================================

=====================================
prawakesigma whole-modulator run time
=====================================

1 Profile
=========

The whole-modulator transients (dc, tone, wake and idle) set the time of the sign-off run.
The wake deck at tt was profiled on the cells of commit 81273bc (schematic, before the
core was drawn), with ``rusage all`` added to a copy of the deck that signoff wrote, run
alone in ngspice 45 on one thread. The deck runs 2.8 us, which is 179 clocks. The table
below gives where the time goes.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Quantity
     - Value
     - Share
   * - Total analysis time
     - 338.7 s
     - 100%
   * - Device evaluation (matrix load)
     - 298.0 s
     - 88%
   * - Matrix factor and solve
     - 32.1 s
     - 9%
   * - Truncation error
     - 4.9 s
     - 1.5%
   * - Accepted time points
     - 19,790
     - 110 a clock
   * - Rejected time points
     - 5,693
     - 22% of all
   * - Newton iterations
     - 100,373
     - 3.9 a time point
   * - Circuit equations
     - 2,827
     -

The run costs 1.9 CPU s a clock. The time points per clock period are 37 in power-down
(the clock pin still toggles into the gate), 119 while the sequencer counts and 114 while
the loop runs. About 45% of the points fall in the 2 ns after the rising clock edge
(StrongARM decision, retiming, DAC edges) and 45% in the 2 ns after the falling edge
(StrongARM reset, clkd falling). Between the edges the simulator takes about one step a
nanosecond. The smallest step was 3 ps and the median 35 ps.

2 What the cost is made of
==========================

Each variant below changes one thing in a copy of the same deck and runs the first
1.0 us (64 clocks: power-down, release and most of the reset count).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Variant
     - CPU time
     - Time points
     - Iterations
   * - Deck as written
     - 118.8 s
     - 8,343
     - 33,395
   * - Largest step 5 ns in place of 1 ns (whole 2.8 us)
     - 336.0 s against 340.1 s
     - 24,535
     - 99,135
   * - KLU in place of the sparse solver
     - 112.7 s
     - 8,349
     - 33,416
   * - Sequencer replaced by sources (profile only)
     - 41.8 s
     - 7,996
     - 30,291

The step limit between edges costs nothing, and KLU saves 5%. The sequencer's 27 kit
cells hold 434 of the roughly 710 MOS devices that the run evaluates, and each PSP device
costs about 4.3 us an iteration whatever its width, so the logic takes 65% of the time
although it is static once valid has risen. The time points and iterations hardly change
without it. A whole-modulator run with the transistor-level sequencer therefore cannot
reach the planned 0.8 CPU s a clock by solver settings. The only large saving would be a
digital model of the sequencer in the long decks, which would take the logic off
transistors in the dc and tone runs. That was not done, because those decks are the
whole circuit on transistors. The reltol and integration method were not loosened, since
the review of the first cut showed that the one-record tone figure moves by 4 dB between
reltol 3e-4 and 1e-4.

3 Cost on the drawn core
========================

Since that profile the core was drawn and the preamplifiers were added. The extracted OTA
holds 116 transistors against 32 in its schematic, because every finger of the
common-centroid and matched devices is a device of its own, and the two preamplifiers hold
128 rppd units. The runs below used copies of the dc deck that the sign-off of the CI run
of commit e9b5a98 wrote at tt, run alone on one thread on the slower machine of that run.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 26

   * - Variant
     - Span
     - CPU time
     - Points accepted and rejected
   * - Deck as written, sequencer on kit cells
     - 1.5 us
     - 481 s
     -
   * - Sequencer as its event-driven model
     - 1.5 us
     - 430 s
     -
   * - Event-driven sequencer, reltol 3e-4
     - 0.6 us
     - 147 s
     - 8,039 and 3,028
   * - Event-driven sequencer, reltol 1e-3
     - 0.6 us
     - 97 s
     - 5,347 and 1,805

Device evaluation is 78% of the time, at 211 accepted points a clock. The sequencer now
takes 11% of a run, not 65%, so its model alone does not bring the sign-off within the
landing limit. A looser reltol takes a third of the points away.

4 Sign-off time
===============

The sign-off holds 17 whole-modulator transients: dc at four corners and four mismatch
samples, tone at tt, wake at four corners and idle at four corners (in power-down). The
runs of the CI run of commit 69dd357 took 1,953 s for dc at ss_cold, 1,898 s for dc at tt,
1,866 s for the tone and 469 s for wake at tt, each on one core of a loaded machine, and
the whole CI run took 4,233 s on 8 cores. In the CI run of commit e9b5a98 the same decks
ran about 1.9 times slower, on a machine of the same kind with its cores at 2.0 GHz: dc
took 55 to 62 minutes, dc at ff_hot passed its allowance, and the CI run of the next
landing did not end within its 120 minutes. The sign-off starts the runs in the order of
the locked rows: the 20 model runs, the eight dc runs, then the tone, wake, idle and
quantizer runs.

The decks were changed as follows, with the limits and the rows unchanged.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Deck
     - Change
   * - dc
     - The sequencer is its event-driven model (build/wake_seq_model.spice, written by
       scripts/synth_seq.py from the same yosys netlist as the kit-cell netlist), reltol is
       1e-3, and the run ends at 9.15 us, 70 ns after the last code is read. The figure is a
       mean over 512 codes (section 5).
   * - wake
     - reltol 1e-3. The figures are times and settled levels.
   * - quantizer
     - The loop section, a second quantizer whose thresholds no row or script read, is
       gone. The servo now searches the rising and falling thresholds apart (failure 2.10),
       and the run ends at 1.34 us against 1.8 us. The clock carries the sequencer's clock
       gate as its other load. A run at tt took 250 s with ten runs on the eight cores,
       against about 580 s.
   * - tone, idle, model
     - Unchanged. The tone keeps reltol 3e-4 and the sequencer on kit cells, because its
       one-record figure moves by several dB with any change of the run (design review,
       F4).

The sequencer on kit cells is still simulated in the tone, wake and idle decks at every
corner, and tests/test_seq_model.py checks that the model opens the reset and raises valid
on the clock edges that the RTL sets. .ci/run gives the sign-off two jobs more than there
are cores, so that the tone starts beside the eight dc runs and not after them, and the
model bench's allowance is 30 minutes (failure 3.7).

With these changes the CI run of commit afb1d37 took 5,736 s on the slower machine. The 20
model runs took the first 23 minutes, the dc runs took 47 (ss_cold and ss_hot) to 69
minutes (ff_hot) each beside the tone, and the tone, at reltol 3e-4 with the sequencer on
kit cells, ended the sign-off. The tone gave 54.01 dB, as in the CI run of commit 69dd357,
and no dc figure exceeds two codes (0.0039 FS).

5 dc deck before and after
=========================

The table below compares the mean-code error of the dc deck at tt and in its four mismatch
samples. The first column is the CI run of commit e9b5a98 (sequencer on kit cells, reltol
3e-4), the second the changed deck on the same cells (``signoff sim`` of the dc bench at
tt, run on this revision). One code of 512 is 0.00195 FS.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Run
     - Kit-cell sequencer, reltol 3e-4
     - Event-driven sequencer, reltol 1e-3
   * - tt
     - 0.00195 FS
     - 0.00195 FS
   * - Sample 1
     - 0.00391 FS
     - 0.00391 FS
   * - Sample 2
     - 0.00781 FS
     - 0.00195 FS
   * - Sample 3
     - 0.00391 FS
     - 0.00391 FS
   * - Sample 4
     - 0.00391 FS
     - 0.00195 FS

The two decks differ by three codes at most, and no figure exceeds four codes (0.0078 FS)
against the limit of 0.02 FS. The five changed runs took 41 to 43 minutes each, side by side
with up to six other simulations on the eight cores of the slower machine.

6 First agreement bench
=======================

The agreement bench (scripts/agreement_bench.py) runs, at each corner, the whole
modulator on transistors at -0.5, +0.125 and +0.5 FS for 256 codes each (the dc deck
ending at 5.2 us), the three block decks of the model bench, and at tt the tone deck once
more. All of them start together. In the run of ``make agreement`` at tt on this revision,
beside about ten other simulations on the eight cores, the three DC runs took 43 to 45
minutes and the tone 100 minutes of wall time, and the block decks 18 minutes. Alone, one
DC run of 256 codes costs about 27 CPU minutes on this machine, so the bench would add
about 90 CPU minutes at each of the four corners and 75 more for the tone at tt, about
400 CPU minutes in all. The sign-off already needs about 700 CPU minutes, so CI with the
bench would take about 140 minutes on 8 cores against its landing limit of 120. The bench
is therefore run outside the sign-off, and its rows stay open in signoff/pending.

The bench was rebuilt for the sign-off (section 8).

7 Model bench quantizer deck
============================

The model bench's quantizer deck is the one quantizer run of the modulator's sign-off. It
gives the thresholds at p, the DAC edges against the overdrive and the DAC2 lag for the
model, and since this revision also clock to DAC (from the 50% point of the clock pin to
the latest DAC1 switch gate at 5 mV) and the retiming margin (clkd less the latest SR latch
decision at 0.5 mV), at every corner and sample. The quantizer bench (benches/quantizer.sp)
serves signoff/quantizer.toml alone. The deck was shortened as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - Before
     - After
   * - Rising and falling searches
     - 12 and 12 halving steps
     - 9 (last step 31 uV) and 7 (last step 16 uV)
   * - Overdrive sequence
     - 0.1, 1, 5 and 50 mV
     - 0.1, 0.5, 1, 5 and 50 mV
   * - Clocks
     - 131
     - 107
   * - Time step
     - at most 100 ps
     - at most 0.5 ns
   * - Waveforms written
     - 11, 6.8 MB
     - 21 (the nodes that are read), 6.5 MB
   * - Points accepted and rejected at ss_cold
     - 31,472 and 4,815
     - 15,627 and 4,383

The table below gives the figures at ss_cold on the same cells, without mismatch. The
first column is the deck as it was, the second the shortened deck with the clock driven as
before, and the third the deck as signed off, which also clocks the comparators through the
kit and2 clock gate with the sequencer's clock gate as its other load, as in the modulator
(doc/failures.rst, 2.15). Clock to DAC is not given in the first two, because their clock
pin is not the modulator's.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at ss_cold
     - Deck as it was
     - Shortened, same clock
     - As signed off
   * - Thresholds at p, hi and lo
     - 13.320 and -13.299 mV
     - 13.296 and -13.312 mV
     - 12.235 and -12.251 mV
   * - Hysteresis, hi
     - -0.649 mV
     - -0.679 mV
     - -0.673 mV
   * - DAC1 edge after the sampling edge, 0.1, 1, 5 and 50 mV
     - 2.598, 2.574, 2.572 and 2.574 ns
     - 2.600, 2.574, 2.573 and 2.573 ns
     - 2.800, 2.793, 2.789 and 2.795 ns
   * - Excess loop delay tau
     - 2.526 ns
     - 2.526 ns
     - 2.748 ns
   * - DAC2 lag
     - 3.032 ns
     - 3.047 ns
     - 3.080 ns
   * - Clock to DAC
     -
     -
     - 2.040 ns
   * - Retiming margin
     -
     - 0.076 ns
     - 0.147 ns

The shortened deck leaves the thresholds within 0.03 mV, the edges within 3 ps and the
DAC2 lag within 15 ps (0.5%). A time step of at most 2 ns gave 6% fewer points and moved
the DAC2 lag by 1%, and reltol 1e-3 moved the edges by 23 to 28 ps, so neither was taken.
The figures come from ``signoff sim`` of the model bench at ss_cold and copies of its deck
run with ``rusage all`` on this revision's cells before the DAC drivers were resized,
beside five to seven other simulations. Under that load the deck took 206 s before and
191 s after (both analysis times), and with a 2 ns step 131 s. Alone it was not timed.

8 Agreement bench
=================

The agreement bench (scripts/agreement_bench.py) runs at every corner in the sign-off. It
runs its own block decks (the model bench's passives, int1 and quantizer decks), then one
whole-modulator transient from the dc deck with a DC staircase: -0.45 FS until 16
settling codes and 256 codes after valid have been read, a 4 ns step 5.8 ns after clock
344, and +0.45 FS for 16 settling codes and 256 codes, 617 clocks in all. The loop model
runs the same staircase clock for clock after a 64-clock preroll, and the bench prints
the largest difference of the two levels' means. Every simulation runs after the
previous one, because signoff counts a command bench as one core.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Transistors, -0.45 and +0.45 FS
     - Model, -0.45 and +0.45 FS
     - Difference
     - CPU time of the bench
   * - tt
     - -0.44922 and 0.44531
     - -0.44531 and 0.44531
     - 0.00391 FS
     - 23.1 min
   * - ss_hot
     - -0.44922 and 0.44922
     - -0.44922 and 0.44922
     - 0 FS
     - 21.5 min
   * - ss_cold
     - -0.44922 and 0.45312
     - -0.44922 and 0.44922
     - 0.00391 FS
     - 23.4 min
   * - ff_hot
     - -0.44141 and 0.44531
     - -0.44141 and 0.44531
     - 0 FS
     - 24.9 min

tt and ff_hot ran on the cells before the DAC drivers were resized and before the model
bench's quantizer deck took the clock gate, ss_hot and ss_cold on this revision, each with
``signoff sim`` beside two to six other simulations. The transient costs about 2.15 CPU s a
clock at ff_hot, so the 512 recorded codes alone take about 18 minutes, and the bench misses
its budget of 20 CPU minutes a corner by a few minutes under load. In the CI run of commit
656e87c, on the resized DAC drivers, the bench gave 0.00391 FS at ff_hot and ss_cold and 0 FS
at ss_hot and tt, and took 20.1 to 21.8 minutes a run, 32.2 at ff_hot (section 10).

9 Tone deck and drawn core
==========================

The tone deck runs the sequencer's event-driven model at reltol 3e-4, as the dc deck does at
1e-3, and the wake and idle decks keep the kit cells because they measure the sequencer.
The tone bench is a command bench (scripts/tone_bench.py) that runs the tone, then its own
block decks and 30 seeded model variants on the same record, so that the row
tone_agreement gates in the sign-off. The table below gives the tone at tt.

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Figure at tt
     - Kit-cell sequencer
     - Event-driven sequencer
     - Event-driven, equal DAC edges
   * - SNDR
     - 54.01 dB
     - 50.90 dB
     - 58.61 dB
   * - Tone level
     - -6.105 dBFS
     - -6.054 dBFS
     - -6.087 dBFS
   * - Active power
     - 0.8228 mW
     - 0.8231 mW
     - 0.8282 mW
   * - In-band noise, transistors
     - -60.12 dBFS
     - -56.95 dBFS
     - -64.70 dBFS
   * - Headroom to the variants' 90th percentile
     - 5.32 dB
     - 1.69 dB
     - 11.36 dB
   * - CPU time of the transient
     - not timed
     - 1800 s
     - 1699 s

The first column is the CI run of commit afb1d37 with the headroom from make agreement on
the same cells, the second and third are ``signoff sim`` of the tone bench on this
revision's cells before and after the DAC drivers were resized (doc/failures.rst, 2.16),
each beside two to six other simulations. On the same cells the event-driven sequencer
moved the one-record figure by 3.1 dB, the sensitivity of a single 512-code record that
design review finding F4 describes. The block decks of the bench took 162 to 171 CPU s.

The OTA core was redrawn with the cascodes, the second-stage devices and the tail footer
switch in fewer, wider fingers, which took the extracted OTA from 116 to 99 transistors.
The mirrors keep one finger per unit of their reference diode (doc/failures.rst, 1.9). On
2.0 us of the dc deck at tt, run side by side under the same load, that saved about 3%
(260.7 against 268.8 CPU s; the old deck took 227.1 s alone), so the drawn core still costs
most of the 47% that the review measured against its schematic.

10 CPU budget and the sign-off's schedule
=========================================

The table below gives each bench's runs in the CI run of commit 656e87c (``bash .ci/run``
in a fresh clone, 4129 s). Each figure is the wall time of one run, from the first to the
last file written in its folder (scripts/run_times.py, which .ci/run prints). No more
simulations than cores ran at any time, so a run's wall time is close to its CPU time on a
fully loaded machine, which is about 15% above its time alone (section 9). The planned
column is the budget of the plan, each run alone at its slowest corner.

.. list-table::
   :header-rows: 1
   :widths: 22 8 26 14 14 16

   * - Bench
     - Runs
     - Minutes a run
     - Sum
     - Planned sum
     - Slowest run
   * - dc
     - 8
     - 15.8 to 18.6, ff_hot 35.6
     - 159.8
     - 136
     - ff_hot
   * - agreement, its block decks included
     - 4
     - 20.1 to 21.8, ff_hot 32.2
     - 95.8
     - 80
     - ff_hot
   * - tone, its block decks and variants included
     - 1
     - 36.5
     - 36.5
     - 31
     - tt
   * - wake
     - 4
     - 6.4 to 7.0, ff_hot 10.4
     - 30.7
     - 24
     - ff_hot
   * - idle
     - 4
     - 1.1 to 1.7
     - 5.6
     - 12
     - ff_hot
   * - model
     - 20
     - 2.4 to 2.7
     - 50.7
     - 53
     - ff_hot
   * - ota_loop, seq_bench, seq_flow
     - 6
     - 0.0 to 1.0
     - 1.4
     - 12
     - seq_flow
   * - Sum of the modulator's runs
     - 47
     -
     - 380.5
     - 348
     -

The planted faults of the modulator's configuration (four ota_loop runs, one model run at
ff_hot and the sequencer bench) took 164 s at the end of its sign-off, and the drawn-block
sign-offs (signoff/core.toml and signoff/quantizer.toml, one after the other on one core)
ended within the first 14 minutes of the CI run. The sign-off's CPU time is therefore about
400 minutes, against the 380 of the plan.

signoff starts the modulator's runs in the order of the locked rows on the jobs it is given,
seven here: the 20 model runs, the four agreement runs, the eight dc runs, then the tone,
wake, idle and the rest. The tone, the longest run, started 29.5 minutes into the CI run and
ended it 36.5 minutes later, and dc at ff_hot, started at 23 minutes, ended at 59. The CI run
took 69 minutes against the 55 planned. A machine twice as slow would take about 138
minutes, past the landing limit of 120.

Every whole-modulator deck runs about twice as long at ff_hot as at the other corners. On
2.0 us of the dc deck from that CI run, run with ``rusage all`` beside one other simulation,
tt took 220.4 s (19,125 points accepted, 6,522 rejected, 92,744 iterations) and ff_hot 381.5
s (20,156, 7,185 and 100,744). The points and iterations differ by under 10%, but the matrix
factor time is 160.7 s at ff_hot against 32.0 s at tt, and the ff_hot run warns of a
singular matrix at a node of the DAC2 resistor chain (xdut.xdac2.rlop5), which the tt run
does not. The cause was not found in this revision. The same ff_hot deck with KLU in place of
the sparse solver took 182.4 s with the same points (20,156 and 7,184) and 10.7 s of
factorisation, so every whole-modulator deck (dc, and through it the agreement bench, tone,
wake and idle) now sets ``.options klu``. None of them holds a .noise analysis, which KLU
breaks. The CI run of the next commit gives the sign-off's time with KLU (section 11).

11 Sign-off with KLU
====================

The CI run of commit 43ee279 (``bash .ci/run`` in a fresh clone, 3542 s) is the first with
KLU in the whole-modulator decks. Every row gave the same figure as in the CI run of commit
656e87c, the tone too (58.61 dB), and the three sign-offs ended SIGNOFF PASS. The table
below compares the two runs.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Bench
     - Commit 656e87c, sparse solver
     - Commit 43ee279, KLU
   * - dc, 8 runs
     - 159.8 minutes, ff_hot 35.6
     - 123.7 minutes, ff_hot 16.8
   * - agreement, 4 runs
     - 95.8 minutes, ff_hot 32.2
     - 78.6 minutes, ff_hot 20.3
   * - tone
     - 36.5 minutes
     - 26.4 minutes
   * - wake, 4 runs
     - 30.7 minutes, ff_hot 10.4
     - 19.3 minutes, longest 5.6
   * - idle, 4 runs
     - 5.6 minutes
     - 3.3 minutes
   * - model, 20 runs
     - 50.7 minutes
     - 67.2 minutes
   * - All runs of the modulator
     - 380.5 minutes
     - 319.5 minutes
   * - CI run
     - 4129 s
     - 3542 s

The model runs, whose decks did not change, took 3.4 to 3.6 minutes each against 2.4 to 2.7
in the earlier run, so the machine ran about a third slower in that stage. The tone started
29.7 minutes into the run and ended it 26.4 minutes later. The sign-off's CPU time is now
within the plan's 380 minutes, and every run is within its planned minutes except the
model runs of that slower stage (3.4 to 3.6 against 2.5) and the agreement at ff_hot (20.3
against 20). The CI run still took 59 minutes against 55, because the tone starts only after
the runs of the earlier locked rows.


12 Quantizer deck with KLU, no resonator, block sign-offs first
==============================================================

Three changes of this revision bear on the sign-off's time. Each was timed with ``rusage
all`` on this machine, in runs made side by side with up to four other simulations.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - Before
     - After
     - Figures
   * - Model bench quantizer deck at ss_cold, sparse solver against KLU
     - 160.1 s, 15,561 points accepted, 4,357 rejected
     - 146.7 s, 15,563 and 4,361
     - thresholds, hysteresis and tau the same to the printed digits
   * - 2.0 us of the dc deck at tt, with and without the resonator
     - 184.8 s, 19,124 and 6,523
     - 181.7 s, 19,159 and 6,520
     - not compared: the loop differs
   * - Drawn-block sign-offs (signoff/core.toml and signoff/quantizer.toml, ``-j 1`` each, side by side)
     - 25.4 s and 125.7 s
     -
     - SIGNOFF PASS both

In the same profile the two DAC1 instances of the quantizer deck cost 46 s and the two DAC2
instances 51 s of its 160 s (runs with those instances taken out, which do not give the
model's figures), and reltol 1e-3 in place of 3e-4 took it to 112.7 s but moved the
hysteresis by up to 0.13 mV and tau by 25 ps, so that was not taken.

Since the drawn-block sign-offs take under 3 CPU minutes, .ci/run now runs them first, side
by side on half the cores each, and then gives the modulator's sign-off every core, in
place of seven jobs beside one core for the blocks. The sign-off still starts the tone
only after the runs of the model, agreement and dc rows have started.

A fresh-clone CI run of a later revision, which took the drawn clkdly, comparator and dac1
into the modulator's sign-off and was then withdrawn (doc/failures.rst, 2.17), gives the
only timing of this schedule so far. The block sign-offs ended 129 s into the run, the 20
model runs took the first 12 minutes on eight jobs, the tone started 37 minutes into the
run and its transient alone took 37.5 minutes, so that run would have taken about 80
minutes. The schedule of this revision, with the quantizer path on its schematics, was not
timed in a CI run.


13 Where a run's time goes, and the dac2 drivers
================================================

The landing of commit 4e33bea took 3897 s in CI, against 55 minutes planned. On the path
that sets the CI time the model bench's quantizer deck appears five times (the model runs
ahead of the agreement, the agreement's and the tone's block decks, and the model fault at
the end), and the whole-modulator transients of the agreement and the tone follow one
another. The runs below are copies of decks that ``signoff sim`` wrote on that revision,
each with one change, run with ``rusage all`` on this machine, several side by side.

.. list-table:: 2.0 us of the dc deck at tt (128 clocks), five runs side by side
   :header-rows: 1
   :widths: 52 16 32

   * - Variant
     - CPU time
     - Points accepted and rejected
   * - Deck as written
     - 199.3 s
     - 19,159 and 6,520
   * - ota and int1_rc from their schematics in place of their extraction
     - 161.8 s
     - 19,119 and 6,533
   * - Extracted ota without its 439 extracted capacitors
     - 195.0 s
     - 19,136 and 6,498
   * - Each preamplifier load one rppd a side in place of 32 units
     - 191.7 s
     - 19,435 and 6,864
   * - dac2 resistors in four segments in place of eight
     - 211.7 s
     - 19,157 and 6,545

Device evaluation is 88% of a run (163.2 s of 186.6 s in a later run of the same deck),
and a transistor costs about the same whether it is analog or switches once a clock: the
extracted ota's 67 transistors more than its schematic cost 37 s. The preamplifier loads
stayed in 32 units then, on a belief about the kit's rppd mismatch that section 15 shows
to be wrong, and the dac2 segments stay, since fewer did not save time.

.. list-table:: The dac2 drivers and the quantizer deck
   :header-rows: 1
   :widths: 52 24 24

   * - Run
     - Before
     - After
   * - 2.0 us of the dc deck at tt, dac2 switches on the dac1 gate pairs (two runs side by side)
     - 186.6 s, 92,652 iterations
     - 171.8 s, 93,224 iterations
   * - Model bench quantizer deck at ss_cold, dac2 switches on the dac1 gate pairs (four runs side by side)
     - 163.8 s
     - 123.6 s
   * - The same, and the idle unit of each of the four DAC instances left out (timing only)
     - 163.8 s
     - 92.9 s
   * - Model bench at ss_cold as signed off (``signoff sim``, about one other run beside it)
     - 156 s, quantizer deck 140 s
     - 109 s, quantizer deck 95 s

dac2's 38 driver and inverter devices are gone: its switches take the gate pairs of dac1,
whose drivers open every switch in power-down (doc/failures.rst, 2.18 and 3.9). The model
bench's quantizer deck now holds one dac1, as in the modulator, with both units driven, and
reads each unit's current at its switch nodes, (v(s) - 0.6 V) over 40 kOhm: the far end of
the unit resistor is held, so the current into it follows the switch node at every
instant. On the deck as it was, the switch-node reading of the hi unit led the current in
the held source by 0.6 to 1.0 ps over its 51 edges at ss_cold. Each of the two dac2 in the
deck takes the gate pairs of one dac1 unit and holds the other unit open.

The model bench at the four corners on this revision (``signoff sim``, no mismatch) gives
against the previous revision:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - sndr_peak, before and after
     - 62.64, 62.90 dB
     - 61.70, 60.88 dB
     - 62.03, 61.55 dB
     - 61.99, 62.15 dB
   * - Edge difference, after
     - -8.4 ps
     - -6.9 ps
     - +9.0 ps
     - -10.2 ps
   * - Clock to DAC, after
     - 1.377 ns
     - 2.160 ns
     - 2.009 ns
     - 1.083 ns
   * - DAC2 lag, after
     - 2.762 ns
     - 3.201 ns
     - 3.208 ns
     - 2.476 ns

The mismatch samples at ss_hot and tt gave 59.88 to 61.49 dB and 61.06 to 63.09 dB
(four each).

The fresh-clone CI run of commit 1b40894 (``bash .ci/run``, this revision's product files)
took 3695 s against 3897 s for the landing of commit 4e33bea, and ended SIGNOFF PASS for the
modulator and the core. Its runs, each the wall time of one run with seven others beside
it (scripts/run_times.py):

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 14 26

   * - Bench
     - Runs
     - Minutes a run
     - Sum
     - Started, minutes into CI
   * - model
     - 20
     - 1.8 to 2.6
     - 42.9
     - 2
   * - agreement
     - 4
     - 21.8 to 22.5
     - 88.8
     - 6
   * - dc
     - 8
     - 16.4 to 20.1
     - 140.9
     - 7 and 26
   * - tone, its block decks and variants included
     - 1
     - 28.4 (transient 1570 CPU s)
     - 28.4
     - 28.5
   * - wake
     - 4
     - 4.8 to 6.3
     - 22.1
     - 28.5
   * - idle
     - 4
     - 1.0 to 1.3
     - 4.5
     -
   * - ota_loop, seq_bench, seq_flow
     - 6
     - 0.0 to 0.9
     - 1.3
     -
   * - All runs of the modulator
     - 47
     -
     - 329.0
     -

The block sign-offs took the first 110 s, the modulator's sign-off ended 3682 s into the
run, and its planted faults took the last 264 s of it: the DAC1 fault reruns the model bench
at the four corners on the two cores that signoff gives it. The model runs took 43 minutes
against 67 in the CI run of commit 43ee279, but the whole-modulator runs took 9 to 13% longer
there than in that run, although each holds 38 devices fewer: with eight simulations side
by side a run here takes about 1.3 to 1.5 times its time alone (dc at tt, 575 clocks, about
13 minutes alone from the 2.0 us profile above, 18.1 minutes in CI). The tone started when
the agreement runs ended, 28.5 minutes into the run, and ended the sign-off. CI is still
over the planned 55 minutes (ci_time in signoff/pending).

14 CI run with the loop centred again
=====================================

The fresh-clone CI run of commit b1a955b, whose cells differ from those of commit 1b40894
only in R4, C3, the C3 bottom-plate estimate and the DAC2 resistance (doc/failures.rst,
5.9), took 3970 s against 3695 s, and ended SIGNOFF PASS for the modulator and the core.
The table gives its runs against those of section 13, each the sum of the wall times of
one bench's runs with seven others beside them (scripts/run_times.py).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Bench
     - Commit 1b40894 (min)
     - Commit b1a955b (min)
   * - model, 20 runs
     - 42.9
     - 46.2
   * - agreement, 4 runs
     - 88.8
     - 97.4
   * - dc, 8 runs
     - 140.9
     - 158.6
   * - tone, 1 run
     - 28.4
     - 30.9
   * - wake, 4 runs
     - 22.1
     - 27.3
   * - All 47 runs
     - 329.0
     - 366.0

2.0 us of the dc deck at tt from this run, with ``rusage all`` and two runs side by side,
took 243.0 s with the centred values and 228.4 s with the values before, with 19,192 and
19,164 accepted points. The same deck with the values before took 171.8 s in section 13 on
an earlier day, so most of the difference lies in the machine and about 6% in the cells.
The tone, 30.9 minutes long, ended about 249 s before the sign-off, so it started about
31 minutes into the run, and the planted faults took the last 249 s.

15 Preamplifier loads of three segments
=======================================

Each preamplifier load was a chain of 32 rppd units of 2 by 2.26 um, on the belief that the
kit gives every rppd instance a sheet deviation of its own whatever its area. The kit's
rppd mismatch scales with area instead, so the chain matches no better than one resistor
of the same area. Each load is now three 2 by 26.72 um segments in series, drawn
interleaved with those of the other side in one row at 3 um pitch, so that the row is no
wider than the tail row. The preamplifier cell went from 109 by 96 um to 31 by 108 um, and
the two preamplifiers of the modulator hold 12 rppd instances in place of 128.

The resistances below come from an .op at tt (res_typ) with 40 uA from 1.2 V through each
structure.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Load
     - Resistance
     - Against the chain
   * - 32 units of 2 by 2.26 um
     - 10,465.6 Ohm
     -
   * - One resistor of 2 by 80.72 um
     - 10,466.0 Ohm
     - +0.004%
   * - Three segments of 2 by 26.72 um
     - 10,463.7 Ohm
     - -0.02%

The mismatch figures come from a scratch deck with the header that signoff writes for a
mismatch sample (res_typ_mismatch, r3_cmc loaded from its OSDI file), run once for each of
seeds 1 to 40 (``.option seed``) with two copies of each structure at 40 uA. The spread of
one load is taken over its 80 draws and that of the pair difference over 40 pairs. The
table also gives the mean over the draws against the value at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Load
     - Sigma of one
     - Sigma of the difference
     - Mean against tt
   * - One unit of 2 by 2.26 um
     - 0.76%
     - 1.10%
     - +0.75%
   * - 32 units of 2 by 2.26 um
     - 0.140%
     - 0.181%
     - +0.63%
   * - One resistor of 2 by 80.72 um
     - 0.118%
     - 0.152%
     - +0.08%
   * - Three segments of 2 by 26.72 um
     - 0.146%
     - 0.199%
     - +0.14%

The chain's sigma is that of one unit divided by the square root of 32, and equals that of
one resistor of the same area. A 0.2% load difference at gm/ID near 14 puts about 0.14 mV
of offset at the preamplifier input. Note that the mismatch library shifts every instance
by about one standard deviation of its own, so in a mismatch sample the chain read 0.63%
above its tt value and the new load reads 0.14% above.

The dc deck was written by ``signoff sim`` of the dc bench at tt on each commit, cut to
2.0 us after the power-down release (``.tran 1n 2.05u``, 128 clocks) and given ``rusage
all``. The two decks differ only in the preamplifier loads. They ran side by side, twice,
on a machine shared with other simulations (load average up to 12 on its eight cores), and
the table gives both runs.

.. list-table:: 2.0 us of the dc deck at tt, two runs side by side
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - 32-unit loads, commit 803f766
     - Three segments, commit 9cf71b5
   * - Analysis time, first and second run
     - 130.7 s and 140.0 s
     - 117.5 s and 124.5 s
   * - Device evaluation, first run
     - 112.1 s
     - 103.9 s
   * - Points accepted and rejected
     - 19,659 and 6,673
     - 19,749 and 6,831
   * - Newton iterations
     - 94,925
     - 95,574
   * - Circuit equations
     - 2,355
     - 1,659

The new loads save about 11% of the CPU time with the same points and iterations. The
first 36 of the 62 valid codes are the same in both runs. The preamplifier GDS was drawn
again and passes the kit's DRC deck (``signoff run`` of the drc check on the preamplifier
alone). make threshold-sigma and the modulator's sign-off were not run on the new loads.

16 Symmetric DAC drive and the drawn quantizer path
===================================================

The symmetric drive adds a second retiming half and driver to each comparator and takes
the two input inverters out of dac1, and the preamplifier loads of section 15 take 116
rppd instances out of the quantizer. 2.0 us of the dc deck at tt (128 clocks after the
50 ns power-down release, ``rusage all``) was taken from ``signoff sim`` of the dc bench
on commit 88090b6, once as the modulator's configuration writes it and once from a
scratch copy of that configuration in which clkdly, comparator and dac1 take their layout
keys and their LVS schematics. The two decks ran side by side.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - dc deck, 2.0 us at tt
     - CPU time
     - Accepted points
     - Rejected points
   * - Schematic quantizer path, as signed off
     - 136.8 s
     - 20,413
     - 6,923
   * - clkdly, comparator and dac1 from their layouts
     - 168.3 s
     - 19,745
     - 7,453

The extracted path costs 23% more in the dc deck, with 7,453 rejected points against
6,923, so every whole-modulator run would grow by about that share once the drawn path
is simulated in the modulator's sign-off.

The symmetric drive was not kept (doc/failures.rst, 2.23), so the cells signed off are those
of the weak-pull-up drive with the three-segment preamplifier loads, whose dc deck is the
one of section 15. The CI run of commit 88090b6, on the symmetric drive, took 1801 s, and
its sign-offs ended 1790 s after its start, with the longest runs started first.

The table gives the modulator's runs in the CI run of commit 4192ad6, the revision signed
off (``bash .ci/run`` in a fresh clone, 1943 s). Each figure is the wall time of one run
with seven others beside it (scripts/run_times.py, which .ci/run prints), so a run's time
alone is about 15% lower (section 9). The planned column is the budget of the plan, each
run alone at its slowest corner.

.. list-table::
   :header-rows: 1
   :widths: 30 10 25 15 20

   * - Bench
     - Runs
     - Minutes a run
     - Sum
     - Planned sum
   * - dc
     - 8
     - 11.5 to 12.6
     - 95.3
     - 136
   * - agreement, its block decks included
     - 4
     - 14.3 to 15.2
     - 59.1
     - 80
   * - tone, its block decks and variants included
     - 1
     - 20.0
     - 20.0
     - 31
   * - wake
     - 4
     - 4.0 to 4.7
     - 17.2
     - 24
   * - idle
     - 4
     - 0.7 to 0.8
     - 3.0
     - 12
   * - model
     - 20
     - 1.5 to 1.8
     - 32.6
     - 53
   * - ota_loop, seq_bench, seq_flow
     - 6
     - 0.0 to 0.7
     - 1.0
     - 12
   * - Sum of the modulator's runs
     - 47
     -
     - 228.2
     - 348

The drawn-block sign-offs ended 87 s into the run, the modulator's runs started with the
tone and the agreement runs, as the locked rows order them, and its planted faults took
the last 98 s. The sign-offs ended 1931 s after the start, and CI 1943 s, against the
55 minutes planned. Once the drawn quantizer path is simulated in the modulator's
sign-off, the 23% of the dc deck measured above would take the whole-modulator runs to
about 280 minutes and CI to about 38 minutes on this machine, within the 65 minutes that
the plan allows.

