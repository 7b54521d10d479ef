prawakesigma tone_probe: tone run with the loop's inner nodes saved
* ==============================================================================
* tone_probe.sp  Whole modulator tone with DAC1 and loop nodes saved
* ==============================================================================

.include ../benches/modulator.spice

* The sequencer is its event-driven model, as in the tone deck
.include ../build/wake_seq_model.spice

* ------------------------------------------------------------------ stimulus
Vsp     sp      0  sin(0.6  0.125 125k 0 0 0)
Vsn     sn      0  sin(0.6 -0.125 125k 0 0 0)
Vclk    clk_src 0  pulse(0 {vddd} 5n 100p 100p 7.7125n 15.625n)
Vpd     pd_src  0  pwl(0 {vddd} 50n {vddd} 51n 0)

* KLU in place of the sparse solver. At ff_hot the sparse factorisation took five
* times as long as at tt and KLU halved the run with the same time points. The
* whole-modulator decks hold no .noise, which KLU breaks.
.options klu
.tran 1n 9.4u
.save v(clk) v(d_hi) v(d_lo) v(valid) v(vrefp) v(vrefn)
+ v(xdut.vgp) v(xdut.vgn) v(xdut.xp) v(xdut.xn) v(xdut.pp) v(xdut.pn) v(xdut.thp) v(xdut.thn)
+ v(xdut.xdac1.s_hip) v(xdut.xdac1.s_hin) v(xdut.xdac1.s_lop) v(xdut.xdac1.s_lon)

.control
option reltol=3e-4
run
set wr_singlescale
set wr_vecnames
wrdata tone_probe.dat v(clk) v(d_hi) v(d_lo) v(valid) v(vrefp) v(vrefn) v(xdut.vgp) v(xdut.vgn)
+ v(xdut.xp) v(xdut.xn) v(xdut.pp) v(xdut.pn) v(xdut.thp) v(xdut.thn)
+ v(xdut.xdac1.s_hip) v(xdut.xdac1.s_hin) v(xdut.xdac1.s_lop) v(xdut.xdac1.s_lon)
.endc
