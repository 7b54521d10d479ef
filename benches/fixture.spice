* ==============================================================================
* fixture.spice  Bench models of the platform around the macro
* ==============================================================================

* ------------------------------------------------------------------ bias source
* The platform's 10 uA source: a PMOS mirror from vdda, gated by pd. In power-down
* the mirror gate is pulled to vdda, so only leakage reaches the pin.
.subckt bench_bias out pd vdda vss
Bref   gate vss  i = '10u / (1 + exp((v(pd) - 0.5 * v(vdda)) / 0.02))'
Eoff   pdb  vss  vdda pd 1
XMref  gate gate vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMout  out  gate vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMoff  gate pdb  vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bench_bias
