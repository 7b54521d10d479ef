prawakesigma quantizer: clock to DAC delay, decision times, retiming margin and thresholds
* ==============================================================================
* quantizer.sp  Quantizer timing and thresholds on a shared p
* ==============================================================================

.include ../cells/quantizer.spice
.include fixture.spice

* ------------------------------------------------------------------------------
* Supplies, references, bias and clock
* ------------------------------------------------------------------------------
Vvdda    vdda      0  {vdd}
Vvddd    vddd      0  {vddd}
Vbsup    vbsup     0  {vdd}
Vrefp    refp_src  0  0.85
Vrefn    refn_src  0  0.35
Rrefp    refp_src  vrefp  2
Rrefn    refn_src  vrefn  2
Vpd      pd        0  0
Vpdn     pd_n      0  {vddd}
Xsrc     ibias     pd  vbsup 0 bench_bias
Xbias    ibias     pd  nbias vdda 0 bias

* 64 MHz, 100 ps edges, pin edges at 5.05 ns + k Ts
Vclk     clk_src   0  pulse(0 {vddd} 5n 100p 100p 7.7125n 15.625n)
Rclk     clk_src   clk_pin  50
Xgate    clk       clk_pin  pd_n vddd 0 sg13g2_and2_1

* ==============================================================================
* Loop section: thresholds from a slow approach of p
* ==============================================================================
* p starts 30 mV below zero and relaxes towards -3 mV while the code is -1, so
* it crosses the lower threshold at about 0.4 mV per clock. At 1 us the drive
* steps so that p relaxes towards +19 mV and crosses the upper threshold. Both
* targets leave room for the offset of the preamplifier on p.
Vxp      xp        0  pwl(0 0.5641 1u 0.5641 1.001u 0.6107)
Vxn      xn        0  pwl(0 0.6359 1u 0.6359 1.001u 0.5893)
Xpass    xp  xn  pp  pn  0  vdda 0  passive
Xqref    vrefp vrefn thp thn vcm pd vdda 0 qref
Xq       clk pd pp pn thp thn nbias dhi dlo vdda vddd 0 quantizer
Xd1      dhi dlo pd vrefp vrefn vgn vgp vddd 0 dac1
Xd2      dhi dlo pd vrefp vrefn pn pp vddd 0 dac2
Cbuf1    dhi 0 10f
Cbuf2    dlo 0 10f

* first-integrator virtual grounds, 20 kohm of input resistor each
Vvg      vg_src    0  0.6
Rvgp     vg_src    vgp  20k
Rvgn     vg_src    vgn  20k

* differential p for the threshold measures
Epdiff   pdiff     0  pp pn 1
Rpdiff   pdiff     0  1meg

.ic v(pp)=0.585 v(pn)=0.615 v(xpass.zp)=0.585 v(xpass.zn)=0.615

* ==============================================================================
* Timing section: overdrives from a servo on the threshold
* ==============================================================================
* A second quantizer sees p2 through 2.8 kohm and 300 fF, and thresholds of
* +-11 mV from bench sources. For each comparator in turn a servo moves p2
* after every decision, first by 1 mV, then by halving steps, until it sits on
* the threshold of that comparator with its own mismatch. The overdrives that
* follow are added to the held servo value. Each one follows a decision of the
* other sign, and is applied 8.6 ns ahead of its clock edge, so the
* preamplifiers have settled from the previous step.
Vwin     win       0  pulse(0 1 9.5n 100p 100p 1.9n 15.625n)
Venvhi   envhi    0  pwl(
+ 0.000n 0 7.050n 0 7.150n 0.001 22.675n 0.001 22.775n 0.001 38.300n 0.001
+ 38.400n 0.001 53.925n 0.001 54.025n 0.001 69.550n 0.001 69.650n 0.001 85.175n 0.001
+ 85.275n 0.001 100.800n 0.001 100.900n 0.001 116.425n 0.001 116.525n 0.001 132.050n 0.001
+ 132.150n 0.0005 147.675n 0.0005 147.775n 0.00025 163.300n 0.00025 163.400n 0.000125 178.925n 0.000125
+ 179.025n 6.25e-05 194.550n 6.25e-05 194.650n 3.125e-05 210.175n 3.125e-05 210.275n 1.5625e-05 225.800n 1.5625e-05
+ 225.900n 0)
Venvlo   envlo    0  pwl(
+ 0.000n 0 522.675n 0 522.775n 0.001 538.300n 0.001 538.400n 0.001 553.925n 0.001
+ 554.025n 0.001 569.550n 0.001 569.650n 0.001 585.175n 0.001 585.275n 0.001 600.800n 0.001
+ 600.900n 0.001 616.425n 0.001 616.525n 0.001 632.050n 0.001 632.150n 0.001 647.675n 0.001
+ 647.775n 0.0005 663.300n 0.0005 663.400n 0.00025 678.925n 0.00025 679.025n 0.000125 694.550n 0.000125
+ 694.650n 6.25e-05 710.175n 6.25e-05 710.275n 3.125e-05 725.800n 3.125e-05 725.900n 1.5625e-05 741.425n 1.5625e-05
+ 741.525n 0)
Voff     off      0  pwl(
+ 0.000n 0 215.175n 0 215.275n -0.01 230.800n -0.01 230.900n 0.005 246.425n 0.005
+ 246.525n 0.01 262.050n 0.01 262.150n -0.005 277.675n -0.005 277.775n -0.01 293.300n -0.01
+ 293.400n 0.0005 308.925n 0.0005 309.025n 0.01 324.550n 0.01 324.650n -0.0005 340.175n -0.0005
+ 340.275n -0.01 355.800n -0.01 355.900n 0.0001 371.425n 0.0001 371.525n 0.01 387.050n 0.01
+ 387.150n -0.0001 402.675n -0.0001 402.775n -0.01 418.300n -0.01 418.400n 0.001 433.925n 0.001
+ 434.025n 0.01 449.550n 0.01 449.650n -0.001 465.175n -0.001 465.275n -0.05 480.800n -0.05
+ 480.900n 0.05 496.425n 0.05 496.525n -0.05 512.050n -0.05 512.150n -0.022 730.800n -0.022
+ 730.900n -0.032 746.425n -0.032 746.525n -0.017 762.050n -0.017 762.150n -0.012 777.675n -0.012
+ 777.775n -0.027 793.300n -0.027 793.400n -0.032 808.925n -0.032 809.025n -0.0215 824.550n -0.0215
+ 824.650n -0.012 840.175n -0.012 840.275n -0.0225 855.800n -0.0225 855.900n -0.032 871.425n -0.032
+ 871.525n -0.0219 887.050n -0.0219 887.150n -0.012 902.675n -0.012 902.775n -0.0221 918.300n -0.0221
+ 918.400n -0.032 933.925n -0.032 934.025n -0.021 949.550n -0.021 949.650n -0.012 965.175n -0.012
+ 965.275n -0.023 980.800n -0.023 980.900n -0.072 996.425n -0.072 996.525n 0.028 1012.050n 0.028
+ 1012.150n -0.072)
Bsv      0  sv  i = 1p * v(win) / 2e-9 * (v(envhi) * (1 - 2 * v(dhi2) / {vddd}) + v(envlo) * (1 - 2 * v(dlo2) / {vddd}))
Csv      sv  0  1p
Rsv      sv  sv0  1T
Vsv0     sv0 0  0.011
Bp2      p2s  0  v = 0.6 + (v(sv) + v(off)) / 2
Bn2      n2s  0  v = 0.6 - (v(sv) + v(off)) / 2
Rp2      p2s  pp2  2.8k
Rn2      n2s  pn2  2.8k
Cp2      pp2  0    300f
Cn2      pn2  0    300f
Vthp2    thp2s     0  0.6055
Vthn2    thn2s     0  0.5945
Rthp2    thp2s thp2 2.8k
Rthn2    thn2s thn2 2.8k
Cthp2    thp2 0    300f
Cthn2    thn2 0    300f
Xqt      clk pd pp2 pn2 thp2 thn2 nbias dhi2 dlo2 vdda vddd 0 quantizer
Xd1t     dhi2 dlo2 pd vrefp vrefn vgn2 vgp2 vddd 0 dac1
Xd2t     dhi2 dlo2 pd vrefp vrefn pn3 pp3 vddd 0 dac2
Xpass2   vg_src vg_src pp3 pn3 0 vdda 0 passive
Rvgp2    vg_src    vgp2  20k
Rvgn2    vg_src    vgn2  20k
Cbuf3    dhi2 0 10f
Cbuf4    dlo2 0 10f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Decisions are taken at the SR latch output, the DAC edges at each switch gate
* of dac1 and the retiming edge at clkd, all from the 50% point of the clock
* pin. Suffix a is a rising decision, b a falling one.
.meas tran thi_5mv_a  trig v(clk_pin) val={vddd/2} td=238.425n rise=1 targ v(xqt.xchi.sq) val={vddd/2} td=239.375n cross=1
.meas tran thi_5mv_b  trig v(clk_pin) val={vddd/2} td=269.675n rise=1 targ v(xqt.xchi.sq) val={vddd/2} td=270.625n cross=1
.meas tran thi_0p5mv_a  trig v(clk_pin) val={vddd/2} td=300.925n rise=1 targ v(xqt.xchi.sq) val={vddd/2} td=301.875n cross=1
.meas tran thi_0p5mv_b  trig v(clk_pin) val={vddd/2} td=332.175n rise=1 targ v(xqt.xchi.sq) val={vddd/2} td=333.125n cross=1
.meas tran thi_0p1mv_a  trig v(clk_pin) val={vddd/2} td=363.425n rise=1 targ v(xqt.xchi.sq) val={vddd/2} td=364.375n cross=1
.meas tran thi_0p1mv_b  trig v(clk_pin) val={vddd/2} td=394.675n rise=1 targ v(xqt.xchi.sq) val={vddd/2} td=395.625n cross=1
.meas tran thi_1mv_a  trig v(clk_pin) val={vddd/2} td=425.925n rise=1 targ v(xqt.xchi.sq) val={vddd/2} td=426.875n cross=1
.meas tran thi_1mv_b  trig v(clk_pin) val={vddd/2} td=457.175n rise=1 targ v(xqt.xchi.sq) val={vddd/2} td=458.125n cross=1
.meas tran thi_50mv_a  trig v(clk_pin) val={vddd/2} td=488.425n rise=1 targ v(xqt.xchi.sq) val={vddd/2} td=489.375n cross=1
.meas tran thi_50mv_b  trig v(clk_pin) val={vddd/2} td=504.050n rise=1 targ v(xqt.xchi.sq) val={vddd/2} td=505.000n cross=1
.meas tran tlo_5mv_a  trig v(clk_pin) val={vddd/2} td=754.050n rise=1 targ v(xqt.xclo.sq) val={vddd/2} td=755.000n cross=1
.meas tran tlo_5mv_b  trig v(clk_pin) val={vddd/2} td=785.300n rise=1 targ v(xqt.xclo.sq) val={vddd/2} td=786.250n cross=1
.meas tran tlo_0p5mv_a  trig v(clk_pin) val={vddd/2} td=816.550n rise=1 targ v(xqt.xclo.sq) val={vddd/2} td=817.500n cross=1
.meas tran tlo_0p5mv_b  trig v(clk_pin) val={vddd/2} td=847.800n rise=1 targ v(xqt.xclo.sq) val={vddd/2} td=848.750n cross=1
.meas tran tlo_0p1mv_a  trig v(clk_pin) val={vddd/2} td=879.050n rise=1 targ v(xqt.xclo.sq) val={vddd/2} td=880.000n cross=1
.meas tran tlo_0p1mv_b  trig v(clk_pin) val={vddd/2} td=910.300n rise=1 targ v(xqt.xclo.sq) val={vddd/2} td=911.250n cross=1
.meas tran tlo_1mv_a  trig v(clk_pin) val={vddd/2} td=941.550n rise=1 targ v(xqt.xclo.sq) val={vddd/2} td=942.500n cross=1
.meas tran tlo_1mv_b  trig v(clk_pin) val={vddd/2} td=972.800n rise=1 targ v(xqt.xclo.sq) val={vddd/2} td=973.750n cross=1
.meas tran tlo_50mv_a  trig v(clk_pin) val={vddd/2} td=1004.050n rise=1 targ v(xqt.xclo.sq) val={vddd/2} td=1005.000n cross=1
.meas tran tlo_50mv_b  trig v(clk_pin) val={vddd/2} td=1019.675n rise=1 targ v(xqt.xclo.sq) val={vddd/2} td=1020.625n cross=1
.meas tran khi_0p5mv_a  trig v(clk_pin) val={vddd/2} td=300.925n rise=1 targ v(xqt.clkd) val={vddd/2} td=301.875n rise=1
.meas tran khi_0p5mv_b  trig v(clk_pin) val={vddd/2} td=332.175n rise=1 targ v(xqt.clkd) val={vddd/2} td=333.125n rise=1
.meas tran klo_0p5mv_a  trig v(clk_pin) val={vddd/2} td=816.550n rise=1 targ v(xqt.clkd) val={vddd/2} td=817.500n rise=1
.meas tran klo_0p5mv_b  trig v(clk_pin) val={vddd/2} td=847.800n rise=1 targ v(xqt.clkd) val={vddd/2} td=848.750n rise=1
.meas tran dhi_gp_p_a trig v(clk_pin) val={vddd/2} td=238.425n rise=1 targ v(xd1t.gp_hip) val={vddd/2} td=239.375n cross=1
.meas tran dhi_gp_n_a trig v(clk_pin) val={vddd/2} td=238.425n rise=1 targ v(xd1t.gp_hin) val={vddd/2} td=239.375n cross=1
.meas tran dhi_gn_p_a trig v(clk_pin) val={vddd/2} td=238.425n rise=1 targ v(xd1t.gn_hip) val={vddd/2} td=239.375n cross=1
.meas tran dhi_gn_n_a trig v(clk_pin) val={vddd/2} td=238.425n rise=1 targ v(xd1t.gn_hin) val={vddd/2} td=239.375n cross=1
.meas tran dhi_gp_p_b trig v(clk_pin) val={vddd/2} td=269.675n rise=1 targ v(xd1t.gp_hip) val={vddd/2} td=270.625n cross=1
.meas tran dhi_gp_n_b trig v(clk_pin) val={vddd/2} td=269.675n rise=1 targ v(xd1t.gp_hin) val={vddd/2} td=270.625n cross=1
.meas tran dhi_gn_p_b trig v(clk_pin) val={vddd/2} td=269.675n rise=1 targ v(xd1t.gn_hip) val={vddd/2} td=270.625n cross=1
.meas tran dhi_gn_n_b trig v(clk_pin) val={vddd/2} td=269.675n rise=1 targ v(xd1t.gn_hin) val={vddd/2} td=270.625n cross=1
.meas tran dlo_gp_p_a trig v(clk_pin) val={vddd/2} td=754.050n rise=1 targ v(xd1t.gp_lop) val={vddd/2} td=755.000n cross=1
.meas tran dlo_gp_n_a trig v(clk_pin) val={vddd/2} td=754.050n rise=1 targ v(xd1t.gp_lon) val={vddd/2} td=755.000n cross=1
.meas tran dlo_gn_p_a trig v(clk_pin) val={vddd/2} td=754.050n rise=1 targ v(xd1t.gn_lop) val={vddd/2} td=755.000n cross=1
.meas tran dlo_gn_n_a trig v(clk_pin) val={vddd/2} td=754.050n rise=1 targ v(xd1t.gn_lon) val={vddd/2} td=755.000n cross=1
.meas tran dlo_gp_p_b trig v(clk_pin) val={vddd/2} td=785.300n rise=1 targ v(xd1t.gp_lop) val={vddd/2} td=786.250n cross=1
.meas tran dlo_gp_n_b trig v(clk_pin) val={vddd/2} td=785.300n rise=1 targ v(xd1t.gp_lon) val={vddd/2} td=786.250n cross=1
.meas tran dlo_gn_p_b trig v(clk_pin) val={vddd/2} td=785.300n rise=1 targ v(xd1t.gn_lop) val={vddd/2} td=786.250n cross=1
.meas tran dlo_gn_n_b trig v(clk_pin) val={vddd/2} td=785.300n rise=1 targ v(xd1t.gn_lon) val={vddd/2} td=786.250n cross=1

.meas tran srv_hi_v find v(sv) at=219.0n
.meas tran srv_lo_v find v(sv) at=735.0n
.meas tran th_hi_v find v(pdiff) when v(dhi)={vddd/2} rise=1 td=1.001u
.meas tran th_lo_v find v(pdiff) when v(dlo)={vddd/2} rise=1 td=40n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.meas tran clk_to_dac_ns param='1e9 * max(max(max(max(dhi_gp_p_a, dhi_gn_p_a), max(dhi_gp_n_a, dhi_gn_n_a)), max(max(dhi_gp_p_b, dhi_gn_p_b), max(dhi_gp_n_b, dhi_gn_n_b))), max(max(max(dlo_gp_p_a, dlo_gn_p_a), max(dlo_gp_n_a, dlo_gn_n_a)), max(max(dlo_gp_p_b, dlo_gn_p_b), max(dlo_gp_n_b, dlo_gn_n_b))))'
.meas tran retime_margin_ns param='1e9 * min(min(khi_0p5mv_a - thi_0p5mv_a, khi_0p5mv_b - thi_0p5mv_b), min(klo_0p5mv_a - tlo_0p5mv_a, klo_0p5mv_b - tlo_0p5mv_b))'
.meas tran clkd_ns      param='1e9 * max(max(khi_0p5mv_a, khi_0p5mv_b), max(klo_0p5mv_a, klo_0p5mv_b))'
.meas tran tdec_0p5mv_ns param='1e9 * max(max(thi_0p5mv_a, thi_0p5mv_b), max(tlo_0p5mv_a, tlo_0p5mv_b))'
.meas tran tdec_5mv_ns  param='1e9 * max(max(thi_5mv_a, thi_5mv_b), max(tlo_5mv_a, tlo_5mv_b))'
.meas tran th_hi_mv     param='1e3 * th_hi_v'
.meas tran th_lo_mv     param='1e3 * th_lo_v'
.meas tran servo_hi_mv  param='1e3 * srv_hi_v'
.meas tran servo_lo_mv  param='1e3 * (srv_lo_v - 0.022)'

.tran 0.5n 1.8u
.save v(clk_pin) v(pp) v(pn) v(pdiff) v(dhi) v(dlo) v(sv) v(xqt.clkd) v(xqt.xchi.sq) v(xqt.xclo.sq)
+ v(xd1t.gp_hip) v(xd1t.gn_hip) v(xd1t.gp_hin) v(xd1t.gn_hin)
+ v(xd1t.gp_lop) v(xd1t.gn_lop) v(xd1t.gp_lon) v(xd1t.gn_lon)

.end
