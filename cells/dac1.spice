* ==============================================================================
* dac1.spice  NRZ tri-level resistive DAC into the virtual ground
* ==============================================================================

.subckt dac1 hi lo pd vrefp vrefn outp outn vddd vss
+ gp_hip gn_hip gp_hin gn_hin gp_lop gn_lop gp_lon gn_lon

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* Each switch pair has its own gate pair, so pd can open both switches. The
* input inverters drive the n-side gate pairs and sit on the clock to DAC path,
* so they are twice the minimum size. The gate pairs are ports: they also
* drive the switches of dac2, which has no drivers of its own, so both DACs
* switch on the same gate edges; dac2 adds 2 um of gate to each p gate and
* 1 um to each n gate.
XMPDN   pdb pd vss vss           sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPDP   pdb pd vddd vddd         sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIHIN  hib hi vss vss           sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMIHIP  hib hi vddd vddd         sg13_lv_pmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
XMILON  lob lo vss vss           sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMILOP  lob lo vddd vddd         sg13_lv_pmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u
* unit hi, side p
XMNGHIPPA ghippm hi vss vss        sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNGHIPPB gp_hip pdb ghippm vss    sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPGHIPPA gp_hip hi vddd vddd      sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPGHIPPB gp_hip pdb vddd vddd     sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPGHIPNA ghipnm pd vddd vddd      sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPGHIPNB gn_hip hi ghipnm vddd    sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNGHIPNA gn_hip hi vss vss        sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMNGHIPNB gn_hip pd vss vss        sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* unit hi, side n
XMNGHINPA ghinpm hib vss vss       sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNGHINPB gp_hin pdb ghinpm vss    sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPGHINPA gp_hin hib vddd vddd     sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPGHINPB gp_hin pdb vddd vddd     sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPGHINNA ghinnm pd vddd vddd      sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPGHINNB gn_hin hib ghinnm vddd   sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNGHINNA gn_hin hib vss vss       sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMNGHINNB gn_hin pd vss vss        sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* unit lo, side p
XMNGLOPPA gloppm lo vss vss        sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNGLOPPB gp_lop pdb gloppm vss    sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPGLOPPA gp_lop lo vddd vddd      sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPGLOPPB gp_lop pdb vddd vddd     sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPGLOPNA glopnm pd vddd vddd      sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPGLOPNB gn_lop lo glopnm vddd    sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNGLOPNA gn_lop lo vss vss        sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMNGLOPNB gn_lop pd vss vss        sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
* unit lo, side n
XMNGLONPA glonpm lob vss vss       sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNGLONPB gp_lon pdb glonpm vss    sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPGLONPA gp_lon lob vddd vddd     sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPGLONPB gp_lon pdb vddd vddd     sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPGLONNA glonnm pd vddd vddd      sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMPGLONNB gn_lon lob glonnm vddd   sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMNGLONNA gn_lon lob vss vss       sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMNGLONNB gn_lon pd vss vss        sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* Ron near 200 ohm for both references at typical
XMSHIPP s_hip gp_hip vrefp vddd  sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMSHIPN s_hip gn_hip vrefn vss   sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMSHINP s_hin gp_hin vrefp vddd  sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMSHINN s_hin gn_hin vrefn vss   sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMSLOPP s_lop gp_lop vrefp vddd  sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMSLOPN s_lop gn_lop vrefn vss   sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMSLONP s_lon gp_lon vrefp vddd  sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMSLONN s_lon gn_lon vrefn vss   sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* ------------------------------------------------------------------------------
* Unit resistors
* ------------------------------------------------------------------------------
* 40 kohm per unit with the switch. 154 um^2 of rppd holds the unit sigma near
* 0.12%, which keeps the middle level within 0.1% of FS.
XRHIP   s_hip  outp  vss rppd w=1u l=154.4u
XRHIN   s_hin  outn  vss rppd w=1u l=154.4u
XRLOP   s_lop  outp  vss rppd w=1u l=154.4u
XRLON   s_lon  outn  vss rppd w=1u l=154.4u

* wire loads
XCPHIP  s_hip  vss cparasitic c=5f
XCPHIN  s_hin  vss cparasitic c=5f
XCPLOP  s_lop  vss cparasitic c=5f
XCPLON  s_lon  vss cparasitic c=5f
XCPOP   outp  vss cparasitic c=10f
XCPON   outn  vss cparasitic c=10f

.ends dac1
