.. ==============================================================================
.. review_runs.rst  Runs for the plan-review findings R1, R3 and R7
.. ==============================================================================

===============================
prawakesigma review block runs
===============================

1 Thresholds and the loop (R1)
==============================

The two comparators decide at thresholds near plus and minus 11 mV at p. Their comparator
offsets move the spacing with a sigma of 2.18 mV (data/threshold_sigma.csv), and the own
rows sndr_thresholds_inward and sndr_thresholds_outward move each threshold by 3.27 mV so
that the spacing is 3 sigma narrow or wide. ``make threshold-sweep`` runs the loop model on
the block figures of the model bench at the four corners (``signoff sim`` of the model
bench with no mismatch, as ``make corner-blocks`` leaves them in build/corners) with the
thresholds changed, and writes data/threshold_sweep.csv. The figures below are from that
run on the cells of commit 49768a4, with the thresholds measured there.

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
     - 63.22
     - 61.77
     - 61.56
     - 61.14
   * - Upper +2 mV
     - 62.60
     - 61.65
     - 61.51
     - 62.59
   * - Lower -2 mV
     - 63.43
     - 61.74
     - 61.54
     - 61.41
   * - Lower +2 mV
     - 62.42
     - 61.56
     - 61.18
     - 62.87
   * - Both -2 mV
     - 63.50
     - 62.61
     - 61.65
     - 60.03
   * - Both +2 mV
     - 62.08
     - 61.14
     - 60.80
     - 62.85

A single threshold 2 mV off costs at most 1.3 dB, at ff_hot. The narrow spacing costs the
most at ff_hot, where the RC time constants are shortest, and the wide spacing at the
slow corners, as the finding predicted. No case falls under the 58 dB of the peak SNDR
row.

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
     - 63.43
     - 61.89
     - 61.74
     - 61.38
   * - 0.9, 3 sigma narrow
     - 59.59
     - 62.90
     - 63.65
     - 56.73
   * - 0.9, 3 sigma wide
     - 62.26
     - 61.24
     - 61.06
     - 62.42
   * - 1.0
     - 63.05
     - 61.10
     - 61.55
     - 62.45
   * - 1.0, 3 sigma narrow
     - 62.29
     - 63.57
     - 62.29
     - 57.98
   * - 1.0, 3 sigma wide
     - 62.20
     - 60.64
     - 60.57
     - 62.97
   * - 1.1
     - 62.50
     - 61.31
     - 61.50
     - 63.08
   * - 1.1, 3 sigma narrow
     - 63.46
     - 62.64
     - 61.88
     - 60.01
   * - 1.1, 3 sigma wide
     - 61.86
     - 60.53
     - 59.87
     - 62.27
   * - 1.2
     - 62.17
     - 61.33
     - 60.74
     - 62.86
   * - 1.2, 3 sigma narrow
     - 63.31
     - 62.06
     - 61.76
     - 61.05
   * - 1.2, 3 sigma wide
     - 61.37
     - 59.91
     - 59.57
     - 62.28

Thresholds 10% wider would balance the two threshold rows, with 59.87 dB at the worst
case (ss_cold, wide) against 57.98 dB now (ff_hot, narrow). The low-level rows decide
against it. The next table gives the SNDR at -40 and -60 dBFS for the mean and the lowest
of noise seeds 7 to 12. The model bench itself runs seed 7 alone.

.. list-table:: Loop model SNDR (dB) at low levels, mean and lowest of six seeds
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Level and scale
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - -40 dBFS, 1.0
     - 22.35, 22.25
     - 18.61, 18.36
     - 18.99, 18.79
     - 27.10, 26.61
   * - -40 dBFS, 1.05
     - 21.22, 21.01
     - 18.32, 18.12
     - 19.52, 19.25
     - 26.54, 26.30
   * - -40 dBFS, 1.1
     - 20.60, 20.44
     - 18.43, 18.30
     - 18.96, 18.59
     - 26.02, 25.60
   * - -60 dBFS, 1.0
     - 4.34, 2.98
     - 1.24, 0.35
     - 1.44, -0.08
     - 5.88, 5.67
   * - -60 dBFS, 1.05
     - 3.44, 2.43
     - 0.33, -0.30
     - 1.21, 0.69
     - 5.52, 5.15
   * - -60 dBFS, 1.1
     - 2.91, 1.98
     - -0.53, -0.97
     - 0.40, -0.59
     - 5.13, 4.86

Wider thresholds hold small inputs inside the middle level for longer, so the -60 dBFS
figure at ss_hot falls below its 0 dB row on every seed at a scale of 1.1. The thresholds
stay as drawn. Note that the -60 dBFS row has little margin on other seeds even as drawn
(-0.08 dB at ss_cold on seed 9), and that the -40 dBFS row holds at ss_hot by 0.36 dB on
its worst seed.

2 DAC2 unit step (R3)
=====================

Each DAC2 unit resistor (268 kOhm drawn, with about 50 fF of rppd) is netlisted as eight
series rppd segments, because the kit's rppd model places the resistor's capacitance at
its two ends and hides the lag of the distributed line. benches/dac2_step.sp steps unit
hi of the dac2 cell from ideal gate sources, with its outputs held at 0.6 V, beside the
same unit built as one rppd of the full 519.84 um and as 32 segments. A fourth unit of 32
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
     - 0.135
     - 1.920
     - 2.070
     - 1.950
     - 0.985
   * - tt, 90%
     - 0.273
     - 4.180
     - 4.443
     - 4.180
     - 1.000
   * - ss_cold, 50%
     - 0.175
     - 2.115
     - 2.277
     - 2.147
     - 0.985
   * - ss_cold, 90%
     - 0.356
     - 4.594
     - 4.878
     - 4.593
     - 1.000
   * - ff_hot, 50%
     - 0.104
     - 1.737
     - 1.874
     - 1.764
     - 0.984
   * - ff_hot, 90%
     - 0.209
     - 3.791
     - 4.031
     - 3.790
     - 1.000

One lumped rppd shows almost none of the lag, so a lumped netlist would hide about 2 ns
of DAC2 delay from the schematic, the extraction and the model alike. Eight segments come
within 1.6% of the matched 32-segment line at 50% and within 0.1% at 90%. The model bench
fits a single-pole DAC2 lag (tau2 of 2.48 to 3.21 ns over the corners) to the cell's
response. Matched at 50%, that pole reaches 90% later than the line, so the model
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
