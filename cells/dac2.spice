* ==============================================================================
* dac2.spice  Low-pass switched-resistor DAC into p
* ==============================================================================

.subckt dac2 hi lo pd vrefp vrefn outp outn vddd vss

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* Each switch pair has its own gate pair, so pd can open both switches.
XMPDN   pdb pd vss vss           sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPDP   pdb pd vddd vddd         sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIHIN  hib hi vss vss           sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMIHIP  hib hi vddd vddd         sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMILON  lob lo vss vss           sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMILOP  lob lo vddd vddd         sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
* unit hi, side p
XMNGHIPPA ghippm hi vss vss        sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMNGHIPPB gp_hip pdb ghippm vss    sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPGHIPPA gp_hip hi vddd vddd      sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPGHIPPB gp_hip pdb vddd vddd     sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPGHIPNA ghipnm pd vddd vddd      sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPGHIPNB gn_hip hi ghipnm vddd    sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNGHIPNA gn_hip hi vss vss        sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMNGHIPNB gn_hip pd vss vss        sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
* unit hi, side n
XMNGHINPA ghinpm hib vss vss       sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMNGHINPB gp_hin pdb ghinpm vss    sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPGHINPA gp_hin hib vddd vddd     sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPGHINPB gp_hin pdb vddd vddd     sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPGHINNA ghinnm pd vddd vddd      sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPGHINNB gn_hin hib ghinnm vddd   sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNGHINNA gn_hin hib vss vss       sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMNGHINNB gn_hin pd vss vss        sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
* unit lo, side p
XMNGLOPPA gloppm lo vss vss        sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMNGLOPPB gp_lop pdb gloppm vss    sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPGLOPPA gp_lop lo vddd vddd      sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPGLOPPB gp_lop pdb vddd vddd     sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPGLOPNA glopnm pd vddd vddd      sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPGLOPNB gn_lop lo glopnm vddd    sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNGLOPNA gn_lop lo vss vss        sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMNGLOPNB gn_lop pd vss vss        sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
* unit lo, side n
XMNGLONPA glonpm lob vss vss       sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMNGLONPB gp_lon pdb glonpm vss    sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPGLONPA gp_lon lob vddd vddd     sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPGLONPB gp_lon pdb vddd vddd     sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMPGLONNA glonnm pd vddd vddd      sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPGLONNB gn_lon lob glonnm vddd   sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMNGLONNA gn_lon lob vss vss       sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u
XMNGLONNB gn_lon pd vss vss        sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* Ron near 2 kOhm, 0.3% of the 588 kOhm unit
XMSHIPP s_hip gp_hip vrefp vddd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSHIPN s_hip gn_hip vrefn vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSHINP s_hin gp_hin vrefp vddd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSHINN s_hin gn_hin vrefn vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSLOPP s_lop gp_lop vrefp vddd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSLOPN s_lop gn_lop vrefn vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSLONP s_lon gp_lon vrefp vddd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSLONN s_lon gn_lon vrefn vss   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Unit resistors
* ------------------------------------------------------------------------------
* 279 kohm per unit in eight segments, so the distributed RC of each unit
* shows in the response.
XRHIP1   s_hip  rhip1  vss rppd w=0.5u l=64.98u
XRHIP2   rhip1  rhip2  vss rppd w=0.5u l=64.98u
XRHIP3   rhip2  rhip3  vss rppd w=0.5u l=64.98u
XRHIP4   rhip3  rhip4  vss rppd w=0.5u l=64.98u
XRHIP5   rhip4  rhip5  vss rppd w=0.5u l=64.98u
XRHIP6   rhip5  rhip6  vss rppd w=0.5u l=64.98u
XRHIP7   rhip6  rhip7  vss rppd w=0.5u l=64.98u
XRHIP8   rhip7  outp   vss rppd w=0.5u l=64.98u
XRHIN1   s_hin  rhin1  vss rppd w=0.5u l=64.98u
XRHIN2   rhin1  rhin2  vss rppd w=0.5u l=64.98u
XRHIN3   rhin2  rhin3  vss rppd w=0.5u l=64.98u
XRHIN4   rhin3  rhin4  vss rppd w=0.5u l=64.98u
XRHIN5   rhin4  rhin5  vss rppd w=0.5u l=64.98u
XRHIN6   rhin5  rhin6  vss rppd w=0.5u l=64.98u
XRHIN7   rhin6  rhin7  vss rppd w=0.5u l=64.98u
XRHIN8   rhin7  outn   vss rppd w=0.5u l=64.98u
XRLOP1   s_lop  rlop1  vss rppd w=0.5u l=64.98u
XRLOP2   rlop1  rlop2  vss rppd w=0.5u l=64.98u
XRLOP3   rlop2  rlop3  vss rppd w=0.5u l=64.98u
XRLOP4   rlop3  rlop4  vss rppd w=0.5u l=64.98u
XRLOP5   rlop4  rlop5  vss rppd w=0.5u l=64.98u
XRLOP6   rlop5  rlop6  vss rppd w=0.5u l=64.98u
XRLOP7   rlop6  rlop7  vss rppd w=0.5u l=64.98u
XRLOP8   rlop7  outp   vss rppd w=0.5u l=64.98u
XRLON1   s_lon  rlon1  vss rppd w=0.5u l=64.98u
XRLON2   rlon1  rlon2  vss rppd w=0.5u l=64.98u
XRLON3   rlon2  rlon3  vss rppd w=0.5u l=64.98u
XRLON4   rlon3  rlon4  vss rppd w=0.5u l=64.98u
XRLON5   rlon4  rlon5  vss rppd w=0.5u l=64.98u
XRLON6   rlon5  rlon6  vss rppd w=0.5u l=64.98u
XRLON7   rlon6  rlon7  vss rppd w=0.5u l=64.98u
XRLON8   rlon7  outn   vss rppd w=0.5u l=64.98u

* wire loads
XCPHIP  s_hip  vss cparasitic c=5f
XCPHIN  s_hin  vss cparasitic c=5f
XCPLOP  s_lop  vss cparasitic c=5f
XCPLON  s_lon  vss cparasitic c=5f
XCPOP   outp  vss cparasitic c=10f
XCPON   outn  vss cparasitic c=10f

.ends dac2
