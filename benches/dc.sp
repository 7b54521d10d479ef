prawakesigma dc: mean of 512 codes at +0.25 FS
* ==============================================================================
* dc.sp  Whole modulator with a DC input
* ==============================================================================

.include modulator.spice

* The sequencer is its event-driven model here, since it is static once valid
* has risen and its kit cells cost a tenth of the run. The wake and idle decks,
* which measure it, simulate it on transistors.
.include ../build/wake_seq_model.spice

* ------------------------------------------------------------------ stimulus
* 62.5 mV per side is 0.125 V differential, +0.25 FS
Vsp     sp      0  0.6625
Vsn     sn      0  0.5375
* 64 MHz, 100 ps edges, first rising edge at 5 ns
Vclk    clk_src 0  pulse(0 {vddd} 5n 100p 100p 7.7125n 15.625n)
Vpd     pd_src  0  pwl(0 {vddd} 50n {vddd} 51n 0)

* The mean of 512 codes is the figure, so this deck runs at reltol 1e-3, which
* takes a third fewer time points than the 3e-4 of the other decks. The last
* code is read near 9.08 us.
.option reltol=1e-3

* KLU in place of the sparse solver. At ff_hot the sparse factorisation took five
* times as long as at tt and KLU halved the run with the same time points. The
* whole-modulator decks hold no .noise, which KLU breaks.
.options klu
.tran 1n 9.15u
.save v(clk) v(d_hi) v(d_lo) v(valid)

.control
run
set wr_singlescale
set wr_vecnames
wrdata dc.dat v(clk) v(d_hi) v(d_lo) v(valid)
.endc
