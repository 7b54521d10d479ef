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
     - Open. The model bench runs sndr_peak with four mismatch samples at every corner,
       and misses 58 dB in mismatch samples because the comparator offsets are far above
       budget. The threshold sweep is not built. Both are listed in signoff/pending.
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
       DAC2 lag (12.7 to 17.4 ns over the corners, model bench in the CI run of e033b0c).
       The segmented against lumped step run is open.
   * - R4
     - About 0.7 pF of comparator input on p behind R4 is a pole of 0.1 Ts in every loop
       path.
     - high
     - Load at p at most 0.5 pF per side, inside the loop fit and the model.
     - The model bench fits the load at p from the cells (384 to 447 fF per side over the
       corners, in the CI run of e033b0c). The comparison of model and transistors (row
       model_agreement) is open.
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
       forces. Runs with each frozen code set by .ic are open.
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
     - Open. Neither the preamplifier nor the model bench is built (signoff/pending).
   * - S2
     - A retiming latch timed for 5 mV lets about a quarter of the samples move the DAC
       edge with the signal.
     - high
     - clkdly retimes every 5 mV decision at every corner. A 0.1 mV decision comes up to
       0.2 ns after clkd at ss_cold (1.71 ns from the clock pin, quantizer bench on the
       schematic in the CI run of e033b0c), because more delay breaks the 3 ns row.
     - Still open (signoff/pending). The quantizer bench prints the 0.1 mV decision time
       at each corner, and the model bench delays the DAC edge by the measured decision
       time for small overdrives.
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
     - Open. clk_to_dac stays in signoff/pending until the layout exists.
