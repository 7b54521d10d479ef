prawakesigma idle: power-down current with the clock running
* ==============================================================================
* idle.sp  Whole modulator held in power-down
* ==============================================================================

.include modulator.spice
.include ../build/wake_seq.spice

* ------------------------------------------------------------------ stimulus
* The clock runs until 1.5 us and is then stopped low, to separate what the
* raw clock pin costs from leakage.
Vsp     sp      0  0.6
Vsn     sn      0  0.6
Vpd     pd_src  0  {vddd}
Vclk    clk_src 0  pulse(0 {vddd} 5n 100p 100p 7.7125n 15.625n 96)

* KLU in place of the sparse solver. At ff_hot the sparse factorisation took five
* times as long as at tt and KLU halved the run with the same time points. The
* whole-modulator decks hold no .noise, which KLU breaks.
.options klu
.tran 1n 2.5u
.save v(clk) v(ibias) i(vvdda) i(vvddd) i(vbsup) i(vrefp) i(vrefn)

* ------------------------------------------------------------------ clock running
.meas tran idd_a    avg i(vvdda) from=0.5u to=1.5u
.meas tran idd_d    avg i(vvddd) from=0.5u to=1.5u
.meas tran idd_bias avg i(vbsup) from=0.5u to=1.5u
.meas tran i_refp   avg i(vrefp) from=0.5u to=1.5u
.meas tran i_refn   avg i(vrefn) from=0.5u to=1.5u
.meas tran v_ibias  avg v(ibias) from=0.5u to=1.5u

* ------------------------------------------------------------------ clock stopped
.meas tran idd_d_stopped avg i(vvddd) from=1.7u to=2.5u

.meas tran pd_current_ua     param='-(idd_a + idd_d + idd_bias) * 1e6'
.meas tran vdda_ua           param='-idd_a * 1e6'
.meas tran vddd_ua           param='-idd_d * 1e6'
.meas tran vddd_stopped_ua   param='-idd_d_stopped * 1e6'
.meas tran bias_source_ua    param='-idd_bias * 1e6'
.meas tran vrefp_ua          param='-i_refp * 1e6'
.meas tran vrefn_ua          param='-i_refn * 1e6'
.meas tran ibias_pin_v       param='v_ibias'
