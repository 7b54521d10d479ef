* ==============================================================================
* qref.spice  Threshold and common-mode ladder
* ==============================================================================

.subckt qref vrefp vrefn thp thn vcm pd vdda vss

* ------------------------------------------------------------------------------
* Power-down switches
* ------------------------------------------------------------------------------
XMPDN   pdb pd vss vss           sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPDP   pdb pd vdda vdda         sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMST    top pd vrefp vdda        sg13_lv_pmos w=32u l=0.13u ng=8 as=6.44p ad=6.08p ps=47.36u pd=39.04u
XMSB    bot pdb vrefn vss        sg13_lv_nmos w=16u l=0.13u ng=4 as=3.52p ad=3.04p ps=20.96u pd=17.52u

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------
* About 10 uA from vrefp to vrefn. The taps then see about 12 kOhm, and
* recover from comparator kickback within a clock period. The outer lengths
* differ slightly to balance the two switch resistances. Behind the
* preamplifiers the comparators decide 22 to 36% outside the tap voltage
* (quantizer bench, servo thresholds at tt, ss_hot and ss_cold), so the taps
* sit about 8.4 mV apart to put the thresholds at p near plus and minus 11 mV.
XRT     top   thp   vss rppd w=4u l=376.45u
XRMP    thp   mid   vss rppd w=4u l=6.35u
XRMN    mid   thn   vss rppd w=4u l=6.35u
XRB     thn   bot   vss rppd w=4u l=376.65u

* ------------------------------------------------------------------------------
* vcm filter
* ------------------------------------------------------------------------------
* Comparator kickback moves the common mode of the threshold taps by about
* 36 mV at each clock edge. 100 kOhm and 1 pF keep that off the CMFB reference
* of the ota, which draws no current from vcm.
XRF     mid   vcm   vss rppd w=0.5u l=193u

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* 300 fF on each tap, matched by the common-mode caps at p
XCTP    thp   vss cap_cmim w=14.14u l=14.14u
XCTN    thn   vss cap_cmim w=14.14u l=14.14u
XCVCM   vcm   vss cap_cmim w=26u l=26u

* wire loads
XCPTHP  thp   vss cparasitic c=5f
XCPTHN  thn   vss cparasitic c=5f
XCPVCM  vcm   vss cparasitic c=5f
XCPMID  mid   vss cparasitic c=3f
XCPTOP  top   vss cparasitic c=3f
XCPBOT  bot   vss cparasitic c=3f

.ends qref
