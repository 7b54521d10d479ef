* ==============================================================================
* clkdly.spice  Delayed clock for the retiming latches
* ==============================================================================
* The delay stages are two-high stacks of minimum-length devices, because their
* delay moves with temperature as little as the comparator decision does. The
* long-channel stages of the first cut were 0.18 ns slower at ss_hot than at
* ss_cold, and clock to DAC at ss_hot carried all of it. The fourth stage is a
* plain inverter, which sets clkd 0.11 to 0.16 ns after the latest decision at
* 0.5 mV of overdrive at p at ss (model bench, extracted).

.subckt clkdly clk clkd vddd vss

* ------------------------------------------------------------------ delay stages
XMn1a  d1    clk   n1    vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMn1b  n1    clk   vss   vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMp1a  d1    clk   p1    vddd sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMp1b  p1    clk   vddd  vddd sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn2a  d2    d1    n2    vss  sg13_lv_nmos w=1.1u  l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMn2b  n2    d1    vss   vss  sg13_lv_nmos w=1.1u  l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMp2a  d2    d1    p2    vddd sg13_lv_pmos w=2.2u  l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XMp2b  p2    d1    vddd  vddd sg13_lv_pmos w=2.2u  l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XMn3a  d3    d2    n3    vss  sg13_lv_nmos w=1.1u  l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMn3b  n3    d2    vss   vss  sg13_lv_nmos w=1.1u  l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMp3a  d3    d2    p3    vddd sg13_lv_pmos w=2.2u  l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XMp3b  p3    d2    vddd  vddd sg13_lv_pmos w=2.2u  l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XMn4   d4    d3    vss   vss  sg13_lv_nmos w=1.1u  l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
XMp4   d4    d3    vddd  vddd sg13_lv_pmos w=2.2u  l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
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
