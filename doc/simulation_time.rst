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

3 Sign-off time
===============

The sign-off holds 17 whole-modulator transients: dc at four corners and four mismatch
samples (9.4 us each), tone at tt (9.4 us), wake at four corners (2.8 us) and idle at four
corners (2.5 us, in power-down). With the preamplifiers and the extracted core, the runs
of the CI run of commit 69dd357 took 1,953 s for dc at ss_cold, 1,898 s for dc at tt,
1,866 s for the tone and 469 s for wake at tt, each on one core of a loaded machine, which
is 2.6 to 3.3 CPU s a clock. The whole CI run took 4,233 s on 8 cores. The sign-off starts
the benches in the order of the locked rows, so the eight dc runs fill the cores first and
the tone, which sets the end, starts only when the first of them is done.

In the CI run of commit e9b5a98 the same decks ran about 1.9 times slower than in that of
commit 69dd357, on a machine of the same kind with its cores at 2.0 GHz: dc took 55 to
62 minutes at tt, ss_hot and ss_cold and in the four tt samples, and dc at ff_hot passed
the bench's 70-minute allowance and was stopped. The allowances of every bench were
doubled (dc and tone 140 minutes). At that speed a whole CI run takes over two hours.
