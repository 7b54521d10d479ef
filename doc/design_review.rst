.. ==============================================================================
.. design_review.rst  Findings of the plan reviews and their coverage
.. ==============================================================================

===================================
prawakesigma design review findings
===================================

1 Plan review
=============

The plan was reviewed against the specification before design work started. Every finding
below was shown with a failing case, and the plan was changed for each. The last column
names the run that covers it, and says plainly where that run does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Untrimmed comparator offsets narrow the threshold spacing. At ff_hot a spacing
       1.5 to 2 mV narrow takes SQNR from 59.3 to 57.4 dB.
     - high
     - Thresholds at plus and minus 11 mV, comparator offset sigma at most 0.8 mV, time
       constants 5% slow (``scripts/loop_design.py``), preamplifier kept as fallback.
     - The model bench runs sndr_peak with four mismatch samples at every corner, and the
       own rows sndr_thresholds_inward and sndr_thresholds_outward at every corner. make
       threshold-sweep moves each threshold by 2 mV at the four corners (doc/review_runs.rst,
       section 1, on the loop centred for 1.9 ns): at least 60.83 dB. The threshold spacing
       sigma (2.18 mV) is still above budget (F1, comparator_offset in signoff/pending).
   * - R2
     - The comparator decision time, which grows with the log of 1/overdrive, acts as
       signal-dependent jitter on DAC1 when the comparator drives the DAC directly.
     - high
     - Retiming latch on a delayed clock (cell clkdly), so the DAC edge is fixed.
     - The quantizer bench prints the decision time at 0.1, 1, 5 and 50 mV at each
       corner, and the model bench measures the DAC edge against overdrive and delays the
       model's DAC edge to match.
   * - R3
     - A DAC2 unit of about 1 MOhm in rppd has a distributed RC of 17 to 28 ns that an
       end-lumped model hides.
     - high
     - Rc cut to 294 kOhm per side, each unit netlisted in 8 segments.
     - The dac2 segments are in every transistor run, and the model bench fits the measured
       DAC2 lag (2.23 to 2.91 ns over the corners, model bench, signoff sim, on the loop centred for 1.9 ns).
       make dac2-step compares the cell with one lumped rppd and with 32 segments
       (doc/review_runs.rst, section 2): eight segments come within 1.6% of the line at
       50% of the step, and one rppd shows almost none of its 1.6 to 1.9 ns lag.
   * - R4
     - About 0.7 pF of comparator input on p behind R4 is a pole of 0.1 Ts in every loop
       path.
     - high
     - Load at p at most 0.5 pF per side, inside the loop fit and the model.
     - The model bench fits the load at p from the cells (384 to 447 fF per side over the
       corners, in the CI run of e033b0c). The agreement bench runs at every corner in the
       sign-off, with 0.00391 FS at worst (ff_hot and ss_cold) in the CI run of commit 656e87c.
   * - R5
     - With a floating C3, comparator kickback moves the common mode of p but not of the
       threshold taps, so the thresholds shift.
     - medium
     - Common-mode caps at p matched to the tap decoupling in qref.
     - Quantizer bench, each threshold from a slow ramp at every corner.
   * - R6
     - The gated bias current had nowhere to go in power-down.
     - high
     - The bench source models the platform's gated mirror. The bias cell opens a series
       switch and clamps nbias.
     - Idle bench prints the ibias pin voltage and the bias source current at every
       corner, and pd_current includes the bias source.
   * - R7
     - With no pd at the comparators and DACs, a frozen code kept 7 to 14 uA flowing
       between the references and the input.
     - high
     - pd ports on comparator, dac1 and dac2. Every DAC switch opens and the latches
       reset.
     - Idle bench prints the vrefp and vrefn currents in power-down, with the code that pd
       forces. make idle-frozen runs it at ff_hot with each code held by .ic
       (doc/review_runs.rst, section 3): -0.43 nA and 0.004 nA for every code, pd_current
       0.615 to 0.618 uA.
   * - R8
     - A kit clock-gating cell still toggles inside while gated.
     - medium
     - Plain and2 at the raw clock pin. The counter clock stops after valid.
     - Idle bench prints the vddd current with the clock running and stopped.
   * - R9
     - At 8 to 15 CPU minutes a whole-modulator run, the sign-off would exceed 30 minutes.
     - high
     - Every bench sets its minutes and the dc row has 4 mismatch samples. The sequencer
       netlist is kept to 27 cells.
     - One dc run at ss_cold is timed, and CI prints its total time.

2 Second review of the plan
===========================

A second reading of the plan found four more cases. Each is entered below with its state.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - At ff_hot the ideal SQNR is 60.3 dB, and each mV of narrower threshold spacing
       costs 1.2 dB. With 0.8 mV comparator sigma, a spacing 1.3 mV narrow misses 58 dB,
       and four seeds may not show it.
     - high
     - Gain-4 preamplifier ahead of both comparators, in the loop fit, and 58 dB from
       the model at ff_hot with the spacing 3 sigma narrow.
     - The preamplifier is built with a gain of about 5. The own row
       sndr_thresholds_inward gives the model at ff_hot with the spacing 3 sigma narrow,
       the CI run of commit 69dd357, missed there with the quantized spacing sigma of
       2.21 mV. With the servo sigma of 1.97 mV it was met by 0.01 dB (58.01 dB, model bench
       at ff_hot in the CI run of commit e9b5a98), and with the 1.92 mV of the servo that
       searches each direction apart it gives 58.52 dB (the same block runs, model bench
       with --reuse). The margin stays open under sndr_peak_margin.
   * - S2
     - A retiming latch timed for 5 mV lets about a quarter of the samples move the DAC
       edge with the signal.
     - high
     - clkdly retimes every 5 mV decision at every corner. A 0.1 mV decision comes up to
       0.2 ns after clkd at ss_cold (1.71 ns from the clock pin, quantizer bench on the
       schematic in the CI run of e033b0c), because more delay breaks the 3 ns row.
     - The own row retime_margin (quantizer bench, every corner, four samples) requires
       every 0.5 mV decision at p before clkd, the CI run of commit 69dd357. The model bench delays the DAC edge
       by the measured decision time for smaller overdrives.
   * - S3
     - VALID can rise before the bias or the OTA common mode has settled, so invalid
       codes are marked valid while the wake row passes.
     - high
     - The integrator reset is held until the analog state has settled.
     - Own row wake_settled: the wake bench gives the margin from the settling of the VDDA
       current, the OTA output common mode, the thresholds and vcm to the opening of the
       reset switches, which must not be negative.
   * - S4
     - The clock-to-DAC row must be extracted, but the comparator, clkdly and DAC switches
       are never drawn.
     - high
     - Draw them and run the quantizer bench on their extracted netlists.
     - signoff/quantizer.toml draws clkdly, the comparators and dac1 and gives 2.911 ns at
       ss_cold extracted (signoff run on commit bf5aeb6). In the modulator's configuration
       the drawn path gives 3.10 ns at ss_hot and 55.47 dB from the model at ss_cold, so the
       modulator's sign-off keeps the schematics and clk_to_dac_extracted is open
       (doc/failures.rst, 2.14).

3 Review of the first cut
=========================

The first cut on transistors was reviewed with runs of its own. Each finding is entered
below with the fix that was made and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - StrongARM offsets moved the thresholds at p by a sigma of 6.5 to 9 mV, and one
       sample made the quantizer two-level.
     - high
     - A resistor-loaded preamplifier (gain about 5) on p shared by both comparators, a
       large-pair replica on the threshold taps, and larger StrongARM devices.
     - Still open. make threshold-sigma (20 samples at tt, servo thresholds) gives a
       spacing sigma of 1.92 mV, against 0.5 to 1 mV planned (data/threshold_sigma.csv).
       A two-stage preamplifier (branch quantizer-two-stage) gave 1.62 mV but missed the
       peak SNDR row in one sample and was not merged (doc/failures.rst, 2.11 and 2.12).
       sndr_peak with its samples and the two own rows sndr_thresholds_inward (ff_hot) and
       sndr_thresholds_outward (ss_hot) run in the sign-off of every CI run.
   * - F2
     - The loop was not centred for the DAC2 lag, the load at p and the spread of the
       retiming delay.
     - high
     - make centre fits C3, R4 and Rc in the model's state space to the corner block
       figures, with k1 at 0.75, time constants 15% slow and a 450 kOhm resonator,
       chosen for the best worst case over corners, RC spread and delay spread.
     - Fit and scenarios printed by make centre, from data/corner_blocks.csv. The model
       bench gives 61.6, 59.4, 58.2 and 60.6 dB at tt, ss_hot, ss_cold and ff_hot without
       mismatch (signoff sim on the cells of commit 1d58295). With equal DAC edges and the
       clock gate in the model's quantizer deck the CI run of commit 656e87c gives 62.0 to
       63.4 dB without mismatch and 59.84 dB at worst (ss_cold sample 4), so the 1 dB of
       margin is met. The resonator was later removed, and the loop was centred again for
       1.9 ns with k1 at 0.65, judged at -3, -40 and -60 dBFS (doc/failures.rst, 5.9).
   * - F3
     - The int1 deck of the model bench left the OTA open at DC, so an offset saturated it
       in mismatch samples.
     - medium
     - A differential DC servo holds the operating point, open above a fraction of a Hz.
     - Model bench A0 over four samples at tt, 53.8 to 54.0 dB (signoff sim with four samples
       on the cells of commit 69385ec, before the preamplifier was merged).
   * - F4
     - One 512-code tone record on transistors sat in the pessimistic tail of the model's
       spread.
     - high
     - review/tone_spread.py runs 30 seeded model variants on the transistor record, and
       make tone-check probes DAC1 charge, virtual ground and references at reltol 3e-4 and
       1e-4.
     - The own row tone_agreement of the tone bench, in the sign-off since this revision
       (11.36 dB of headroom at tt in the CI run of commit 656e87c, the transistor tone at the
       33rd percentile of the variants). Before, on the cells of commit bf5aeb6 outside the sign-off, the
       transistor tone lay at the 30th percentile of 30 seeded model variants, 5.32 dB
       below their 90th percentile. make
       tone-check on the cells of commit bf5aeb6 gives 54.01 dB at reltol 3e-4 and 52.11 dB
       at 1e-4 (in-band noise -60.12 and -58.17 dBFS); the codes of the two runs agree up
       to clock 116 of 512 and then part, and both records lie below the median of the
       model variants (-57.09 dBFS). The DAC1 charge error per transition is 0.18% and 0.14%
       of the charge of one clock, and the virtual-ground peak (26.2 mV) and the reference
       ripple (2.5 mV peak to peak) agree within 1% between the runs.
   * - F5
     - Whole-modulator runs cost 2.1 CPU s a clock, so the sign-off took 53 minutes.
     - medium
     - Profiled. The sequencer's transistors took 65% of the time on the first cut and 11%
       on the drawn core. The dc deck runs the sequencer's event-driven model at reltol
       1e-3, wake runs at reltol 1e-3, and the quantizer bench lost an unused second
       quantizer. The tone runs the event-driven sequencer at reltol 3e-4 since this
       revision.
     - doc/simulation_time.rst, tests/test_seq_model.py, and the CI time printed by .ci/run.
   * - F6
     - Clock to DAC of 2.90 ns at ss_hot, 3% from the limit before extraction.
     - medium
     - clkdly shortened to four stages, larger retiming inverter, driver and DAC1 input
       inverters.
     - clk_to_dac and the own row retime_margin at every corner with four samples, from the
       quantizer bench in the CI run of commit 69dd357 and from the model bench's quantizer
       run since commit 656e87c (2.171 ns at ss_hot, 0.119 ns at ss_cold sample 1). The drawn path gives 2.911 ns at ss_cold in
       signoff/quantizer.toml and 3.10 ns at ss_hot in the modulator's configuration
       (S4).
   * - F7
     - The tone plot showed the window's main lobe below 600 kHz.
     - low
     - The plot takes the fitted tone and DC out before the spectrum, as the SNDR measure
       does, and marks the tone's level apart.
     - doc/tone_tt.png from the tone run of the CI run of commit 69dd357 (scripts/plot_tone.py).

4 Review of the revised plan
============================

The revised plan (shared preamplifier, centring, drawn core, agreement bench) was read once
more against the specification. Its findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 27 28

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - V1
     - A resistor-loaded preamplifier has a gain near 5 at 1.08 V, which leaves 1.2 to
       1.8 mV of StrongARM offset at p and little time for retiming.
     - Larger StrongARM devices, retiming floor at 0.5 mV at p.
     - Own row retime_margin (quantizer bench). The offset part is open (F1).
   * - V2
     - A low-offset pair on p for each comparator would load p with 1 to 2 pF a side.
     - One small preamplifier on p for both comparators, low-offset replica on the taps.
     - The model bench fits the load at p (381 to 419 fF a side over the corners, within
       the 0.5 pF budget, signoff sim on the cells of commit 1d58295).
   * - V3
     - One 512-code record is a lottery against a 3 dB agreement row.
     - The transistor record is held against 30 seeded model variants.
     - review/tone_spread.py on the tone codes of the CI run of commit 69dd357, and the own
       row tone_agreement of the tone bench in the sign-off (11.36 dB of headroom at tt in the CI run of commit 656e87c, the transistor tone at the
       33rd percentile of the variants).
   * - V4
     - One-sided threshold rows miss the slow corner.
     - Two own rows: spacing 3 sigma narrow at ff_hot, 3 sigma wide at ss_hot.
     - sndr_thresholds_inward and sndr_thresholds_outward, the CI run of commit 69dd357.
   * - V5
     - The agreement bench's inner runs would oversubscribe the cores.
     - Its inner runs count against the sign-off cores.
     - The agreement, tone and model benches run their simulations one after the other,
       and .ci/run gives the sign-offs no more jobs than there are cores
       (doc/simulation_time.rst, section 10).

5 Review of the third landing
=============================

The third landing (shared preamplifier and replica, centred loop with resonator, drawn OTA
core and drawn clock-to-DAC path) was reviewed with runs of its own, and the revised plan
that followed was read once more. The findings and the runs that now cover them are listed
below. Findings G3 and W2 belong to the drawn quantizer path, which is still open
(signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - DAC edges 45 to 115 ps earlier after a rising decision than after a falling one,
       NRZ inter-symbol error of 2.1 to 3.7 dB.
     - high
     - The q pull-up of the retiming latch's driver narrowed from 4 to 1.85 um, so a rising
       q waits as long as a falling one, which waits for clkdb (doc/failures.rst, 2.16).
     - A four-corner edge bench gives 3.9 to 8.3 ps for DAC1 and -5.9 to -5.4 ps for DAC2
       on the schematic, and the model bench's quantizer deck 2.6 to 9.0 ps for DAC1 and
       2.0 to -12.9 ps for DAC2, whose edge it reads by linear interpolation between
       points up to 0.5 ns apart on the slow DAC2 step (signoff sim at the four corners).
       A cubic reading of the same points gives -10.9 ps at ss_cold and -10.0 ps at
       ss_hot, so the DAC2 difference at the slow corners is real. The model bench prints
       the larger of the two as edge_skew_ps at every corner and sample, and sndr_peak
       carries the samples. Since dac2's switches take dac1's gate pairs and Mq1 is
       1.55 um (doc/failures.rst, 2.18), the model bench gives -8.4, -6.9, +9.0 and
       -10.2 ps at tt, ss_hot, ss_cold and ff_hot for the larger difference of the two DACs
       (signoff sim, no samples). The row on the drawn path is not built (edge_skew_row).
   * - G2
     - Thresholds at p move from 10.4 mV (ss_hot) to 13.3 mV (ss_cold).
     - low
     - The structure stays. The model bench reads the thresholds of each corner and sample
       from its own quantizer deck, so the loop model runs on the measured thresholds.
     - Model bench at the four corners on the cells of commit 1b40894: 10.45 to 12.25 mV
       (signoff sim, no samples), as on the cells before dac2 lost its drivers.
   * - G4
     - signoff/quantizer.toml held its clock-to-DAC row at ss_cold alone.
     - medium
     - The row is held at ss_hot and ss_cold, with the measured figures as its reason.
     - signoff run of signoff/quantizer.toml on commit 1b40894: 3.07 ns at ss_hot against
       3 ns, so the row misses there and is listed in signoff/pending until the path is
       redrawn.
   * - G5
     - The own row with the threshold spacing 3 sigma wide was held at ss_hot alone.
     - medium
     - Both threshold rows run at every corner. The spacing sigma is 2.18 mV from 20
       samples at tt (make threshold-sigma on the cells of commit 9158c8f, not rerun since
       dac2 lost its drivers).
     - CI run of commit 1b40894: narrow 58.02 dB (ff_hot) to 63.49 dB, wide 60.41 dB
       (ss_hot) to 62.54 dB.
   * - G7, W1
     - -40 dBFS gave 16 to 26 dB, and -60 dBFS no nonzero code at several corners, because
       the resonator's DC gain held p between the thresholds.
     - medium
     - The resonator is removed (doc/failures.rst, 5.8). Own rows sndr_level_m40 (at least
       18 dB) and sndr_level_m60 (at least 0 dB, a record with no nonzero code printed as
       -99 dB) at every corner.
     - CI run of commit 1b40894: -40 dBFS 18.57 (ss_hot) to 27.52 dB (ff_hot), -60 dBFS
       2.36 (ss_hot) to 6.06 dB. The tone at tt gave 65.82 dB in that run, 62.12 dB on the
       cells with dac2's own drivers (signoff sim of the tone bench).
   * - G6
     - CI took 6045 s of its 7200 s, with 14 simulations on 8 cores.
     - high
     - A CPU table by bench (doc/simulation_time.rst, section 10), no more simulations than
       cores in .ci/run, one quantizer transient in the model bench, the agreement bench
       on one DC staircase, the tone on the event-driven sequencer at reltol 3e-4.
     - CPU table in doc/simulation_time.rst, section 10: 380.5 CPU minutes of the
       modulator's runs and 4129 s of CI in the CI run of commit 656e87c, against 380 and
       55 minutes planned, so G6 stays open (ci_time in signoff/pending). KLU in the
       whole-modulator decks since (section 11), and dac2 on the dac1 gate pairs with one
       dac1 in the model bench's quantizer deck (section 13): the fresh-clone CI run of
       commit 1b40894 took 3695 s and 329.0 minutes of modulator runs. The CI run of commit e542005,
       with the longest runs started first, took 1893 s, so G6 is met (section 16).
   * - G8
     - The tone agreement row needed a second whole tone run outside the sign-off.
     - low
     - The tone bench is a command bench that runs its own block decks and 30 seeded
       model variants after the transistor tone, about 3 CPU minutes more, so the row
       tone_agreement gates in the sign-off.
     - tone_agreement, 11.36 dB at tt in the CI run of commit 656e87c.
   * - W4
     - The CPU table did not close: the quantizer deck took 3 minutes, block decks were
       not counted, dc ran longer at ff_hot.
     - medium
     - The quantizer bench left the modulator's configuration, and the locked row
       clk_to_dac reads the model bench. The block decks are counted with the benches that
       run them.
     - clk_to_dac (2.171 ns at ss_hot) and retime_margin (0.119 ns at ss_cold sample 1) from
       the model bench in the CI run of commit 656e87c. The CPU table in
       doc/simulation_time.rst, section 10.

6 Review of the sixth landing
=============================

The sixth landing was reviewed on a fresh clone with runs of its own, and the plan that
followed was read once more (findings H1 to H8 and X1 to X5). The table lists each finding
with the change and the run that covers it. H1 and H2 stay open (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - The drawn quantizer path moved both thresholds by about +3 mV and put clock to DAC
       at 3.03 ns at ss_hot in the loop.
     - high
     - Open. The symmetric drive of H2 takes one inverter off the clock-to-DAC path. The
       compact redraw and the loop centred on the extracted path are still to come.
     - signoff/quantizer.toml at ss_hot and ss_cold on the redrawn comparator and dac1;
       clk_to_dac_extracted and recentre_drawn_path in signoff/pending.
   * - H2, X1
     - The DAC edges were balanced by a weak q pull-up, -60 to +13 ps over the ss_cold
       samples.
     - high
     - Open. Two identical retiming halves on sq and sqb driving the p and n sides of every
       DAC1 unit were built with their layout (commits 430fe8a to 88090b6) and put the
       edges within 6.5 ps at every corner, but the CI run of commit 88090b6 missed the
       tone row (47.67 dB at tt) with an even-order error that the model lacks, so the weak
       pull-up stays (doc/failures.rst, 2.20 to 2.23).
     - Own row edge_skew at every corner from the model bench, pending: the weak pull-up
       gives -6.6, -11.0, -8.5 and -8.2 ps at tt, ss_hot, ss_cold and ff_hot (signoff sim,
       no mismatch, charge-equivalent edges).
   * - X2
     - A first crossing of the differential DAC current reads either half-step when the
       two sides switch apart.
     - high
     - Each DAC edge is the charge-equivalent time of the differential unit current
       (prawakesigma/measure.py, charge_edge), for the row, the spread and the model.
     - tests/test_measure.py: two half-steps in both orders and both signs give their mean.
   * - X3
     - The retiming margin read sq alone.
     - medium
     - The quantizer decks save sqb, and the margin is clkd less the later of sq and sqb.
     - Own row retime_margin at every corner and sample; tests/test_blocks.py.
   * - H3
     - Each preamplifier load was 32 rppd units in series, on a false kit fact.
     - medium
     - Three 2 by 26.72 um segments a side, 0.146% sigma over 40 draws against 0.140% for
       the chain (doc/simulation_time.rst, section 15).
     - make threshold-sigma on the new cells (data/threshold_sigma.csv); the dc deck
       before and after in doc/simulation_time.rst, section 15.
   * - H4
     - The README quoted figures of an older run than its table.
     - medium
     - scripts/datasheet.py writes the README results section, paragraph included, from
       the run that the table names.
     - tests/test_datasheet.py on a synthetic run; make datasheet from the CI run.
   * - H5, X5
     - tone_agreement is one-sided and a 512-code record spreads over 10 dB.
     - low
     - The tone bench prints the record's rank and the variants' 10th, 50th and 90th
       percentiles, and the datasheet shows them beside the headroom row. No new gate.
     - Tone bench; tests/test_spread.py.
   * - H6, X4
     - CI took 3970 s because the tone started 31 minutes in.
     - medium
     - The locked rows are reordered so that the longest runs start first (the lock is
       copied). The DAC1 fault aims at the one-corner row dac1_middle_level, so its rerun
       costs one model bench.
     - CI time printed by .ci/run: 1893 s in the CI run of commit e542005, with 226.2
       minutes of modulator runs (doc/simulation_time.rst, section 16).
   * - H7
     - The low-level rows had little margin.
     - medium
     - The rows hold on the weak pull-up. With equal DAC edges they miss at the slow
       corners, because part of their margin comes from the inter-symbol error of unequal
       edges; thresholds that follow the passive integrator's RC hold them in the loop model
       (doc/failures.rst, 2.21).
     - Model bench at every corner, sndr_level_m40 and sndr_level_m60.
   * - H8
     - scripts/ mixed the sign-off's benches with review probes.
     - low
     - The probes and their decks moved to review/, each with its make target.
     - The README's make table and the folder listing.

7 Power-up with pd low
======================

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - With pd low at power-up, flops that only pd clears can hold valid high with the
       integrators in reset.
     - medium
     - Datasheet and README: pd must be high while the supplies come up.
     - No project test; documents only.
