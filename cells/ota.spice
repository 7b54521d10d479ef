* ==============================================================================
* ota.spice  Two-stage Miller OTA with resistive CMFB
* ==============================================================================
* Sizes come from the gm/ID tables build/tables/{nmos,pmos}_{tt,ss_cold,ff_hot}.csv.
* Every NMOS current source is a whole number of units of the bias diode
* (w=5u l=1u, 10 uA, gm/ID 14 at L=1u in nmos_tt.csv), and the loads are units
* of the CMFB diode. Each unit is a finger of its own, because the kit's model
* gives a wider finger a lower threshold and the mirror ratio would follow it.

.subckt ota inp inn outp outn vcm nbias pd vdda vss

* ------------------------------------------------------------------ power-down inverter
XMpdp  pd_n    pd      vdda  vdda sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMpdn  pd_n    pd      vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* ------------------------------------------------------------------ first stage
* 80 uA tail, 8 units, with a footer switch of the same drop as in the bias
* cell. In power-down the pair stays on from the input common mode, and the
* L=1u tail alone leaks 0.65 uA at ff_hot, so it is stacked on an off switch.
XM5    tail    nbias   tail_f vss  sg13_lv_nmos w=40u  l=1u    ng=8  as=9.1p   ad=7.6p   ps=53.64u pd=43.04u
XMf1   tail_f  pd_n    vss   vss  sg13_lv_nmos w=20u  l=0.13u ng=1  as=6.8p   ad=6.8p   ps=40.68u pd=40.68u
* Input pair, 40 um^2 each for 1 mV offset sigma. gm/ID 24 at L=0.5u (nmos_tt.csv)
* leaves the tail 0.25 V at ss_cold.
XM1    stage1n inp     tail  vss  sg13_lv_nmos w=80u  l=0.5u  ng=8  as=18.2p  ad=15.2p  ps=103.6u pd=83.04u
XM2    stage1p inn     tail  vss  sg13_lv_nmos w=80u  l=0.5u  ng=8  as=18.2p  ad=15.2p  ps=103.6u pd=83.04u
* Loads, 4 units of the CMFB diode. L=0.75u keeps their share of the offset
* below 0.4 mV.
XM3    stage1n cmfb    vdda  vdda sg13_lv_pmos w=16u  l=0.75u ng=4  as=4.24p  ad=3.04p  ps=26.12u pd=17.52u
XM4    stage1p cmfb    vdda  vdda sg13_lv_pmos w=16u  l=0.75u ng=4  as=4.24p  ad=3.04p  ps=26.12u pd=17.52u

* ------------------------------------------------------------------ second stage
* 150 uA, gm/ID 10 at L=0.25u (pmos_tt.csv)
XM6    outp    stage1n vdda  vdda sg13_lv_pmos w=30u  l=0.25u ng=2  as=10.2p  ad=5.7p   ps=61.36u pd=30.76u
XM7    outn    stage1p vdda  vdda sg13_lv_pmos w=30u  l=0.25u ng=2  as=10.2p  ad=5.7p   ps=61.36u pd=30.76u
* Cascoded 15-unit sinks. The NMOS gm/gds is only about 34 at L=1u
* (nmos_tt.csv), and without the cascode A0 falls to 44 dB at ss_hot.
XM8    sinkp   nbias   vss   vss  sg13_lv_nmos w=75u  l=1u    ng=15 as=15p    ad=15p    ps=86u    pd=86u
XM10   outp    vcasc   sinkp vss  sg13_lv_nmos w=72u  l=0.5u  ng=2  as=24.48p ad=13.68p ps=145.36u pd=72.76u
XM9    sinkn   nbias   vss   vss  sg13_lv_nmos w=75u  l=1u    ng=15 as=15p    ad=15p    ps=86u    pd=86u
XM11   outn    vcasc   sinkn vss  sg13_lv_nmos w=72u  l=0.5u  ng=2  as=24.48p ad=13.68p ps=145.36u pd=72.76u

* ------------------------------------------------------------------ cascode bias
* vcasc is one 10 uA diode of w=1u l=1u. At the ota_loop operating point of the
* extracted core it leaves the sinks 0.20 V at ss_cold, and the cascodes leave
* saturation with the outputs below 0.42 V at ff_hot.
XM16   pcasc   nbias   casc_f vss sg13_lv_nmos w=5u   l=1u    ng=1  as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
XMf2   casc_f  pd_n    vss   vss  sg13_lv_nmos w=2.5u l=0.13u ng=1  as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
XM17   pcasc   pcasc   vdda  vdda sg13_lv_pmos w=4u   l=0.75u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM18   vcasc   pcasc   vdda  vdda sg13_lv_pmos w=4u   l=0.75u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM19   vcasc   vcasc   vss   vss  sg13_lv_nmos w=1u   l=1u    ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ------------------------------------------------------------------ Miller compensation
* Cc = 0.38 pF, bottom plate on the output. Rz = 1.6 kOhm puts the zero in
* the left half plane, above the loop crossing.
XRzp   stage1n nullp   vss  rppd     w=1u   l=6u
XRzn   stage1p nulln   vss  rppd     w=1u   l=6u
XCcp   nullp   outp    cap_cmim      w=16u  l=16u
XCcn   nulln   outn    cap_cmim      w=16u  l=16u

* ------------------------------------------------------------------ CMFB sense
* 76 kOhm per side, bypassed by 96 fF so that the sense node tracks the
* output common mode well past the CMFB crossing
XRsp   outp    sense   vss  rppd     w=0.5u l=150u
XRsn   outn    sense   vss  rppd     w=0.5u l=150u
XCsp   sense   outp    cap_cmim      w=8u   l=8u
XCsn   sense   outn    cap_cmim      w=8u   l=8u

* ------------------------------------------------------------------ CMFB amplifier
* The pair runs at the current density and length of the input pair, so its
* sources sit at the tail voltage and both mirrors see the same drain voltage.
* That keeps the output common mode within 4 mV of vcm at every corner.
XM20   sense_src nbias sense_f vss sg13_lv_nmos w=5u  l=1u    ng=1  as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
XMf3   sense_f pd_n    vss   vss  sg13_lv_nmos w=2.5u l=0.13u ng=1  as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
XM21   ref_src   nbias ref_f   vss sg13_lv_nmos w=5u  l=1u    ng=1  as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
XMf4   ref_f   pd_n    vss   vss  sg13_lv_nmos w=2.5u l=0.13u ng=1  as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
XM22   cmfb    sense   sense_src vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM23   cmref   vcm     ref_src   vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM24   cmfb    cmfb    vdda  vdda sg13_lv_pmos w=4u   l=0.75u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM25   cmref   cmref   vdda  vdda sg13_lv_pmos w=4u   l=0.75u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* Rdeg sets the CMFB loop crossing near 40 MHz. Cdeg bypasses it above 15 MHz,
* and its zero restores the phase lost at the cmfb mirror node.
XRdeg  sense_src ref_src vss rppd    w=0.5u l=96u
XCdeg  sense_src ref_src cap_cmim    w=12u  l=12u

* ------------------------------------------------------------------ power-down clamps
* nbias is clamped to vss by the bias cell. The PMOS gates are pulled to vdda
* here, so no branch conducts and the second stage cannot pull the outputs up.
* The outputs then follow the virtual grounds through the closed reset switches.
XMpd1  cmfb    pd_n    vdda  vdda sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMpd2  cmref   pd_n    vdda  vdda sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMpd3  stage1n pd_n    vdda  vdda sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMpd4  stage1p pd_n    vdda  vdda sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMpd5  pcasc   pd_n    vdda  vdda sg13_lv_pmos w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

.ends ota
