prawakesigma dc: mean of 512 codes at +0.25 FS
* ==============================================================================
* dc.sp  Whole modulator with a DC input
* ==============================================================================

.include modulator.spice

* ------------------------------------------------------------------ stimulus
* 62.5 mV per side is 0.125 V differential, +0.25 FS
Vsp     sp      0  0.6625
Vsn     sn      0  0.5375
* 64 MHz, 100 ps edges, first rising edge at 5 ns
Vclk    clk_src 0  pulse(0 {vddd} 5n 100p 100p 7.7125n 15.625n)
Vpd     pd_src  0  pwl(0 {vddd} 50n {vddd} 51n 0)

.tran 1n 9.4u
.save v(clk) v(d_hi) v(d_lo) v(valid)

.control
run
set wr_singlescale
set wr_vecnames
wrdata dc.dat v(clk) v(d_hi) v(d_lo) v(valid)
.endc
