* ==============================================================================
* dsm.spice  prawakesigma modulator top level
* ==============================================================================
* Netlist level above the leaf cells; decks include it together with
* cells/quantizer.spice and the synthesised sequencer, on kit cells
* (build/wake_seq.spice) or as its event-driven model (build/wake_seq_model.spice).

.subckt dsm inp inn vrefp vrefn ibias clk pd d_hi d_lo valid vdda vddd vss

* ------------------------------------------------------------------ clock gate
* Plain and2 at the raw pin, nothing ahead of it, so that nothing toggles in
* power-down.
Xpdinv   pdn   pd    vddd vss sg13g2_inv_1
Xclkgate clkg  clk   pdn  vddd vss sg13g2_and2_1

* ------------------------------------------------------------------ sequencer
Xseq     clkg  pd    rst  valid vddd vss wake_seq

* ------------------------------------------------------------------ bias and references
Xbias    ibias pd    nbias vdda vss bias
Xqref    vrefp vrefn thp  thn  vcm  pd   vdda vss qref

* ------------------------------------------------------------------ first integrator
Xint1    inp   inn   vgp  vgn  xp   xn   rst  vdda vss int1_rc
Xota     vgp   vgn   xp   xn   vcm  nbias pd  vdda vss ota
Xdac1    qhi   qlo   pd   vrefp vrefn vgn vgp vddd vss
+        gp_hip gn_hip gp_hin gn_hin gp_lop gn_lop gp_lon gn_lon dac1

* ------------------------------------------------------------------ passive integrator
Xpass    xp    xn    pp   pn   rst  vdda vss passive
Xdac2    gp_hip gn_hip gp_hin gn_hin gp_lop gn_lop gp_lon gn_lon
+        vrefp vrefn pn  pp  vddd vss dac2

* ------------------------------------------------------------------ quantizer
Xquant   clkg  pd    pp   pn   thp  thn  nbias qhi  qlo  vdda vddd vss quantizer

* ------------------------------------------------------------------ output drivers
Xbufhi   d_hi  qhi   vddd vss sg13g2_buf_1
Xbuflo   d_lo  qlo   vddd vss sg13g2_buf_1

.ends dsm
