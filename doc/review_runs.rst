.. ==============================================================================
.. review_runs.rst  Runs for the plan-review findings R1, R3 and R7
.. ==============================================================================

===============================
prawakesigma review block runs
===============================

The runs of this document were made outside CI by the probes kept in review/, each named
with its make target below.

1 Thresholds and the loop (R1)
==============================

The two comparators decide at thresholds near plus and minus 11 mV at p. Their comparator
offsets move the spacing with a sigma of 2.18 mV (data/threshold_sigma.csv), and the own
rows sndr_thresholds_inward and sndr_thresholds_outward move each threshold by 3.27 mV so
that the spacing is 3 sigma narrow or wide. ``make threshold-sweep`` runs the loop model on
the block figures of the model bench at the four corners (``signoff sim`` of the model
bench with no mismatch, as ``make corner-blocks`` leaves them in build/corners) with the
thresholds changed, and writes data/threshold_sweep.csv. The figures below are from that
run on the loop centred for 1.9 ns of excess loop delay (doc/failures.rst, 5.9), with the
thresholds measured there.

.. list-table:: Thresholds at p from the model bench
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Threshold
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - Upper (mV)
     - 11.36
     - 10.46
     - 12.23
     - 11.09
   * - Lower (mV)
     - -11.32
     - -10.45
     - -12.25
     - -10.96

1.1 Each threshold moved by 2 mV
--------------------------------

The next table gives the SNDR at -3 dBFS, each figure the mean of noise and jitter seeds 7,
8 and 9, with one threshold or both moved by 2 mV. A positive move widens the spacing.

.. list-table:: Loop model SNDR (dB) with the thresholds moved
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Move
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - Upper -2 mV
     - 63.23
     - 62.04
     - 62.07
     - 62.83
   * - Upper +2 mV
     - 62.80
     - 61.63
     - 61.09
     - 62.47
   * - Lower -2 mV
     - 63.57
     - 62.46
     - 62.05
     - 62.56
   * - Lower +2 mV
     - 63.16
     - 61.51
     - 61.34
     - 62.68
   * - Both -2 mV
     - 63.73
     - 62.36
     - 62.25
     - 62.40
   * - Both +2 mV
     - 62.79
     - 61.15
     - 60.83
     - 62.47

A single threshold 2 mV off costs at most 0.7 dB, and both together at most 0.8 dB. The
narrow spacing costs the most at ff_hot, where the RC time constants are shortest, and the
wide spacing at the slow corners, as the finding predicted. The lowest case gives 60.83 dB
against the 58 dB of the peak SNDR row.

1.2 Both thresholds scaled
--------------------------

A change of the threshold taps scales both thresholds about zero. The table below gives
the SNDR with the thresholds scaled, and the two threshold rows of the project on the
scaled thresholds, from the same run.

.. list-table:: Loop model SNDR (dB) with the thresholds scaled
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Scale and spacing
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - 0.9
     - 63.61
     - 62.34
     - 62.44
     - 62.74
   * - 0.9, 3 sigma narrow
     - 62.69
     - 63.94
     - 63.10
     - 58.26
   * - 0.9, 3 sigma wide
     - 62.57
     - 61.11
     - 60.64
     - 62.11
   * - 1.0
     - 63.25
     - 61.92
     - 61.59
     - 63.16
   * - 1.0, 3 sigma narrow
     - 63.80
     - 63.11
     - 62.59
     - 60.63
   * - 1.0, 3 sigma wide
     - 62.15
     - 60.32
     - 59.82
     - 61.70
   * - 1.1
     - 62.80
     - 61.49
     - 60.94
     - 62.72
   * - 1.1, 3 sigma narrow
     - 63.74
     - 62.48
     - 62.22
     - 61.99
   * - 1.1, 3 sigma wide
     - 61.45
     - 60.12
     - 58.94
     - 61.88
   * - 1.2
     - 62.66
     - 60.99
     - 60.39
     - 62.14
   * - 1.2, 3 sigma narrow
     - 63.27
     - 62.41
     - 61.91
     - 62.79
   * - 1.2, 3 sigma wide
     - 61.41
     - 59.23
     - 58.27
     - 61.72

The thresholds as drawn sit near the best scale for the two threshold rows. Their worst
case is 59.82 dB (ss_cold, wide), against 59.67 dB at a scale of 0.95 and 59.70 dB at 1.05
(data/threshold_sweep.csv). The low-level rows favour narrow thresholds, because wider
ones hold small inputs inside the middle level for longer. The next table gives the SNDR
at -40 and -60 dBFS for the mean and the lowest of noise seeds 7 to 12. The model bench
itself runs seed 7 alone.

.. list-table:: Loop model SNDR (dB) at low levels, mean and lowest of six seeds
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Level and scale
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - -40 dBFS, 1.0
     - 20.98, 20.74
     - 20.60, 20.30
     - 18.79, 18.41
     - 26.16, 25.61
   * - -40 dBFS, 1.05
     - 20.68, 20.46
     - 20.05, 19.80
     - 18.00, 17.61
     - 25.49, 25.12
   * - -40 dBFS, 1.1
     - 20.90, 20.54
     - 19.28, 18.89
     - 17.20, 16.96
     - 24.56, 24.29
   * - -60 dBFS, 1.0
     - 4.06, 2.36
     - 2.86, 2.07
     - 1.73, 0.61
     - 5.32, 5.06
   * - -60 dBFS, 1.05
     - 2.77, 1.49
     - 1.19, 0.60
     - 0.29, -0.29
     - 5.07, 4.78
   * - -60 dBFS, 1.1
     - 2.23, 1.72
     - 0.18, -0.44
     - -0.40, -1.06
     - 4.74, 4.53

The thresholds stay as drawn. The -40 dBFS row holds at ss_cold by 0.41 dB and the -60
dBFS row by 0.61 dB on their worst seeds. On the loop as centred before (commit 49768a4)
the same sweep on the runs of that revision gave 57.98 dB for the inward row at ff_hot and -0.08 dB at -60 dBFS on seed 9
at ss_cold.

2 DAC2 unit step (R3)
=====================

Each DAC2 unit resistor (254 kOhm drawn, with about 47 fF of rppd) is netlisted as eight
series rppd segments, because the kit's rppd model places the resistor's capacitance at
its two ends and hides the lag of the distributed line. review/dac2_step.sp steps unit
hi of the dac2 cell from ideal gate sources, with its outputs held at 0.6 V, beside the
same unit built as one rppd of the full 491.84 um and as 32 segments. A fourth unit of 32
segments takes rppd parameters (lhead and rzspec) that give it the resistance and
capacitance of the cell, because the 32 resistor heads of the plain reference add 1.3% to
its resistance and 5% to its capacitance. ``make dac2-step`` runs the deck at tt, ss_cold
and ff_hot. The table gives the rising step, from the gate midpoint to 50% and 90% of the
unit's current step. The falling step of the cell is within 0.03 ns of the rising one at
tt and ff_hot and up to 0.24 ns slower at ss_cold.

.. list-table:: DAC2 unit step, rising (ns)
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Corner and point
     - One rppd
     - 8 segments
     - 32 segments
     - 32, matched
     - 8 against matched
   * - tt, 50%
     - 0.130
     - 1.730
     - 1.871
     - 1.757
     - 0.985
   * - tt, 90%
     - 0.263
     - 3.757
     - 4.006
     - 3.757
     - 1.000
   * - ss_cold, 50%
     - 0.169
     - 1.907
     - 2.059
     - 1.935
     - 0.985
   * - ss_cold, 90%
     - 0.343
     - 4.131
     - 4.400
     - 4.130
     - 1.000
   * - ff_hot, 50%
     - 0.101
     - 1.564
     - 1.693
     - 1.589
     - 0.985
   * - ff_hot, 90%
     - 0.202
     - 3.406
     - 3.634
     - 3.406
     - 1.000

One lumped rppd shows almost none of the lag, so a lumped netlist would hide about 1.6 to
1.9 ns of DAC2 delay from the schematic, the extraction and the model alike. Eight
segments come within 1.6% of the matched 32-segment line at 50% and within 0.1% at 90%.
The model bench fits a single-pole DAC2 lag (tau2 of 2.23 to 2.91 ns over the corners) to
the cell's response. Matched at 50%, that pole reaches 90% later than the line, so the model
overstates the tail of the DAC2 step.

3 Frozen codes in power-down (R7)
=================================

In power-down both SR latches reset and the DAC1 drivers open every DAC switch, whatever
code was stored. ``make idle-frozen`` runs the idle bench at ff_hot through signoff, then
runs its deck again three times with the quantizer state set by .ic to each code: both SR
latches, both retiming latches, the q outputs, the DAC1 drivers and the eight DAC gate
nets. Power-down is asserted throughout, and the clock runs until 1.5 us as in the idle
bench. The table gives the reference currents, positive into the macro, at t = 0 and
averaged from 0.5 to 1.5 us, and the pd_current figure of each run.

.. list-table:: Idle bench at ff_hot with each code frozen
   :header-rows: 1
   :widths: 16 17 17 17 17 16

   * - Code
     - vrefp at 0 (uA)
     - vrefn at 0 (uA)
     - vrefp, clock running (nA)
     - vrefn, clock running (nA)
     - pd_current (uA)
   * - Power-down only
     -
     -
     - -0.43
     - 0.004
     - 0.618
   * - +1
     - 10.96
     - -10.49
     - -0.43
     - 0.004
     - 0.615
   * - 0
     - 16.05
     - -15.59
     - -0.43
     - 0.004
     - 0.618
   * - -1
     - 10.96
     - -10.49
     - -0.43
     - 0.004
     - 0.615

At t = 0 the frozen code draws 11 to 16 uA from the references, which shows that the .ic
reached the DAC switches. Every latch and gate node then returns to its power-down level,
and with the clock running the reference currents equal those of the plain idle run for
each code. The power-down current stays at 0.615 to 0.618 uA against the 2 uA row. The
time that power-down takes to clear the state was not measured.
