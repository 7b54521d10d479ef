prawakesigma model: comparator thresholds, decision times and DAC edges
* ==============================================================================
* quantizer.sp  Thresholds, decision time and DAC edges of both comparators
* ==============================================================================
* Run by scripts/model_bench.py, which adds the corner header and the cells and
* writes quantizer_stimulus.spice (clock, search rates, overdrive steps, .tran).
*
* The comparators are wired as in the quantizer grouping, but each sees its own
* p, so that both thresholds are found at once. A successive-approximation servo
* in the bench moves p by a halving step after each decision, towards the
* threshold. The overdrive steps that follow are added to the found threshold.

.include quantizer_stimulus.spice

* ------------------------------------------------------------------ supplies and references
Vvdda    vdda      0  {vdd}
Vvddd    vddd      0  {vddd}
Vrefp    refp_src  0  0.85
Vrefn    refn_src  0  0.35
Rrefp    refp_src  vrefp  2
Rrefn    refn_src  vrefn  2
Vzero    zero      0  0
Rclk     clk_src   clk  50

* ------------------------------------------------------------------ threshold search
* Each servo integrates rate * (1 - 2 q/vddd) on 1 pF. The 1 TOhm path only
* sets the starting value at the operating point.
Bshi     0  shi  i = 1p * v(rate) * (1 - 2 * v(qhi) / {vddd})
Cshi     shi  0  1p
Rshi     shi  shi0  1T
Vshi     shi0 0  0.011
Bslo     0  slo  i = 1p * v(rate) * (1 - 2 * v(qlo) / {vddd})
Cslo     slo  0  1p
Rslo     slo  slo0  1T
Vslo     slo0 0  -0.011

* ------------------------------------------------------------------ p of each comparator
* 2.8 kOhm and 300 fF per side, about R4 and the common-mode cap at p
Bphi     phi_s  0  v = 0.6 + (v(shi) + v(off_hi)) / 2
Bnhi     nhi_s  0  v = 0.6 - (v(shi) + v(off_hi)) / 2
Rphi     phi_s  pphi  2.8k
Rnhi     nhi_s  pnhi  2.8k
Cphi     pphi   0  300f
Cnhi     pnhi   0  300f
Bplo     plo_s  0  v = 0.6 + (v(slo) + v(off_lo)) / 2
Bnlo     nlo_s  0  v = 0.6 - (v(slo) + v(off_lo)) / 2
Rplo     plo_s  pplo  2.8k
Rnlo     nlo_s  pnlo  2.8k
Cplo     pplo   0  300f
Cnlo     pnlo   0  300f

* ------------------------------------------------------------------ quantizer
Xqref    vrefp vrefn thp thn vcm zero vdda 0 qref
Xdly     clk  clkd vddd 0 clkdly
Xchi     pphi pnhi thp  thn  clk  clkd zero qhi qbhi vddd 0 comparator
Xclo     pplo pnlo thn  thp  clk  clkd zero qlo qblo vddd 0 comparator

* ------------------------------------------------------------------ DAC units into held nodes
* One instance per unit, so that each current shows one comparator alone. Each
* comparator still drives one input of each DAC, as in the modulator.
Xd1h     qhi  zero zero vrefp vrefn d1hp d1hn vddd 0 dac1
Xd1l     zero qlo  zero vrefp vrefn d1lp d1ln vddd 0 dac1
Xd2h     qhi  zero zero vrefp vrefn d2hp d2hn vddd 0 dac2
Xd2l     zero qlo  zero vrefp vrefn d2lp d2ln vddd 0 dac2
Vd1hp    d1hp  0  0.6
Vd1hn    d1hn  0  0.6
Vd1lp    d1lp  0  0.6
Vd1ln    d1ln  0  0.6
Vd2hp    d2hp  0  0.6
Vd2hn    d2hn  0  0.6
Vd2lp    d2lp  0  0.6
Vd2ln    d2ln  0  0.6

.save v(clk) v(qhi) v(qlo) v(shi) v(slo) v(pphi) v(pnhi) v(pplo) v(pnlo) v(thp) v(thn)
+ i(vd1hp) i(vd1hn) i(vd1lp) i(vd1ln) i(vd2hp) i(vd2hn) i(vd2lp) i(vd2ln)

.control
run
let phi = v(pphi) - v(pnhi)
let plo = v(pplo) - v(pnlo)
let i1hi = i(vd1hn) - i(vd1hp)
let i1lo = i(vd1ln) - i(vd1lp)
let i2hi = i(vd2hn) - i(vd2hp)
let i2lo = i(vd2ln) - i(vd2lp)
set wr_singlescale
set wr_vecnames
let taps = v(thp) - v(thn)
wrdata quantizer.dat v(clk) v(qhi) v(qlo) v(shi) v(slo) phi plo i1hi i1lo i2hi i2lo taps
.endc

.end
