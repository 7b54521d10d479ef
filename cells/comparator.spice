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
* hysteresis. NOR latch, both inputs low in reset. Its two gates are equal,
* because each output drives one retiming half; pd clears the retiming halves,
* and the first decision after release overwrites whatever the latch holds.
XMpi   pdb   pd    vddd  vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMni   pdb   pd    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMxi1  xi    x     vddd  vddd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMxi2  xi    x     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMyi1  yi    y     vddd  vddd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMyi2  yi    y     vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs1   s1    yi    vddd  vddd sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMs2   sq    sqb   s1    vddd sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMs4   sq    yi    vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs5   sq    sqb   vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs7   s3    xi    vddd  vddd sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMs8   sqb   sq    s3    vddd sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMs9   sqb   xi    vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs10  sqb   sq    vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------ retiming latch
* Two identical halves, one on sq and one on sqb, transparent while clkd is
* high, when both have long settled. Each is a clocked inverter into a node
* held by a clocked feedback inverter, and pd pulls both ld and ldb high, so q
* and qb are both 0. A rising output follows clkd and a falling one clkdb, one
* inverter later; since each DAC unit takes its p side from q and its n side
* from qb, its differential edge falls at the mean of the two whichever way the
* code changes.
XMc1   clkdb clkd  vddd  vddd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMc2   clkdb clkd  vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* half on sq
XMl1   l1    sq    vddd  vddd sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMl2   ld    clkdb l1    vddd sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMl3   ld    clkd  l2    vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl4   l2    sq    vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMf1   lq    ld    vddd  vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMf2   lq    ld    vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMf3   f1    lq    vddd  vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMf4   ld    clkd  f1    vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMf5   ld    clkdb f2    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMf6   f2    lq    f3    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMf7   f3    pdb   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMf8   ld    pdb   vddd  vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* half on sqb
XMlb1  l1b   sqb   vddd  vddd sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMlb2  ldb   clkdb l1b   vddd sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMlb3  ldb   clkd  l2b   vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlb4  l2b   sqb   vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMfb1  lqb   ldb   vddd  vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfb2  lqb   ldb   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMfb3  f1b   lqb   vddd  vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMfb4  ldb   clkd  f1b   vddd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMfb5  ldb   clkdb f2b   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMfb6  f2b   lqb   f3b   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMfb7  f3b   pdb   vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u
XMfb8  ldb   pdb   vddd  vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------ DAC drivers
* One per half, each loaded by one side of a dac1 unit, the dac2 switches on
* its gates and one output buffer, real or dummy
XMq1   q     ld    vddd  vddd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMq2   q     ld    vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMqb1  qb    ldb   vddd  vddd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMqb2  qb    ldb   vss   vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------ wire loads
XCw1   da    vss   cparasitic c=4f
XCw2   db    vss   cparasitic c=4f
XCw3   x     vss   cparasitic c=2f
XCw4   y     vss   cparasitic c=2f
XCw5   sq    vss   cparasitic c=2f
XCw10  sqb   vss   cparasitic c=2f
XCw8   xi    vss   cparasitic c=1f
XCw9   yi    vss   cparasitic c=1f
XCw6   ld    vss   cparasitic c=2f
XCw7   ldb   vss   cparasitic c=2f
XCw11  clkdb vss   cparasitic c=3f

.ends comparator
