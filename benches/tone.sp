prawakesigma tone: 125 kHz at -6 dBFS, 512 codes
* ==============================================================================
* tone.sp  Whole modulator digitising a tone
* ==============================================================================

.include modulator.spice

* The sequencer is its event-driven model, as in the dc deck. The deck keeps
* the reltol of 3e-4 from the configuration, because one 512-code record
* moves by several dB with the simulator's tolerance.
.include ../build/wake_seq_model.spice

* ------------------------------------------------------------------ stimulus
* 0.125 V per side is 0.25 V differential peak, -6 dBFS of the 0.5 V full scale
Vsp     sp      0  sin(0.6  0.125 125k 0 0 0)
Vsn     sn      0  sin(0.6 -0.125 125k 0 0 0)
* 64 MHz, 100 ps edges, first rising edge at 5 ns
Vclk    clk_src 0  pulse(0 {vddd} 5n 100p 100p 7.7125n 15.625n)
Vpd     pd_src  0  pwl(0 {vddd} 50n {vddd} 51n 0)

* KLU in place of the sparse solver. At ff_hot the sparse factorisation took five
* times as long as at tt and KLU halved the run with the same time points. The
* whole-modulator decks hold no .noise, which KLU breaks.
.options klu
* The last code is read near 9.08 us, as in the dc deck.
.tran 1n 9.15u
.save v(clk) v(d_hi) v(d_lo) v(valid) i(vvdda) i(vvddd) i(vbsup) i(vrefp) i(vrefn)

.control
run
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(clk) v(d_hi) v(d_lo) v(valid) i(vvdda) i(vvddd) i(vbsup) i(vrefp) i(vrefn)
.endc
