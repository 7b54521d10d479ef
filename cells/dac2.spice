* ==============================================================================
* dac2.spice  Low-pass switched-resistor DAC into p
* ==============================================================================

.subckt dac2 gp_hip gn_hip gp_hin gn_hin gp_lop gn_lop gp_lon gn_lon vrefp vrefn outp outn vddd vss

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
* The switches take the gate pairs of dac1, whose drivers open both switches of
* each pair in power-down. With drivers of its own, dac2 held 38 more devices,
* about 8% of a whole-modulator run, and its edges lagged those of dac1 by the
* delay of its minimum-size drivers, unequally for rise and fall.

* ------------------------------------------------------------------------------
* Switches
* ------------------------------------------------------------------------------
* Ron near 2 kOhm, under 1% of the 254 kOhm unit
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
* 254 kOhm per unit in eight segments, so the distributed RC of each unit
* shows in the response.
XRHIP1   s_hip  rhip1  vss rppd w=0.5u l=61.48u
XRHIP2   rhip1  rhip2  vss rppd w=0.5u l=61.48u
XRHIP3   rhip2  rhip3  vss rppd w=0.5u l=61.48u
XRHIP4   rhip3  rhip4  vss rppd w=0.5u l=61.48u
XRHIP5   rhip4  rhip5  vss rppd w=0.5u l=61.48u
XRHIP6   rhip5  rhip6  vss rppd w=0.5u l=61.48u
XRHIP7   rhip6  rhip7  vss rppd w=0.5u l=61.48u
XRHIP8   rhip7  outp   vss rppd w=0.5u l=61.48u
XRHIN1   s_hin  rhin1  vss rppd w=0.5u l=61.48u
XRHIN2   rhin1  rhin2  vss rppd w=0.5u l=61.48u
XRHIN3   rhin2  rhin3  vss rppd w=0.5u l=61.48u
XRHIN4   rhin3  rhin4  vss rppd w=0.5u l=61.48u
XRHIN5   rhin4  rhin5  vss rppd w=0.5u l=61.48u
XRHIN6   rhin5  rhin6  vss rppd w=0.5u l=61.48u
XRHIN7   rhin6  rhin7  vss rppd w=0.5u l=61.48u
XRHIN8   rhin7  outn   vss rppd w=0.5u l=61.48u
XRLOP1   s_lop  rlop1  vss rppd w=0.5u l=61.48u
XRLOP2   rlop1  rlop2  vss rppd w=0.5u l=61.48u
XRLOP3   rlop2  rlop3  vss rppd w=0.5u l=61.48u
XRLOP4   rlop3  rlop4  vss rppd w=0.5u l=61.48u
XRLOP5   rlop4  rlop5  vss rppd w=0.5u l=61.48u
XRLOP6   rlop5  rlop6  vss rppd w=0.5u l=61.48u
XRLOP7   rlop6  rlop7  vss rppd w=0.5u l=61.48u
XRLOP8   rlop7  outp   vss rppd w=0.5u l=61.48u
XRLON1   s_lon  rlon1  vss rppd w=0.5u l=61.48u
XRLON2   rlon1  rlon2  vss rppd w=0.5u l=61.48u
XRLON3   rlon2  rlon3  vss rppd w=0.5u l=61.48u
XRLON4   rlon3  rlon4  vss rppd w=0.5u l=61.48u
XRLON5   rlon4  rlon5  vss rppd w=0.5u l=61.48u
XRLON6   rlon5  rlon6  vss rppd w=0.5u l=61.48u
XRLON7   rlon6  rlon7  vss rppd w=0.5u l=61.48u
XRLON8   rlon7  outn   vss rppd w=0.5u l=61.48u

* wire loads, the gate runs from dac1 included
XCGHIP  gp_hip vss cparasitic c=2f
XCGHIPN gn_hip vss cparasitic c=2f
XCGHIN  gp_hin vss cparasitic c=2f
XCGHINN gn_hin vss cparasitic c=2f
XCGLOP  gp_lop vss cparasitic c=2f
XCGLOPN gn_lop vss cparasitic c=2f
XCGLON  gp_lon vss cparasitic c=2f
XCGLONN gn_lon vss cparasitic c=2f
XCPHIP  s_hip  vss cparasitic c=5f
XCPHIN  s_hin  vss cparasitic c=5f
XCPLOP  s_lop  vss cparasitic c=5f
XCPLON  s_lon  vss cparasitic c=5f
XCPOP   outp  vss cparasitic c=10f
XCPON   outn  vss cparasitic c=10f

.ends dac2
