* ==============================================================================
* preamp.spice  Resistor-loaded preamplifier ahead of the comparators
* ==============================================================================
* The instance on p keeps the default pair, whose offset moves both thresholds
* together. The replica on the threshold taps takes a pair of the same W/L and
* 28.8 times the area, so both run at the same current density and gain.

.subckt preamp inp inn outp outn nbias pd vdda vss wpair=20u lpair=1u ngpair=2

* ------------------------------------------------------------------ power-down inverter
XMpdp  pd_n    pd      vdda  vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMpdn  pd_n    pd      vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* ------------------------------------------------------------------ tail
* 80 uA, 8 units of the bias diode, with the footer of the ota tail. In
* power-down the footer opens and the outputs rest at vdda.
XMt    tail    nbias   tail_f vss sg13_lv_nmos w=40u  l=1u    ng=8 as=9.1p   ad=7.6p   ps=53.64u pd=43.04u
XMf    tail_f  pd_n    vss   vss  sg13_lv_nmos w=20u  l=0.13u ng=2 as=6.8p   ad=3.8p   ps=41.36u pd=20.76u

* ------------------------------------------------------------------ input pair
* 40 uA a side at W/L = 20 gives gm/ID near 14 (nmos_tt.csv, L = 1u). The pair
* width and length are parameters so that the replica keeps this density.
XM1    outn    inp     tail  vss  sg13_lv_nmos w={wpair} l={lpair} ng={ngpair}
+ as={wpair*0.24e-6} ad={wpair*0.19e-6} ps={2*wpair+ngpair*0.96e-6} pd={wpair+ngpair*0.38e-6}
XM2    outp    inn     tail  vss  sg13_lv_nmos w={wpair} l={lpair} ng={ngpair}
+ as={wpair*0.24e-6} ad={wpair*0.19e-6} ps={2*wpair+ngpair*0.96e-6} pd={wpair+ngpair*0.38e-6}

* ------------------------------------------------------------------ loads
* 10.5 kOhm drops 0.42 V at 40 uA, 0.46 V with slow resistors, which leaves
* the StrongARM pairs at 0.62 V of common mode at 1.08 V. Gain about 5.
* Each load is three segments in series, as drawn, 10.46 kOhm at tt as was the
* 32-unit chain. rppd mismatch scales with area: an .op over seeds 1 to 40 of
* res_typ_mismatch gave 0.15% for one load and 0.20% for the pair difference,
* against 0.14% and 0.18% for the chain, about 0.14 mV at the input
* (prawakesigma whole-modulator run time, section 15).
XRLp1  vdda    lp1     vss  rppd  w=2u l=26.72u
XRLp2  lp1     lp2     vss  rppd  w=2u l=26.72u
XRLp3  lp2     outp    vss  rppd  w=2u l=26.72u
XRLn1  vdda    ln1     vss  rppd  w=2u l=26.72u
XRLn2  ln1     ln2     vss  rppd  w=2u l=26.72u
XRLn3  ln2     outn    vss  rppd  w=2u l=26.72u

* ------------------------------------------------------------------ wire loads
XCWp   outp    vss     cparasitic c=10f
XCWn   outn    vss     cparasitic c=10f
XCWt   tail    vss     cparasitic c=5f

.ends preamp
