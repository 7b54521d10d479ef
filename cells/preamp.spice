* ==============================================================================
* preamp.spice  Resistor-loaded preamplifier ahead of the comparators
* ==============================================================================
* The instance on p keeps the default pair, whose offset moves both thresholds
* together. The replica on the threshold taps takes a pair of the same W/L and
* 28.8 times the area, so both run at the same current density and gain.

.subckt preamp inp inn outp outn nbias pd vdda vss wpair=20u lpair=1u ngpair=2

* ------------------------------------------------------------------ power-down inverter
XMpdp  pd_n    pd      vdda  vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMpdn  pd_n    pd      vss   vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u

* ------------------------------------------------------------------ tail
* 80 uA, 8 units of the bias diode, with the footer of the ota tail. In
* power-down the footer opens and the outputs rest at vdda.
XMt    tail    nbias   tail_f vss sg13_lv_nmos w=40u  l=1u    ng=8 as=9.1p   ad=7.6p   ps=53.64u pd=43.04u
XMf    tail_f  pd_n    vss   vss  sg13_lv_nmos w=20u  l=0.13u ng=2 as=6.8p   ad=3.8p   ps=41.36u pd=20.76u

* ------------------------------------------------------------------ input pair
* 40 uA a side at W/L = 20 gives gm/ID near 14 (nmos_tt.csv, L = 1u). The pair
* width and length are parameters so that the replica keeps this density.
XM1    outn    inp     tail  vss  sg13_lv_nmos w={wpair} l={lpair} ng={ngpair}
+ as={wpair*0.24e-6} ad={wpair*0.19e-6} ps={2*wpair+ngpair*0.96e-6} pd={wpair+ngpair*0.38e-6}
XM2    outp    inn     tail  vss  sg13_lv_nmos w={wpair} l={lpair} ng={ngpair}
+ as={wpair*0.24e-6} ad={wpair*0.19e-6} ps={2*wpair+ngpair*0.96e-6} pd={wpair+ngpair*0.38e-6}

* ------------------------------------------------------------------ loads
* 10.5 kOhm drops 0.42 V at 40 uA, 0.46 V with slow resistors, which leaves
* the StrongARM pairs at 0.62 V of common mode at 1.08 V. Gain about 5.
* Each load is 32 units in series. The kit gives every rppd instance its own
* 1.5% sheet deviation whatever its area, so one resistor a side would put
* 1.8 mV of offset at the input, and 32 units cut that to 0.3 mV.
XRLp1  vdda    lp1     vss  rppd  w=2u l=2.26u
XRLp2  lp1     lp2     vss  rppd  w=2u l=2.26u
XRLp3  lp2     lp3     vss  rppd  w=2u l=2.26u
XRLp4  lp3     lp4     vss  rppd  w=2u l=2.26u
XRLp5  lp4     lp5     vss  rppd  w=2u l=2.26u
XRLp6  lp5     lp6     vss  rppd  w=2u l=2.26u
XRLp7  lp6     lp7     vss  rppd  w=2u l=2.26u
XRLp8  lp7     lp8     vss  rppd  w=2u l=2.26u
XRLp9  lp8     lp9     vss  rppd  w=2u l=2.26u
XRLp10 lp9     lp10    vss  rppd  w=2u l=2.26u
XRLp11 lp10    lp11    vss  rppd  w=2u l=2.26u
XRLp12 lp11    lp12    vss  rppd  w=2u l=2.26u
XRLp13 lp12    lp13    vss  rppd  w=2u l=2.26u
XRLp14 lp13    lp14    vss  rppd  w=2u l=2.26u
XRLp15 lp14    lp15    vss  rppd  w=2u l=2.26u
XRLp16 lp15    lp16    vss  rppd  w=2u l=2.26u
XRLp17 lp16    lp17    vss  rppd  w=2u l=2.26u
XRLp18 lp17    lp18    vss  rppd  w=2u l=2.26u
XRLp19 lp18    lp19    vss  rppd  w=2u l=2.26u
XRLp20 lp19    lp20    vss  rppd  w=2u l=2.26u
XRLp21 lp20    lp21    vss  rppd  w=2u l=2.26u
XRLp22 lp21    lp22    vss  rppd  w=2u l=2.26u
XRLp23 lp22    lp23    vss  rppd  w=2u l=2.26u
XRLp24 lp23    lp24    vss  rppd  w=2u l=2.26u
XRLp25 lp24    lp25    vss  rppd  w=2u l=2.26u
XRLp26 lp25    lp26    vss  rppd  w=2u l=2.26u
XRLp27 lp26    lp27    vss  rppd  w=2u l=2.26u
XRLp28 lp27    lp28    vss  rppd  w=2u l=2.26u
XRLp29 lp28    lp29    vss  rppd  w=2u l=2.26u
XRLp30 lp29    lp30    vss  rppd  w=2u l=2.26u
XRLp31 lp30    lp31    vss  rppd  w=2u l=2.26u
XRLp32 lp31    outp    vss  rppd  w=2u l=2.26u
XRLn1  vdda    ln1     vss  rppd  w=2u l=2.26u
XRLn2  ln1     ln2     vss  rppd  w=2u l=2.26u
XRLn3  ln2     ln3     vss  rppd  w=2u l=2.26u
XRLn4  ln3     ln4     vss  rppd  w=2u l=2.26u
XRLn5  ln4     ln5     vss  rppd  w=2u l=2.26u
XRLn6  ln5     ln6     vss  rppd  w=2u l=2.26u
XRLn7  ln6     ln7     vss  rppd  w=2u l=2.26u
XRLn8  ln7     ln8     vss  rppd  w=2u l=2.26u
XRLn9  ln8     ln9     vss  rppd  w=2u l=2.26u
XRLn10 ln9     ln10    vss  rppd  w=2u l=2.26u
XRLn11 ln10    ln11    vss  rppd  w=2u l=2.26u
XRLn12 ln11    ln12    vss  rppd  w=2u l=2.26u
XRLn13 ln12    ln13    vss  rppd  w=2u l=2.26u
XRLn14 ln13    ln14    vss  rppd  w=2u l=2.26u
XRLn15 ln14    ln15    vss  rppd  w=2u l=2.26u
XRLn16 ln15    ln16    vss  rppd  w=2u l=2.26u
XRLn17 ln16    ln17    vss  rppd  w=2u l=2.26u
XRLn18 ln17    ln18    vss  rppd  w=2u l=2.26u
XRLn19 ln18    ln19    vss  rppd  w=2u l=2.26u
XRLn20 ln19    ln20    vss  rppd  w=2u l=2.26u
XRLn21 ln20    ln21    vss  rppd  w=2u l=2.26u
XRLn22 ln21    ln22    vss  rppd  w=2u l=2.26u
XRLn23 ln22    ln23    vss  rppd  w=2u l=2.26u
XRLn24 ln23    ln24    vss  rppd  w=2u l=2.26u
XRLn25 ln24    ln25    vss  rppd  w=2u l=2.26u
XRLn26 ln25    ln26    vss  rppd  w=2u l=2.26u
XRLn27 ln26    ln27    vss  rppd  w=2u l=2.26u
XRLn28 ln27    ln28    vss  rppd  w=2u l=2.26u
XRLn29 ln28    ln29    vss  rppd  w=2u l=2.26u
XRLn30 ln29    ln30    vss  rppd  w=2u l=2.26u
XRLn31 ln30    ln31    vss  rppd  w=2u l=2.26u
XRLn32 ln31    outn    vss  rppd  w=2u l=2.26u

* ------------------------------------------------------------------ wire loads
XCWp   outp    vss     cparasitic c=10f
XCWn   outn    vss     cparasitic c=10f
XCWt   tail    vss     cparasitic c=5f

.ends preamp
