* ==============================================================================
* bias.spice  Bias diode with power-down switch and clamp
* ==============================================================================
* The 10 uA bench current sets nbias directly. There is no self-biased loop, so
* there is no zero-current state and no start-up circuit.

.subckt bias ibias pd nbias vdda vss

* ------------------------------------------------------------------ power-down inverter
XMpdp  pd_n   pd     vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMpdn  pd_n   pd     vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* ------------------------------------------------------------------ series switch
* Opens in power-down, so the gated bench source has no path to vss and its
* pin floats up (design-review finding R6). 32 mV drop at 10 uA, ss_cold.
XMsw   ibias  pd_n   nbias vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ------------------------------------------------------------------ reference diode
* Unit of every NMOS mirror in the ota, w=5u l=1u at 10 uA. gm/ID 14 at L=1u
* (build/tables/nmos_tt.csv), vdsat 0.14 V. The footer
* matches the power-down footers of the ota current sources, 2.5u of switch
* width per 10 uA.
XMd    nbias  nbias  foot vss  sg13_lv_nmos w=5u   l=1u    ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
XMf    foot   pd_n   vss  vss  sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u

* ------------------------------------------------------------------ power-down clamp
XMcl   nbias  pd     vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ------------------------------------------------------------------ wire loads
XCW1   nbias  vss    cparasitic c=10f
XCW2   pd_n   vss    cparasitic c=2f

.ends bias
