prawakesigma wake: power-down release to the first valid code
* ==============================================================================
* wake.sp  Whole modulator waking from power-down
* ==============================================================================

.include modulator.spice
.include ../build/wake_seq.spice

* ------------------------------------------------------------------ stimulus
Vsp     sp      0  0.6
Vsn     sn      0  0.6
* 64 MHz, 100 ps edges, first rising edge at 5 ns
Vclk    clk_src 0  pulse(0 {vddd} 5n 100p 100p 7.7125n 15.625n)
Vpd     pd_src  0  pwl(0 {vddd} 200n {vddd} 201n 0)

* The wake figures are times and settled levels, so this deck runs at reltol 1e-3
.option reltol=1e-3

* KLU in place of the sparse solver. At ff_hot the sparse factorisation took five
* times as long as at tt and KLU halved the run with the same time points. The
* whole-modulator decks hold no .noise, which KLU breaks.
.options klu
.tran 1n 2.8u
.save v(clk) v(pd) v(valid) v(d_hi) v(d_lo) i(vvdda) v(xdut.xp) v(xdut.xn) v(xdut.thp) v(xdut.thn) v(xdut.vcm) v(xdut.rst)

.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(clk) v(pd) v(valid) v(d_hi) v(d_lo) i(vvdda) v(xdut.xp) v(xdut.xn) v(xdut.thp) v(xdut.thn) v(xdut.vcm) v(xdut.rst)
.endc
