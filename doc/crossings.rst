.. ==============================================================================
.. crossings.rst  Block benches at the crossing corners
.. ==============================================================================

=============================
prawakesigma crossing corners
=============================

1 Corners
=========

The locked corners pair slow transistors with low supply and worst-case passives, and
fast transistors with high supply and best-case passives. The specification's ranges
also allow the crossings listed below, where transistors, supply, temperature and
passives move against each other. Each was run once on the schematic, outside CI, with
the three shortest block benches (ota_loop, quantizer and idle) at nominal devices,
without mismatch samples. The vdda and vddd supplies are equal at every corner. The runs
were made on the cells of commit e34ad6e, before clkdly was shortened and the dac2 switches
were cut in commit e033b0c, so the quantizer figures here are those of the longer delay.

.. list-table::
   :header-rows: 1
   :widths: 20 10 12 10 16 32

   * - Corner
     - MOS
     - Supply (V)
     - Temp (C)
     - res, cap, hbt
     - Crossing
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
     - fast and hot at low supply
   * - ff_cold_low
     - ff
     - 1.08
     - 0
     - bcs
     - fast and cold at low supply
   * - ss_cold_high
     - ss
     - 1.32
     - 0
     - wcs
     - slow and cold at high supply
   * - ss_cold_fastpas
     - ss
     - 1.08
     - 0
     - bcs
     - slow transistors, fast passives
   * - ff_hot_slowpas
     - ff
     - 1.32
     - 85
     - wcs
     - fast transistors, slow passives
   * - tt_cold
     - tt
     - 1.20
     - 0
     - typ
     - typical at 0 C
   * - tt_hot
     - tt
     - 1.20
     - 85
     - typ
     - typical at 85 C

The corners are held in a scratch configuration (cfg.toml) that is not part of the
project. It includes signoff/prawakesigma.toml and adds one ``[[corner]]`` entry for each
row above, so the cells, benches and rows are those of the project. Every figure below
was printed by the following command, run from the project root, one bench and one
corner at a time::

   signoff sim cfg.toml BENCH --corner NAME --out build/signoff/cross_NAME -j 2

Rows marked "locked" were run with the same configuration at a locked corner, for
comparison, into build/signoff/cross_ref_NAME. They are not the CI results.

2 OTA loop
==========

The first-integrator loop was broken by the Tian probe of the ota_loop bench, with the
int1_rc, passive and DAC1 loads in place. The table below holds the figures against the
specification's limits of 120 MHz unity-gain bandwidth and 55 deg phase margin, which
the project also applies to the CMFB loop. The DC gain has no limit and is given for the
model.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - UGBW (MHz)
     - PM (deg)
     - CMFB PM (deg)
     - A0 (dB)
   * - Limit
     - >= 120
     - >= 55
     - >= 55
     -
   * - ff_hot_low
     - 212.2
     - 70.3
     - 71.3
     - 50.4
   * - ff_cold_low
     - 264.3
     - 69.0
     - 73.2
     - 52.8
   * - ss_cold_high
     - 255.4
     - 76.0
     - 80.5
     - 57.5
   * - ss_cold_fastpas
     - 243.1
     - 69.0
     - 71.1
     - 52.4
   * - ff_hot_slowpas
     - 217.9
     - 77.1
     - 81.3
     - 55.5
   * - tt_cold
     - 256.8
     - 72.6
     - 77.4
     - 55.1
   * - tt_hot
     - 203.4
     - 73.5
     - 75.7
     - 52.7
   * - ss_hot (locked)
     - 184.4
     - 76.7
     - 79.7
     - 50.2
   * - ff_hot (locked)
     - 226.5
     - 70.0
     - 71.2
     - 54.9

Every crossing meets both limits. The lowest bandwidth stays at the locked ss_hot
corner, and the lowest phase margins (69.0 deg) come with fast passives at low supply.

3 Quantizer
===========

The quantizer bench drives both comparators, the retiming latches, dac1 and dac2 from
the gated clock. The clock to DAC figure is the latest dac1 switch gate over both
comparators and both directions at 5 mV overdrive. The decision times are taken at the
SR latch output, and each is the latest of the four decisions at that overdrive. The
thresholds come from the slow approach of p and are designed at plus and minus 11 mV.
The table below gives the figures against the specification's limit of 3 ns.

.. list-table::
   :header-rows: 1
   :widths: 24 16 15 15 15 15

   * - Corner
     - Clock to DAC (ns)
     - Decision at 0.1 mV (ns)
     - Decision at 5 mV (ns)
     - Upper threshold (mV)
     - Lower threshold (mV)
   * - Limit
     - <= 3
     -
     -
     -
     -
   * - ff_hot_low
     - 2.06
     - 0.88
     - 0.79
     - 10.90
     - -10.53
   * - ff_cold_low
     - 1.88
     - 0.91
     - 0.79
     - 10.87
     - -10.60
   * - ss_cold_high
     - 1.92
     - 0.93
     - 0.82
     - 10.64
     - -10.60
   * - ss_cold_fastpas
     - 2.75
     - 1.68
     - 1.34
     - 11.14
     - -10.92
   * - ff_hot_slowpas
     - 1.63
     - 0.63
     - 0.57
     - 10.36
     - -10.39
   * - tt_cold
     - 1.90
     - 0.91
     - 0.80
     - 10.63
     - -10.64
   * - tt_hot
     - 2.12
     - 0.91
     - 0.81
     - 10.73
     - -10.62
   * - tt (locked)
     - 1.97
     - 0.91
     - 0.80
     - 10.61
     - -10.71
   * - ss_cold (locked)
     - 2.88
     - 1.70
     - 1.35
     - 10.76
     - -10.87
   * - ff_hot (locked)
     - 1.55
     - 0.62
     - 0.56
     - 10.60
     - -10.61

Every crossing meets the 3 ns limit. The slowest crossing is ss_cold_fastpas at 2.75 ns,
0.13 ns faster than the locked ss_cold corner. Both exceed the design budget of 2.5 ns.
On fast transistors the supply matters more than temperature, so ff_hot_low is 0.51 ns
slower than ff_hot and 0.09 ns slower than tt. The threshold spacing is narrowest at
ff_hot_slowpas (20.75 mV against 22 mV designed), 0.46 mV narrower than at ff_hot.

4 Power-down current
====================

The idle bench holds the whole modulator in power-down with the clock running and sums
the vdda, vddd and bench bias-source currents. The table below gives that sum, its vddd
part and the voltage of the floating ibias pin, against the specification's limit of
2 uA.

.. list-table::
   :header-rows: 1
   :widths: 24 20 20 18 18

   * - Corner
     - pd_current (uA)
     - vddd part (uA)
     - ibias pin (V)
     - Judged by signoff
   * - Limit
     - <= 2
     -
     -
     -
   * - ff_hot_low
     - 0.487
     - 0.422
     - 0.014
     - met
   * - ff_cold_low
     - 0.0229
     - 0.0212
     - 0.019
     - met
   * - ss_cold_high
     - 0.00092
     - 0.00087
     - 0.667
     - not judged
   * - ss_cold_fastpas
     - 0.00078
     - 0.00074
     - 0.545
     - not judged
   * - ff_hot_slowpas
     - 0.584
     - 0.515
     - 0.016
     - met
   * - tt_cold
     - 0.0054
     - 0.0051
     - 0.083
     - met
   * - tt_hot
     - 0.095
     - 0.080
     - 0.026
     - met
   * - ss_cold (locked)
     - 0.0012
     - 0.0012
     - 0.545
     - not judged

Every printed figure is far below the limit. The largest is 0.58 uA at ff_hot_slowpas,
where the vddd leakage at 1.32 V and 85 C dominates, as it does at ff_hot. At the three
slow and cold runs the figure is below 1/1000 of the limit, and signoff refused it with
"pd_current_ua is 0.00092092 against at most 2 uA, so it seems not to be printed in
uA", so those runs exit with status 1. A value of about 1 nA is consistent with the
leakage of slow devices at 0 C. The
same refusal occurs at the locked ss_cold corner, so the pd_current row cannot be
judged there until the idle bench entry lists pd_current_ua in as_printed. With no bias
current left in power-down, the ibias pin rests at 0.5 to 0.7 V at the slow and cold
corners, against 14 to 83 mV elsewhere.

5 Loop model at the crossings
=============================

The model bench was run once at each crossing on the cells of commit 533fde2 (preamplifier
quantizer, recentred loop, resonator, drawn ota and int1_rc), nominal devices, with::

   signoff sim build/crossings/crossings.toml model --corner NAME,... --samples 0 -j 3

where build/crossings/crossings.toml is the configuration that scripts/crossings.py writes.
The dc and wake benches of make crossings were not run. The table below gives the model's
SNDR at -3 dBFS, the two threshold rows of the project (spacing 3 sigma narrow and wide,
sigma 2.21 mV), the thresholds at p and the DAC edge after the sampling edge.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - SNDR (dB)
     - Inward (dB)
     - Outward (dB)
     - Upper threshold (mV)
     - Lower threshold (mV)
     - DAC edge (ns)
   * - Limit
     - >= 58
     - >= 58
     - >= 58
     -
     -
     -
   * - ff_hot_low
     - 58.12
     - 55.22
     - 60.86
     - 8.29
     - -8.14
     - 1.99
   * - ff_cold_low
     - 60.39
     - 57.79
     - 61.51
     - 11.90
     - -11.84
     - 1.86
   * - ss_cold_high
     - 59.84
     - 60.55
     - 58.59
     - 12.59
     - -12.57
     - 2.03
   * - ss_cold_fastpas
     - 58.63
     - 56.41
     - 59.74
     - 12.66
     - -12.65
     - 2.32
   * - ff_hot_slowpas
     - 60.36
     - 62.30
     - 60.47
     - 11.03
     - -10.89
     - 1.92
   * - tt_cold
     - 61.83
     - 60.86
     - 61.32
     - 12.63
     - -12.58
     - 1.95
   * - tt_hot
     - 61.60
     - 59.05
     - 61.00
     - 11.22
     - -11.14
     - 2.09

Every crossing meets 58 dB without mismatch, but ff_hot_low only by 0.12 dB. There the
thresholds at p fall to 8.3 mV, because the replica preamplifier's gain does not track the
gain of the preamplifier on p at low supply and high temperature. The inward row misses at
ff_hot_low, ff_cold_low and ss_cold_fastpas, as it does at the locked ff_hot corner.

6 Results
=========

No crossing corner misses a limit of the specification, and no bench failed to simulate.
The open points are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Point
     - Status
   * - pd_current at ss_cold_high, ss_cold_fastpas and ss_cold
     - Not judged, because the figure is below 1 nA and signoff takes it for a unit error.
       The idle bench entry needs as_printed for pd_current_ua.
   * - Clock to DAC budget of 2.5 ns
     - Exceeded at ss_cold_fastpas (2.75 ns) and at the locked ss_cold (2.88 ns). The 3 ns
       limit is met.
   * - Model warnings
     - The r3_cmc resistor model warns that a terminal voltage exceeds vmax in the DAC
       resistors in every quantizer run (the locked ss_cold included) and in the idle runs
       at ff_hot_slowpas, tt_cold and tt_hot. The runs completed, and the cause was not
       investigated.
   * - Corners not run
     - The dc, tone and wake benches were not run at the crossings, so the mean_code and
       wake rows are not covered by this document. make crossings runs dc, wake and the
       model bench at the seven crossing corners (scripts/crossings.py), and only its model
       part was run on the present cells (section 5). Sections 2 to 4 are of the first cut.
   * - Thresholds at ff_hot_low
     - 8.3 mV at p against about 11 mV, and the model gives 58.12 dB (section 5).
