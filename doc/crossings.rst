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
The model, dc and wake benches were run at the same crossings on the present cells by
``make crossings`` (sections 5 to 7).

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

``make crossings`` ran the model, dc and wake benches once at each crossing, on the cells
of commit b1a955b (the loop centred for 1.9 ns of excess loop delay), nominal devices,
with::

   signoff sim build/crossings/crossings.toml dc wake model --corner NAME,... --samples 0 -j 5

where build/crossings/crossings.toml is the configuration that review/crossings.py writes.
The transistor runs simulate ota and int1_rc from their extracted layouts and every other
cell on its schematic with estimated wire loads, and the model takes its parameters from
block runs on the same netlists. Every run gave its figures. The command exits with status
1 because the inward threshold row misses at one crossing. The table below gives the
model's SNDR at -3 dBFS, the two threshold rows of the project (spacing 3 sigma narrow and
wide, spacing sigma 2.18 mV), the two low-level rows, the thresholds at p, the DAC edge
after the sampling edge and the number of clocks, of 65536, whose DAC edge came after the
retimed delay.

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 9 9 9 10 10 9 10

   * - Corner
     - SNDR (dB)
     - Inward (dB)
     - Outward (dB)
     - -40 dBFS (dB)
     - -60 dBFS (dB)
     - Upper threshold (mV)
     - Lower threshold (mV)
     - DAC edge (ns)
     - Late edges
   * - Limit
     - >= 58
     - >= 58
     - >= 58
     - >= 18
     - >= 0
     - 
     - 
     - 
     - 
   * - ff_hot_low
     - 62.34
     - 57.12
     - 61.73
     - 28.04
     - 6.24
     - 9.15
     - -9.04
     - 2.10
     - 0
   * - ff_cold_low
     - 62.34
     - 60.96
     - 61.20
     - 26.57
     - 5.39
     - 11.40
     - -11.38
     - 1.98
     - 0
   * - ss_cold_high
     - 61.86
     - 62.36
     - 60.64
     - 20.22
     - 2.65
     - 11.48
     - -11.49
     - 2.17
     - 0
   * - ss_cold_fastpas
     - 60.78
     - 60.74
     - 59.60
     - 25.08
     - 5.54
     - 11.46
     - -11.43
     - 2.54
     - 10
   * - ff_hot_slowpas
     - 61.05
     - 62.28
     - 60.32
     - 19.74
     - 3.66
     - 11.32
     - -11.25
     - 1.99
     - 0
   * - tt_cold
     - 62.84
     - 63.36
     - 62.72
     - 21.09
     - 3.78
     - 11.56
     - -11.50
     - 2.07
     - 0
   * - tt_hot
     - 63.25
     - 63.98
     - 62.39
     - 21.32
     - 2.66
     - 10.94
     - -10.86
     - 2.22
     - 0

The peak SNDR row holds at every crossing by at least 2.78 dB, lowest at ss_cold_fastpas
(60.78 dB), where slow transistors give the longest delay and fast passives the shortest
time constants. The inward row misses at ff_hot_low (57.12 dB), where fast transistors at
low supply give the smallest preamplifier gain and thresholds of 9.1 mV at p. The outward
row holds everywhere, lowest at ss_cold_fastpas (59.60 dB), and both low-level rows hold,
lowest at ff_hot_slowpas (19.74 dB) and ss_cold_high (2.65 dB). On the loop as centred
before (commit 49768a4, the same command) the inward row gave 56.40 dB at ff_hot_low and
the -40 dBFS row 17.51 and 17.23 dB at ss_cold_high and ff_hot_slowpas, under their rows
(doc/failures.rst, 5.9). At ss_cold_fastpas 10 DAC edges came after the retimed delay.

6 Mean code at the crossings
============================

The dc bench reads 512 codes of the whole modulator on transistors at +0.25 FS. The table
below gives the mean and its error against the specification's limit of 0.02 FS. One
code of 512 is 0.00195 FS.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Mean code (FS)
     - Error (FS)
   * - Limit
     - 
     - <= 0.02
   * - ff_hot_low
     - 0.24805
     - 0.00195
   * - ff_cold_low
     - 0.24805
     - 0.00195
   * - ss_cold_high
     - 0.25000
     - 0.00000
   * - ss_cold_fastpas
     - 0.24805
     - 0.00195
   * - ff_hot_slowpas
     - 0.25000
     - 0.00000
   * - tt_cold
     - 0.25000
     - 0.00000
   * - tt_hot
     - 0.25000
     - 0.00000

Every crossing meets the limit by at least 0.018 FS, as the locked corners do.

7 Wake-up at the crossings
==========================

The wake bench releases power-down with the clock running. The table below gives the time
to the first valid code, the project's own settling margin (the time from the settling of
the VDDA current, the OTA output common mode, the thresholds and vcm to the opening of the
integrator reset) and the settling times of the current and the common mode, each from the
release of pd.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - Wake time (us)
     - Settling margin (ns)
     - VDDA current settled (us)
     - OTA common mode settled (us)
   * - Limit
     - <= 2
     - >= 0
     - 
     - 
   * - ff_hot_low
     - 1.0397
     - 775.0
     - 0.091
     - 0.249
   * - ff_cold_low
     - 1.0397
     - 764.1
     - 0.088
     - 0.259
   * - ss_cold_high
     - 1.0397
     - 525.9
     - 0.267
     - 0.490
   * - ss_cold_fastpas
     - 1.0402
     - 770.6
     - 0.096
     - 0.239
   * - ff_hot_slowpas
     - 1.0395
     - 486.5
     - 0.314
     - 0.537
   * - tt_cold
     - 1.0397
     - 644.8
     - 0.189
     - 0.373
   * - tt_hot
     - 1.0397
     - 605.9
     - 0.225
     - 0.418

Every crossing meets the 2 us limit with the same 64-clock reset, and the smallest settling
margin is 486 ns at ff_hot_slowpas, where slow passives settle the common mode last.

8 Results
=========

No crossing corner misses a limit of the specification, and no bench failed to simulate.
The project's inward threshold row misses at one crossing. The open points are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Point
     - Status
   * - Inward threshold row at ff_hot_low
     - 57.12 dB against 58 dB (section 5). The row is held at the four locked corners, where
       it gives at least 60.48 dB (ff_hot). It is part of the threshold spread
       (comparator_offset in signoff/pending).
   * - Thresholds at ff_hot_low
     - 9.1 mV at p against about 11 mV at tt (section 5).
   * - pd_current at ss_cold_high, ss_cold_fastpas and ss_cold
     - In the first-cut runs of section 4 signoff took the figure below 1 nA for a unit
       error. The idle bench entry now lists pd_current_ua in as_printed, and the idle bench
       was not run again at the crossings.
   * - Clock to DAC budget of 2.5 ns
     - Exceeded at ss_cold_fastpas (2.75 ns) and at the locked ss_cold (2.88 ns) in the
       first cut (section 3). The model bench gives 1.08 to 2.16 ns at the locked corners
       and 1.13 to 1.93 ns at the crossings on the schematic path.
   * - Model warnings
     - The r3_cmc resistor model warned that a terminal voltage exceeds vmax in the DAC
       resistors in every quantizer run of the first cut and in the idle runs at
       ff_hot_slowpas, tt_cold and tt_hot, and it warns in the preamplifier loads in the
       model bench's passives deck. The runs completed, and the cause was not investigated.
   * - Benches of the first cut
     - Sections 2 to 4 (ota_loop, quantizer and idle) are of the first cut and were not run
       again on the present cells.
