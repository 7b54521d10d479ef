prawakesigma quantizer: clock to DAC delay, decision times, retiming margin and thresholds
* ==============================================================================
* quantizer.sp  Quantizer timing and thresholds from a servo on p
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

* The sequencer's clock gate is the other load on the gated clock
Xseqclk  seq_gclk  clk      0    vddd 0 sg13g2_lgcp_1

* ==============================================================================
* Timing section: overdrives from a servo on the threshold
* ==============================================================================
* The quantizer sees p2 through 2.8 kohm and 300 fF, and thresholds of
* +-11 mV from bench sources. For each comparator in turn a servo moves p2 by
* halving steps until it sits on the rising threshold, and then on the falling
* one, of that comparator with its own mismatch. Every trial follows a far
* decision of the other sign, so each direction is searched with the memory
* it has in the loop. The overdrives of each direction are added to its own
* held threshold, again after a far decision of the other sign, and every
* step is applied 8.6 ns ahead of its clock edge, so the preamplifiers have
* settled from the previous one.
Vwin     win       0  pulse(0 1 9.5n 100p 100p 1.9n 15.625n)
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
Xd1t     dhi2 dlo2 pd vrefp vrefn vgn2 vgp2 vddd 0
+        t_gp_hip t_gn_hip t_gp_hin t_gn_hin t_gp_lop t_gn_lop t_gp_lon t_gn_lon dac1
Xd2t     t_gp_hip t_gn_hip t_gp_hin t_gn_hin t_gp_lop t_gn_lop t_gp_lon t_gn_lon
+        vrefp vrefn pn3 pp3 vddd 0 dac2
Vvg      vg_src    0  0.6
Xpass2   vg_src vg_src pp3 pn3 0 vdda 0 passive
Rvgp2    vg_src    vgp2  20k
Rvgn2    vg_src    vgn2  20k
Cbuf3    dhi2 0 10f
Cbuf4    dlo2 0 10f

* ------------------------------------------------------------------------------
* Servo steps, offsets, measures and the analysis
* ------------------------------------------------------------------------------
* Decisions are taken at the SR latch output, the DAC edges at each switch gate
* of dac1 and the retiming edge at clkd, all from the 50% point of the clock
* pin. Suffix a is a rising decision, b a falling one.
.include ../build/quantizer_servo.spice

.save v(clk_pin) v(sv) v(xqt.clkd) v(xqt.xchi.sq) v(xqt.xclo.sq) v(xqt.xchi.sqb) v(xqt.xclo.sqb)
+ v(t_gp_hip) v(t_gn_hip) v(t_gp_hin) v(t_gn_hin)
+ v(t_gp_lop) v(t_gn_lop) v(t_gp_lon) v(t_gn_lon)

.end
