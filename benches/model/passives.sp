prawakesigma model: DAC levels, first integrator and p network at the corner
* ==============================================================================
* passives.sp  DAC levels and loop-filter impedances for the model
* ==============================================================================
* Run by scripts/model_bench.py, which adds the corner header and the cells.
* Each fixture stands alone, so one operating point and two AC runs serve all.

.include ../../cells/quantizer.spice

.param ax=0 ai=0 avg=0 aout=0 hcode=0 lcode=1 shift=0

* ------------------------------------------------------------------ supplies and references
Vvdda    vdda      0  {vdd}
Vvddd    vddd      0  {vddd}
Vrefp    refp_src  0  0.85
Vrefn    refn_src  0  0.35
Rrefp    refp_src  vrefp  2
Rrefn    refn_src  vrefn  2
Vzero    zero      0  0

* ------------------------------------------------------------------ DAC units into held nodes
* Outputs wired as in the modulator: dac1 outp and dac2 outp drive the n side.
Vhi      hi        0  {hcode*vddd}
Vlo      lo        0  {lcode*vddd}
Xd1      hi  lo  zero vrefp vrefn d1p d1n vddd 0
+        gp_hip gn_hip gp_hin gn_hin gp_lop gn_lop gp_lon gn_lon dac1
Xd2      gp_hip gn_hip gp_hin gn_hin gp_lop gn_lop gp_lon gn_lon
+        vrefp vrefn d2p d2n vddd 0 dac2
Vd1p     d1p       0  {0.6 - shift/2}
Vd1n     d1n       0  {0.6 + shift/2}
Vd2p     d2p       0  {0.6 - shift/2}
Vd2n     d2n       0  {0.6 + shift/2}

* ------------------------------------------------------------------ first integrator alone
* Virtual grounds and outputs held by sources, input through the 1 kOhm source
Xint     inp inn vgp vgn outp outn zero vdda 0 int1_rc
Rsp      in_src    inp  1k
Rsn      in_src    inn  1k
Vin      in_src    0  0.6
Vvgp     vgp       0  dc 0.6 ac {avg/2}
Vvgn     vgn       0  dc 0.6 ac {-avg/2}
Voutp    outp      0  dc 0.6 ac {aout/2}
Voutn    outn      0  dc 0.6 ac {-aout/2}

* ------------------------------------------------------------------ p network with its loads
* Comparators in reset (clock low) behind biased preamplifiers, DAC2 in the
* middle code
Vxp      xp        0  dc 0.6 ac {ax/2}
Vxn      xn        0  dc 0.6 ac {-ax/2}
Ipp      0         pp dc 0 ac {ai/2}
Ipn      0         pn dc 0 ac {-ai/2}
Xpass    xp  xn  pp  pn  zero vdda 0 passive
Xd2p     gp_hip gn_hip gp_hin gn_hin gp_lop gn_lop gp_lon gn_lon
+        vrefp vrefn pn pp vddd 0 dac2
Xqref    vrefp vrefn thp thn vcm zero vdda 0 qref
Iqb      vdda      qbias  10u
Xqb      qbias zero qnbias vdda 0 bias
Xq       zero zero pp pn thp thn qnbias qhi qlo vdda vddd 0 quantizer

.control
* DAC currents into vg and p, p side less n side, in each unit state. The
* shifted run moves the held outputs by 10 mV for the output conductance.
op
let dac1_01 = i(vd1n) - i(vd1p)
let dac2_01 = i(vd2n) - i(vd2p)
let thp_thn = v(thp) - v(thn)
print dac1_01 dac2_01 thp_thn
alterparam shift=0.01
reset
op
let dac1_01_shift = i(vd1n) - i(vd1p)
let dac2_01_shift = i(vd2n) - i(vd2p)
print dac1_01_shift dac2_01_shift
alterparam shift=0
alterparam lcode=0
reset
op
let dac1_00 = i(vd1n) - i(vd1p)
let dac2_00 = i(vd2n) - i(vd2p)
print dac1_00 dac2_00
alterparam hcode=1
reset
op
let dac1_10 = i(vd1n) - i(vd1p)
let dac2_10 = i(vd2n) - i(vd2p)
print dac1_10 dac2_10
alterparam lcode=1
reset
op
let dac1_11 = i(vd1n) - i(vd1p)
let dac2_11 = i(vd2n) - i(vd2p)
print dac1_11 dac2_11

* first integrator, virtual grounds driven, then outputs driven
alterparam hcode=0
alterparam avg=1
reset
ac lin 1 1meg 1meg
let yvg = -(i(vvgp) - i(vvgn))
let int_yvg_re = real(yvg)
let int_yvg_im = imag(yvg)
print int_yvg_re int_yvg_im
alterparam avg=0
alterparam aout=1
reset
ac lin 1 1meg 1meg
let yout = i(vvgp) - i(vvgn)
let int_yout_im = imag(yout)
print int_yout_im

* p network, x driven, then current into p
alterparam aout=0
alterparam ax=1
reset
ac dec 10 10k 100meg
let h_re = real(v(pp) - v(pn))
let h_im = imag(v(pp) - v(pn))
set wr_singlescale
set wr_vecnames
wrdata p_drive.dat h_re h_im
alterparam ax=0
alterparam ai=1
reset
ac dec 10 10k 100meg
let z_re = real(v(pp) - v(pn))
let z_im = imag(v(pp) - v(pn))
wrdata p_load.dat z_re z_im
.endc

.end
