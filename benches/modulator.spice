* ==============================================================================
* modulator.spice  Whole-modulator bench surroundings
* ==============================================================================
* Shared by the whole-modulator decks, which add the sequencer, the input
* sources vsp and vsn (0.6 V common mode), clk_src, pd_src and the analysis.

.include ../cells/dsm.spice
.include ../cells/quantizer.spice
.include fixture.spice

* ------------------------------------------------------------------ supplies
Vvdda   vdda    0  {vdd}
Vvddd   vddd    0  {vddd}
Vbsup   vbsup   0  {vdd}

* ------------------------------------------------------------------ bench reference
Vrefp   refp_src 0 0.85
Vrefn   refn_src 0 0.35
Rrefp   refp_src vrefp 2
Rrefn   refn_src vrefn 2

* ------------------------------------------------------------------ clock and power-down
Rclk    clk_src clk 50
Rpd     pd_src  pd  100

* ------------------------------------------------------------------ input, 1 kOhm source
Rsp     sp      inp 1k
Rsn     sn      inn 1k

* ------------------------------------------------------------------ platform bias
Xibias  ibias   pd  vbsup 0 bench_bias

* ------------------------------------------------------------------ macro and pin loads
Xdut    inp inn vrefp vrefn ibias clk pd d_hi d_lo valid vdda vddd 0 dsm
Cdhi    d_hi    0  20f
Cdlo    d_lo    0  20f
Cvalid  valid   0  20f
