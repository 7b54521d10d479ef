* ==============================================================================
* passive.spice  Passive integrator R3, R4, C3 and reset
* ==============================================================================
* Values from scripts/loop_design.py --centre on data/corner_blocks.csv, fitted for
* 1.9 ns of excess loop delay with the load at p and the DAC2 lag of tt, k1 at 0.65 of
* the (1 - z^-1)^2 value and time constants 1.15 times the fit, no resonator.

.subckt passive xp xn pp pn rst vdda vss

* ------------------------------------------------------------------ R3
XR3p   xp   pp   vss rppd w=2u l=308.35u
XR3n   xn   pn   vss rppd w=2u l=308.35u

* ------------------------------------------------------------------ R4 and floating C3
* C3 = 3.86 pF is split in two MIMs of opposite sense, so that both sides carry
* the same bottom-plate load.
XR4p   pp   zp   vss rppd w=2u l=13.00u
XR4n   pn   zn   vss rppd w=2u l=13.00u
XC3a   zp   zn   cap_cmim w=35.88u l=35.88u
XC3b   zn   zp   cap_cmim w=35.88u l=35.88u
XCBzp  zp   vss  cparasitic c=213f
XCBzn  zn   vss  cparasitic c=213f

* ------------------------------------------------------------------ common-mode caps at p
* 150 fF per side. The preamplifier keeps the comparator kickback off p, so
* these only hold the common mode of p, and the rest of the 0.5 pF budget at p
* is left to the preamplifier input pair.
XCMp   pp   vss  cap_cmim w=10u l=10u
XCMn   pn   vss  cap_cmim w=10u l=10u

* ------------------------------------------------------------------ reset switch
XMrstb rstb rst  vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrsta rstb rst  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsn   pp   rst  pn   vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsp   pp   rstb pn   vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------ wire loads
XCWp   pp   vss  cparasitic c=10f
XCWn   pn   vss  cparasitic c=10f
XCWr   rstb vss  cparasitic c=2f

.ends passive
