* ==============================================================================
* comparator.spice  StrongARM comparator with retiming latch
* ==============================================================================

.subckt comparator inp inn refp refn clk clkd pd q qb vddd vss

* ------------------------------------------------------------------ StrongARM
* Evaluates while clk is high and decides (inp - inn) > (refp - refn). Each
* pair has its own tail, so a common-mode shift of the preamplifier outputs
* against those of the replica does not move current between the pairs.
* Pairs of 12 um^2 and latch devices of 1.2 um^2 (4 and 0.26 um^2 in the
* first cut), because only the preamplifier gain of about 5 divides their
* offset at p.
XMti   taili clk   vss   vss  sg13_lv_nmos w=6u   l=0.13u ng=2 as=1.32p ad=1.14p ps=8.88u pd=6.38u
XMtr   tailr clk   vss   vss  sg13_lv_nmos w=6u   l=0.13u ng=2 as=1.32p ad=1.14p ps=8.88u pd=6.38u
XM1    da    inp   taili vss  sg13_lv_nmos w=24u  l=0.5u  ng=4 as=4.32p ad=3.84p ps=29.44u pd=25.52u
XM2    db    inn   taili vss  sg13_lv_nmos w=24u  l=0.5u  ng=4 as=4.32p ad=3.84p ps=29.44u pd=25.52u
XM3    db    refp  tailr vss  sg13_lv_nmos w=24u  l=0.5u  ng=4 as=4.32p ad=3.84p ps=29.44u pd=25.52u
XM4    da    refn  tailr vss  sg13_lv_nmos w=24u  l=0.5u  ng=4 as=4.32p ad=3.84p ps=29.44u pd=25.52u
XM5    x     y     da    vss  sg13_lv_nmos w=4u   l=0.3u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6    y     x     db    vss  sg13_lv_nmos w=4u   l=0.3u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM7    x     y     vddd  vddd sg13_lv_pmos w=4u   l=0.3u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8    y     x     vddd  vddd sg13_lv_pmos w=4u   l=0.3u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMr1   da    clk   vddd  vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMr2   db    clk   vddd  vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMr3   x     clk   vddd  vddd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr4   y     clk   vddd  vddd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------ SR latch
* x and y see one inverter each, so their load does not depend on the state
* held in the SR latch. A state-dependent load there gave several mV of
* hysteresis. NOR latch, both inputs low in reset. pd forces sq low.
XMpi   pdb   pd    vddd  vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMni   pdb   pd    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMxi1  xi    x     vddd  vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u
XMxi2  xi    x     vss   vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u
XMyi1  yi    y     vddd  vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u
XMyi2  yi    y     vss   vss  sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u
XMs1   s1    yi    vddd  vddd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2   s2    sqb   s1    vddd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs3   sq    pd    s2    vddd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs4   sq    yi    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs5   sq    sqb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs6   sq    pd    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs7   s3    xi    vddd  vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMs8   sqb   sq    s3    vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMs9   sqb   xi    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs10  sqb   sq    vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------ retiming latch
* Transparent while clkd is high, when sq has long settled. Clocked inverter
* into a node held by a clocked feedback inverter. pd pulls ld high, so q is 0.
* The clocked inverter and the driver below sit on the clock to DAC path and
* are sized for it.
XMc1   clkdb clkd  vddd  vddd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMc2   clkdb clkd  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMl1   l1    sq    vddd  vddd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl2   ld    clkdb l1    vddd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl3   ld    clkd  l2    vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMl4   l2    sq    vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMf1   lq    ld    vddd  vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf2   lq    ld    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMf3   f1    lq    vddd  vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMf4   ld    clkd  f1    vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMf5   ld    clkdb f2    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMf6   f2    lq    f3    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMf7   f3    pdb   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMf8   ld    pdb   vddd  vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------ DAC drivers
* A falling q waits for clkdb, one inverter after clkd, and a rising q does not.
* The q pull-up is weak by the same amount. With q driving dac1 alone (dac2
* switches on the dac1 gates), 1.55 um puts the rise and fall edges of both
* DACs within about 10 ps of each other at the four corners: 1.85 um gave
* 23 to 29 ps, 1.4 um -26 ps (model bench at ss_cold).
XMq1   q     ld    vddd  vddd sg13_lv_pmos w=1.55u l=0.13u ng=1 as=0.527p ad=0.527p ps=3.78u pd=3.78u
XMq2   q     ld    vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMq3   qb    lq    vddd  vddd sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMq4   qb    lq    vss   vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ------------------------------------------------------------------ wire loads
XCw1   da    vss   cparasitic c=4f
XCw2   db    vss   cparasitic c=4f
XCw3   x     vss   cparasitic c=2f
XCw4   y     vss   cparasitic c=2f
XCw5   sq    vss   cparasitic c=2f
XCw8   xi    vss   cparasitic c=1f
XCw9   yi    vss   cparasitic c=1f
XCw6   ld    vss   cparasitic c=2f
XCw7   lq    vss   cparasitic c=2f

.ends comparator
