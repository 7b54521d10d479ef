* ==============================================================================
* clkdly.spice  Delayed clock for the retiming latches
* ==============================================================================
* clkd at 1.32, 1.91, 2.06 and 1.04 ns from the clock pin at tt, ss_cold,
* ss_hot and ff_hot (quantizer bench), 0.15 to 0.31 ns after the latest
* decision at 0.5 mV of overdrive at p. More delay would push clock to DAC at
* ss_hot towards 2.7 ns. Long-channel stages track the comparator over corners
* better than minimum ones.

.subckt clkdly clk clkd vddd vss

* ------------------------------------------------------------------ delay stages
XMn1   d1    clk   vss   vss  sg13_lv_nmos w=0.5u l=0.4u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp1   d1    clk   vddd  vddd sg13_lv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2   d2    d1    vss   vss  sg13_lv_nmos w=0.5u l=0.4u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp2   d2    d1    vddd  vddd sg13_lv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn3   d3    d2    vss   vss  sg13_lv_nmos w=0.5u l=0.4u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp3   d3    d2    vddd  vddd sg13_lv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn4   d4    d3    vss   vss  sg13_lv_nmos w=0.5u l=0.4u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp4   d4    d3    vddd  vddd sg13_lv_pmos w=1u   l=0.4u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCd1   d1    vss   cparasitic c=6f
XCd2   d2    vss   cparasitic c=6f
XCd3   d3    vss   cparasitic c=6f
XCd4   d4    vss   cparasitic c=3f

* ------------------------------------------------------------------ output buffer
XMo1   o1    d4    vss   vss  sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
XMo2   o1    d4    vddd  vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
XMo3   clkd  o1    vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMo4   clkd  o1    vddd  vddd sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCo    clkd  vss   cparasitic c=5f

.ends clkdly
