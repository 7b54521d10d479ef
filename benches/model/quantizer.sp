prawakesigma model: comparator thresholds, decision times and DAC edges
* ==============================================================================
* quantizer.sp  Thresholds, decision time and DAC edges of both comparators
* ==============================================================================
* Run by scripts/model_bench.py, which adds the corner header and the cells and
* writes quantizer_stimulus.spice (clock, search rates, phase select, overdrive
* steps, .tran).
*
* The quantizer grouping sees one p, as in the modulator, so the thresholds are
* found one after the other. During the first phase a successive-approximation
* servo moves p by a halving step after each decision of the hi comparator,
* towards its threshold, and a second servo does the same for the lo
* comparator in the second phase. The overdrive steps that follow each search
* are added to the found threshold.

.include ../fixture.spice
.include ../../cells/quantizer.spice
.include quantizer_stimulus.spice

* ------------------------------------------------------------------ supplies, references and bias
Vvdda    vdda      0  {vdd}
Vvddd    vddd      0  {vddd}
Vbsup    vbsup     0  {vdd}
Vrefp    refp_src  0  0.85
Vrefn    refn_src  0  0.35
Rrefp    refp_src  vrefp  2
Rrefn    refn_src  vrefn  2
Vzero    zero      0  0
Vpdn     pd_n      0  {vddd}
Rclk     clk_src   clk_pin  50
Xgate    clk       clk_pin  pd_n vddd 0 sg13g2_and2_1

* The sequencer's clock gate is the other load on the gated clock
Xseqclk  seq_gclk  clk      0    vddd 0 sg13g2_lgcp_1
Xsrc     ibias     zero vbsup 0 bench_bias
Xbias    ibias     zero nbias vdda 0 bias

* ------------------------------------------------------------------ threshold search
* Each servo integrates rate * (1 - 2 q/vddd) on 1 pF. The 1 TOhm path only
* sets the starting value at the operating point.
Bshi     0  shi  i = 1p * v(rate_hi) * (1 - 2 * v(qhi) / {vddd})
Cshi     shi  0  1p
Rshi     shi  shi0  1T
Vshi     shi0 0  0.011
Bslo     0  slo  i = 1p * v(rate_lo) * (1 - 2 * v(qlo) / {vddd})
Cslo     slo  0  1p
Rslo     slo  slo0  1T
Vslo     slo0 0  -0.011

* ------------------------------------------------------------------ p
* 2.8 kOhm and 300 fF per side, about R4 and the load at p. The
* small-signal source in series gives the preamplifier delay in the AC run.
Bp       p_s    0  v = 0.6 + ((1 - v(sel)) * v(shi) + v(sel) * v(slo) + v(off)) / 2
Bn       n_s    0  v = 0.6 - ((1 - v(sel)) * v(shi) + v(sel) * v(slo) + v(off)) / 2
Vacp     p_a    p_s  dc 0 ac 0.5
Vacn     n_a    n_s  dc 0 ac 0.5 180
Rp       p_a    pp  2.8k
Rn       n_a    pn  2.8k
Cp       pp     0  300f
Cn       pn     0  300f

* ------------------------------------------------------------------ quantizer
Xqref    vrefp vrefn thp thn vcm zero vdda 0 qref
Xq       clk  zero pp pn thp thn nbias qhi qlo vdda vddd 0 quantizer

* ------------------------------------------------------------------ DACs into held nodes
* One dac1, as in the modulator, both units driven. Its outputs are held, so
* each unit's current is that of its own unit resistor, whose far end does not
* move: (v(s) - 0.6 V) / R at every instant, read at the switch nodes. Each
* dac2 takes the gate pairs of one dac1 unit, so every gate sees the dac2
* switches that it drives in the modulator, and holds the other unit open,
* so that each held output carries one unit's current.
Xd1      qhi  qlo  zero vrefp vrefn d1p d1n vddd 0
+        gp_hip  gn_hip gp_hin  gn_hin gp_lop  gn_lop gp_lon  gn_lon dac1
Xd2h     gp_hip  gn_hip gp_hin  gn_hin off_p off_n off_p off_n vrefp vrefn d2hp d2hn vddd 0 dac2
Xd2l     off_p off_n off_p off_n gp_lop gn_lop gp_lon gn_lon vrefp vrefn d2lp d2ln vddd 0 dac2
Voffp    off_p 0  {vddd}
Voffn    off_n 0  0
Vd1p     d1p   0  0.6
Vd1n     d1n   0  0.6
Vd2hp    d2hp  0  0.6
Vd2hn    d2hn  0  0.6
Vd2lp    d2lp  0  0.6
Vd2ln    d2ln  0  0.6

.save v(clk_pin) v(clk) v(qhi) v(qlo) v(shi) v(slo) v(pp) v(pn) v(xq.ap) v(xq.an)
+ v(xq.clkd) v(xq.xchi.sq) v(xq.xclo.sq) v(xq.xchi.sqb) v(xq.xclo.sqb)
+ v(gp_hip) v(gn_hip) v(gp_hin) v(gn_hin) v(gp_lop) v(gn_lop) v(gp_lon) v(gn_lon)
+ v(xd1.s_hip) v(xd1.s_hin) v(xd1.s_lop) v(xd1.s_lon)
+ i(vd2hp) i(vd2hn) i(vd2lp) i(vd2ln)

.control
run
let p = v(pp) - v(pn)
* each DAC1 unit's current from its switch nodes, over the 40 kOhm unit
let i1hi = (v(xd1.s_hin) - v(xd1.s_hip)) / 40k
let i1lo = (v(xd1.s_lon) - v(xd1.s_lop)) / 40k
let i2hi = i(vd2hn) - i(vd2hp)
let i2lo = i(vd2ln) - i(vd2lp)
set wr_singlescale
set wr_vecnames
wrdata quantizer.dat v(clk_pin) v(clk) v(qhi) v(qlo) v(shi) v(slo) p i1hi i1lo i2hi i2lo v(xq.clkd) v(xq.xchi.sq) v(xq.xclo.sq) v(xq.xchi.sqb) v(xq.xclo.sqb) v(gp_hip) v(gn_hip) v(gp_hin) v(gn_hin) v(gp_lop) v(gn_lop) v(gp_lon) v(gn_lon)

* preamplifier delay at 1 MHz, from p to the outputs of the p preamplifier,
* with the comparators in reset
ac lin 3 0.5meg 1.5meg
let gain = (v(xq.ap) - v(xq.an)) / (v(pp) - v(pn))
let lag = -cph(gain) / (2 * pi * frequency)
let preamp_delay = real(lag[1])
let preamp_gain = real(mag(gain[1]))
print preamp_delay preamp_gain
.endc

.end
