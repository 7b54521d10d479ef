* ==============================================================================
* int1_rc.spice  First integrator input resistors, C1 and reset
* ==============================================================================
* Values from scripts/loop_design.py --centre (time constants 10% slow, wu1 Ts = 0.91).
* MIM top plate (PLUS) on the virtual ground, so the bottom-plate load sits on the
* OTA output, where it costs phase margin the least.

.subckt int1_rc inp inn vgp vgn outp outn rst vdda vss

* ------------------------------------------------------------------ input resistors
* 19 kOhm on chip plus the 1 kOhm source gives Rin = 20 kOhm
XRinp  inp  vgp  vss rppd w=2u l=146.32u
XRinn  inn  vgn  vss rppd w=2u l=146.32u

* ------------------------------------------------------------------ integrating caps
* C1 = 0.86 pF, 23.92 um square
XC1p   vgp  outn cap_cmim w=24.45u l=24.45u
XC1n   vgn  outp cap_cmim w=24.45u l=24.45u

* ------------------------------------------------------------------ reset switches
* Transmission gates across C1. Minimum length keeps the junction load on the
* virtual ground to a few fF.
XMrstb rstb rst  vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrsta rstb rst  vss  vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMspn  vgp  rst  outn vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMspp  vgp  rstb outn vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsnn  vgn  rst  outp vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsnp  vgn  rstb outp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends int1_rc
