prawakesigma quantizer: clock to DAC delay, decision times and thresholds
* ==============================================================================
* quantizer.sp  Quantizer timing and thresholds on a shared p
* ==============================================================================

.include ../cells/quantizer.spice

* ------------------------------------------------------------------------------
* Supplies, references and clock
* ------------------------------------------------------------------------------
Vvdda    vdda      0  {vdd}
Vvddd    vddd      0  {vddd}
Vrefp    refp_src  0  0.85
Vrefn    refn_src  0  0.35
Rrefp    refp_src  vrefp  2
Rrefn    refn_src  vrefn  2
Vpd      pd        0  0
Vpdn     pd_n      0  {vddd}

* 64 MHz, 100 ps edges, pin edges at 5.05 ns + k Ts
Vclk     clk_src   0  pulse(0 {vddd} 5n 100p 100p 7.7125n 15.625n)
Rclk     clk_src   clk_pin  50
Xgate    clk       clk_pin  pd_n vddd 0 sg13g2_and2_1

* ==============================================================================
* Loop section: thresholds from a slow approach of p
* ==============================================================================
* p starts 30 mV below zero and relaxes towards -5 mV while the code is -1, so
* it crosses the lower threshold at about 0.3 mV per clock. At 1 us the drive
* steps so that p relaxes towards +16 mV and crosses the upper threshold.
Vxp      xp        0  pwl(0 0.563 1u 0.563 1.001u 0.609)
Vxn      xn        0  pwl(0 0.637 1u 0.637 1.001u 0.591)
Xpass    xp  xn  pp  pn  0  vdda 0  passive
Xqref    vrefp vrefn thp thn vcm pd vdda 0 qref
Xq       clk pd pp pn thp thn dhi dlo vddd 0 quantizer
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
* Timing section: exact overdrives
* ==============================================================================
* A second quantizer sees p2 from bench sources through 2.8 kohm and exact
* thresholds of +-11 mV. Each overdrive is applied twice with opposite sign
* around one threshold, so each comparator decides once in each direction.
Vp2      p2s       0  pwl(
+ 0.000n 0.60000 13.713n 0.60000 13.812n 0.60000 29.337n 0.60000 29.438n 0.60800 44.962n 0.60800
+ 45.062n 0.60300 60.587n 0.60300 60.688n 0.60555 76.213n 0.60555 76.312n 0.60545 91.838n 0.60545
+ 91.938n 0.60600 107.463n 0.60600 107.562n 0.60500 123.088n 0.60500 123.188n 0.63050 138.713n 0.63050
+ 138.812n 0.58050 154.338n 0.58050 154.438n 0.59700 169.963n 0.59700 170.062n 0.59200 185.588n 0.59200
+ 185.688n 0.59455 201.213n 0.59455 201.312n 0.59445 216.838n 0.59445 216.938n 0.59500 232.463n 0.59500
+ 232.562n 0.59400 248.088n 0.59400 248.188n 0.61950 263.712n 0.61950 263.812n 0.56950 279.337n 0.56950
+ 279.438n 0.60000 294.962n 0.60000)
Vn2      n2s       0  pwl(
+ 0.000n 0.60000 13.713n 0.60000 13.812n 0.60000 29.337n 0.60000 29.438n 0.59200 44.962n 0.59200
+ 45.062n 0.59700 60.587n 0.59700 60.688n 0.59445 76.213n 0.59445 76.312n 0.59455 91.838n 0.59455
+ 91.938n 0.59400 107.463n 0.59400 107.562n 0.59500 123.088n 0.59500 123.188n 0.56950 138.713n 0.56950
+ 138.812n 0.61950 154.338n 0.61950 154.438n 0.60300 169.963n 0.60300 170.062n 0.60800 185.588n 0.60800
+ 185.688n 0.60545 201.213n 0.60545 201.312n 0.60555 216.838n 0.60555 216.938n 0.60500 232.463n 0.60500
+ 232.562n 0.60600 248.088n 0.60600 248.188n 0.58050 263.712n 0.58050 263.812n 0.63050 279.337n 0.63050
+ 279.438n 0.60000 294.962n 0.60000)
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
Xqt      clk pd pp2 pn2 thp2 thn2 dhi2 dlo2 vddd 0 quantizer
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
* Decision time is taken at the SR latch output, the DAC edge at each switch gate
* of dac1. Both run from the 50% point of the clock pin.
.meas tran thi_5mv_a        trig v(clk_pin) val={vddd/2} td=35.250n rise=1 targ v(xqt.xchi.sq) val={vddd/2} td=36.250n cross=1
.meas tran dhi_gpp_a        trig v(clk_pin) val={vddd/2} td=35.250n rise=1 targ v(xd1t.gp_hip) val={vddd/2} td=36.250n cross=1
.meas tran dhi_gnp_a        trig v(clk_pin) val={vddd/2} td=35.250n rise=1 targ v(xd1t.gn_hip) val={vddd/2} td=36.250n cross=1
.meas tran dhi_gpn_a        trig v(clk_pin) val={vddd/2} td=35.250n rise=1 targ v(xd1t.gp_hin) val={vddd/2} td=36.250n cross=1
.meas tran dhi_gnn_a        trig v(clk_pin) val={vddd/2} td=35.250n rise=1 targ v(xd1t.gn_hin) val={vddd/2} td=36.250n cross=1
.meas tran thi_5mv_b        trig v(clk_pin) val={vddd/2} td=50.875n rise=1 targ v(xqt.xchi.sq) val={vddd/2} td=51.875n cross=1
.meas tran dhi_gpp_b        trig v(clk_pin) val={vddd/2} td=50.875n rise=1 targ v(xd1t.gp_hip) val={vddd/2} td=51.875n cross=1
.meas tran dhi_gnp_b        trig v(clk_pin) val={vddd/2} td=50.875n rise=1 targ v(xd1t.gn_hip) val={vddd/2} td=51.875n cross=1
.meas tran dhi_gpn_b        trig v(clk_pin) val={vddd/2} td=50.875n rise=1 targ v(xd1t.gp_hin) val={vddd/2} td=51.875n cross=1
.meas tran dhi_gnn_b        trig v(clk_pin) val={vddd/2} td=50.875n rise=1 targ v(xd1t.gn_hin) val={vddd/2} td=51.875n cross=1
.meas tran thi_0p1mv_a      trig v(clk_pin) val={vddd/2} td=66.500n rise=1 targ v(xqt.xchi.sq) val={vddd/2} td=67.500n cross=1
.meas tran thi_0p1mv_b      trig v(clk_pin) val={vddd/2} td=82.125n rise=1 targ v(xqt.xchi.sq) val={vddd/2} td=83.125n cross=1
.meas tran thi_1mv_a        trig v(clk_pin) val={vddd/2} td=97.750n rise=1 targ v(xqt.xchi.sq) val={vddd/2} td=98.750n cross=1
.meas tran thi_1mv_b        trig v(clk_pin) val={vddd/2} td=113.375n rise=1 targ v(xqt.xchi.sq) val={vddd/2} td=114.375n cross=1
.meas tran thi_50mv_a       trig v(clk_pin) val={vddd/2} td=129.000n rise=1 targ v(xqt.xchi.sq) val={vddd/2} td=130.000n cross=1
.meas tran thi_50mv_b       trig v(clk_pin) val={vddd/2} td=144.625n rise=1 targ v(xqt.xchi.sq) val={vddd/2} td=145.625n cross=1
.meas tran tlo_5mv_a        trig v(clk_pin) val={vddd/2} td=160.250n rise=1 targ v(xqt.xclo.sq) val={vddd/2} td=161.250n cross=1
.meas tran dlo_gpp_a        trig v(clk_pin) val={vddd/2} td=160.250n rise=1 targ v(xd1t.gp_lop) val={vddd/2} td=161.250n cross=1
.meas tran dlo_gnp_a        trig v(clk_pin) val={vddd/2} td=160.250n rise=1 targ v(xd1t.gn_lop) val={vddd/2} td=161.250n cross=1
.meas tran dlo_gpn_a        trig v(clk_pin) val={vddd/2} td=160.250n rise=1 targ v(xd1t.gp_lon) val={vddd/2} td=161.250n cross=1
.meas tran dlo_gnn_a        trig v(clk_pin) val={vddd/2} td=160.250n rise=1 targ v(xd1t.gn_lon) val={vddd/2} td=161.250n cross=1
.meas tran tlo_5mv_b        trig v(clk_pin) val={vddd/2} td=175.875n rise=1 targ v(xqt.xclo.sq) val={vddd/2} td=176.875n cross=1
.meas tran dlo_gpp_b        trig v(clk_pin) val={vddd/2} td=175.875n rise=1 targ v(xd1t.gp_lop) val={vddd/2} td=176.875n cross=1
.meas tran dlo_gnp_b        trig v(clk_pin) val={vddd/2} td=175.875n rise=1 targ v(xd1t.gn_lop) val={vddd/2} td=176.875n cross=1
.meas tran dlo_gpn_b        trig v(clk_pin) val={vddd/2} td=175.875n rise=1 targ v(xd1t.gp_lon) val={vddd/2} td=176.875n cross=1
.meas tran dlo_gnn_b        trig v(clk_pin) val={vddd/2} td=175.875n rise=1 targ v(xd1t.gn_lon) val={vddd/2} td=176.875n cross=1
.meas tran tlo_0p1mv_a      trig v(clk_pin) val={vddd/2} td=191.500n rise=1 targ v(xqt.xclo.sq) val={vddd/2} td=192.500n cross=1
.meas tran tlo_0p1mv_b      trig v(clk_pin) val={vddd/2} td=207.125n rise=1 targ v(xqt.xclo.sq) val={vddd/2} td=208.125n cross=1
.meas tran tlo_1mv_a        trig v(clk_pin) val={vddd/2} td=222.750n rise=1 targ v(xqt.xclo.sq) val={vddd/2} td=223.750n cross=1
.meas tran tlo_1mv_b        trig v(clk_pin) val={vddd/2} td=238.375n rise=1 targ v(xqt.xclo.sq) val={vddd/2} td=239.375n cross=1
.meas tran tlo_50mv_a       trig v(clk_pin) val={vddd/2} td=254.000n rise=1 targ v(xqt.xclo.sq) val={vddd/2} td=255.000n cross=1
.meas tran tlo_50mv_b       trig v(clk_pin) val={vddd/2} td=269.625n rise=1 targ v(xqt.xclo.sq) val={vddd/2} td=270.625n cross=1

.meas tran th_hi_v find v(pdiff) when v(dhi)={vddd/2} rise=1 td=1.001u
.meas tran th_lo_v find v(pdiff) when v(dlo)={vddd/2} rise=1 td=40n

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.meas tran clk_to_dac_ns param='1e9 * max(max(max(max(dhi_gpp_a, dhi_gnp_a), max(dhi_gpn_a, dhi_gnn_a)), max(max(dhi_gpp_b, dhi_gnp_b), max(dhi_gpn_b, dhi_gnn_b))), max(max(max(dlo_gpp_a, dlo_gnp_a), max(dlo_gpn_a, dlo_gnn_a)), max(max(dlo_gpp_b, dlo_gnp_b), max(dlo_gpn_b, dlo_gnn_b))))'
.meas tran tdec_5mv_ns  param='1e9 * max(max(thi_5mv_a, thi_5mv_b), max(tlo_5mv_a, tlo_5mv_b))'
.meas tran th_hi_mv     param='1e3 * th_hi_v'
.meas tran th_lo_mv     param='1e3 * th_lo_v'

.tran 0.5n 1.8u
.save v(clk_pin) v(pp) v(pn) v(pdiff) v(dhi) v(dlo) v(xqt.xchi.sq) v(xqt.xclo.sq)
+ v(xd1t.gp_hip) v(xd1t.gn_hip) v(xd1t.gp_hin) v(xd1t.gn_hin)
+ v(xd1t.gp_lop) v(xd1t.gn_lop) v(xd1t.gp_lon) v(xd1t.gn_lon)

.end
