prawakesigma dac2_step: DAC2 unit step, 8-segment cell against lumped and 32-segment units
* ==============================================================================
* dac2_step.sp  DAC2 unit step, segmented against lumped rppd
* ==============================================================================

.include ../cells/dac2.spice

* ------------------------------------------------------------------ supplies and references
Vvddd    vddd      0  {vddd}
Vrefp    refp_src  0  0.85
Vrefn    refn_src  0  0.35
Rrefp    refp_src  vrefp  2
Rrefn    refn_src  vrefn  2

* ------------------------------------------------------------------ gate pairs
* Unit hi steps from code 0 to 1 and back, gate midpoints at 10.025 ns and
* 210.025 ns, every gate edge at the same instant. The control block reads
* its times from these midpoints. Unit lo is held at code 0.
Vgphip   gp_hip    0  pulse({vddd} 0 10n 50p 50p 199.95n 1u)
Vgnhip   gn_hip    0  pulse({vddd} 0 10n 50p 50p 199.95n 1u)
Vgphin   gp_hin    0  pulse(0 {vddd} 10n 50p 50p 199.95n 1u)
Vgnhin   gn_hin    0  pulse(0 {vddd} 10n 50p 50p 199.95n 1u)
Vgplop   gp_lop    0  {vddd}
Vgnlop   gn_lop    0  {vddd}
Vgplon   gp_lon    0  0
Vgnlon   gn_lon    0  0

* ------------------------------------------------------------------ cell, eight segments a unit
Xcell    gp_hip gn_hip gp_hin gn_hin gp_lop gn_lop gp_lon gn_lon
+        vrefp vrefn cellp celln vddd 0 dac2
Vcellp   cellp     0  0.6
Vcelln   celln     0  0.6

* ------------------------------------------------------------------ lumped unit
* The p side of unit hi again, its resistor one rppd of the cell's length
* (unit_length, which review/dac2_step.py reads from cells/dac2.spice)
XMLUMPP  s_lump gp_hip vrefp vddd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLUMPN  s_lump gn_hip vrefn 0     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCLUMP   s_lump 0 cparasitic c=5f
XRLUMP   s_lump lumpp 0 rppd w=0.5u l={unit_length}
Vlumpp   lumpp     0  0.6

* ------------------------------------------------------------------ reference unit, 32 segments
* Each segment carries its own heads and contacts, so this unit has about 1.3%
* more resistance and 5% more capacitance than the cell.
XMFINEP  s_fine gp_hip vrefp vddd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFINEN  s_fine gn_hip vrefn 0     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCFINE   s_fine 0 cparasitic c=5f
XRFINE1  s_fine fine1  0 rppd w=0.5u l={unit_length/32}
XRFINE2  fine1  fine2  0 rppd w=0.5u l={unit_length/32}
XRFINE3  fine2  fine3  0 rppd w=0.5u l={unit_length/32}
XRFINE4  fine3  fine4  0 rppd w=0.5u l={unit_length/32}
XRFINE5  fine4  fine5  0 rppd w=0.5u l={unit_length/32}
XRFINE6  fine5  fine6  0 rppd w=0.5u l={unit_length/32}
XRFINE7  fine6  fine7  0 rppd w=0.5u l={unit_length/32}
XRFINE8  fine7  fine8  0 rppd w=0.5u l={unit_length/32}
XRFINE9  fine8  fine9  0 rppd w=0.5u l={unit_length/32}
XRFINE10 fine9  fine10 0 rppd w=0.5u l={unit_length/32}
XRFINE11 fine10 fine11 0 rppd w=0.5u l={unit_length/32}
XRFINE12 fine11 fine12 0 rppd w=0.5u l={unit_length/32}
XRFINE13 fine12 fine13 0 rppd w=0.5u l={unit_length/32}
XRFINE14 fine13 fine14 0 rppd w=0.5u l={unit_length/32}
XRFINE15 fine14 fine15 0 rppd w=0.5u l={unit_length/32}
XRFINE16 fine15 fine16 0 rppd w=0.5u l={unit_length/32}
XRFINE17 fine16 fine17 0 rppd w=0.5u l={unit_length/32}
XRFINE18 fine17 fine18 0 rppd w=0.5u l={unit_length/32}
XRFINE19 fine18 fine19 0 rppd w=0.5u l={unit_length/32}
XRFINE20 fine19 fine20 0 rppd w=0.5u l={unit_length/32}
XRFINE21 fine20 fine21 0 rppd w=0.5u l={unit_length/32}
XRFINE22 fine21 fine22 0 rppd w=0.5u l={unit_length/32}
XRFINE23 fine22 fine23 0 rppd w=0.5u l={unit_length/32}
XRFINE24 fine23 fine24 0 rppd w=0.5u l={unit_length/32}
XRFINE25 fine24 fine25 0 rppd w=0.5u l={unit_length/32}
XRFINE26 fine25 fine26 0 rppd w=0.5u l={unit_length/32}
XRFINE27 fine26 fine27 0 rppd w=0.5u l={unit_length/32}
XRFINE28 fine27 fine28 0 rppd w=0.5u l={unit_length/32}
XRFINE29 fine28 fine29 0 rppd w=0.5u l={unit_length/32}
XRFINE30 fine29 fine30 0 rppd w=0.5u l={unit_length/32}
XRFINE31 fine30 fine31 0 rppd w=0.5u l={unit_length/32}
XRFINE32 fine31 finep  0 rppd w=0.5u l={unit_length/32}
Vfinep   finep     0  0.6

* ------------------------------------------------------------------ reference unit, matched heads
* The kit's rppd adds a head length and the width to the capacitance of every
* segment, and two contacts to its resistance. Here lhead and rzspec are cut
* so that the unit has the capacitance and the resistance of
* the cell, and differs from it in the splitting alone.
XMMATCHP s_match gp_hip vrefp vddd  sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMMATCHN s_match gn_hip vrefn 0     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCMATCH  s_match 0 cparasitic c=5f
XRMATCH1  s_match match1  0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH2  match1  match2  0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH3  match2  match3  0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH4  match3  match4  0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH5  match4  match5  0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH6  match5  match6  0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH7  match6  match7  0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH8  match7  match8  0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH9  match8  match9  0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH10 match9  match10 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH11 match10 match11 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH12 match11 match12 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH13 match12 match13 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH14 match13 match14 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH15 match14 match15 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH16 match15 match16 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH17 match16 match17 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH18 match17 match18 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH19 match18 match19 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH20 match19 match20 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH21 match20 match21 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH22 match21 match22 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH23 match22 match23 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH24 match23 match24 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH25 match24 match25 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH26 match25 match26 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH27 match26 match27 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH28 match27 match28 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH29 match28 match29 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH30 match29 match30 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH31 match30 match31 0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
XRMATCH32 match31 matchp  0 rppd w=0.5u l={unit_length/32} lhead=0.0176u rzspec=8.75e-6
Vmatchp  matchp    0  0.6

* The largest step is held at 20 ps so the 50% time of the lumped unit, 0.1
* to 0.5 ns, is read from enough points.
.options klu
.tran 10p 410n 0 20p

.control
set num_threads=1
set numdgt=6
save i(vcellp) i(vcelln) i(vlumpp) i(vfinep) i(vmatchp)
run

* gate midpoints
let rise_edge = 10n + 25p
let fall_edge = 210n + 25p

* ------------------------------------------------------------------ levels
* Settled current before the step up, before the step down and at the end
meas tran cell_low     find i(vcellp)  at=9n
meas tran cell_high    find i(vcellp)  at=205n
meas tran cell_end     find i(vcellp)  at=409n
meas tran lumped_low   find i(vlumpp)  at=9n
meas tran lumped_high  find i(vlumpp)  at=205n
meas tran lumped_end   find i(vlumpp)  at=409n
meas tran fine_low     find i(vfinep)  at=9n
meas tran fine_high    find i(vfinep)  at=205n
meas tran fine_end     find i(vfinep)  at=409n
meas tran matched_low  find i(vmatchp) at=9n
meas tran matched_high find i(vmatchp) at=205n
meas tran matched_end  find i(vmatchp) at=409n

* ------------------------------------------------------------------ step up
let cell_rise_50    = cell_low + 0.5 * (cell_high - cell_low)
let cell_rise_90    = cell_low + 0.9 * (cell_high - cell_low)
let lumped_rise_50  = lumped_low + 0.5 * (lumped_high - lumped_low)
let lumped_rise_90  = lumped_low + 0.9 * (lumped_high - lumped_low)
let fine_rise_50    = fine_low + 0.5 * (fine_high - fine_low)
let fine_rise_90    = fine_low + 0.9 * (fine_high - fine_low)
let matched_rise_50 = matched_low + 0.5 * (matched_high - matched_low)
let matched_rise_90 = matched_low + 0.9 * (matched_high - matched_low)
meas tran cell_rise_t50    when i(vcellp)=$&cell_rise_50     td=10n cross=1
meas tran cell_rise_t90    when i(vcellp)=$&cell_rise_90     td=10n cross=1
meas tran lumped_rise_t50  when i(vlumpp)=$&lumped_rise_50   td=10n cross=1
meas tran lumped_rise_t90  when i(vlumpp)=$&lumped_rise_90   td=10n cross=1
meas tran fine_rise_t50    when i(vfinep)=$&fine_rise_50     td=10n cross=1
meas tran fine_rise_t90    when i(vfinep)=$&fine_rise_90     td=10n cross=1
meas tran matched_rise_t50 when i(vmatchp)=$&matched_rise_50 td=10n cross=1
meas tran matched_rise_t90 when i(vmatchp)=$&matched_rise_90 td=10n cross=1

* ------------------------------------------------------------------ step down
let cell_fall_50    = cell_high + 0.5 * (cell_end - cell_high)
let cell_fall_90    = cell_high + 0.9 * (cell_end - cell_high)
let lumped_fall_50  = lumped_high + 0.5 * (lumped_end - lumped_high)
let lumped_fall_90  = lumped_high + 0.9 * (lumped_end - lumped_high)
let fine_fall_50    = fine_high + 0.5 * (fine_end - fine_high)
let fine_fall_90    = fine_high + 0.9 * (fine_end - fine_high)
let matched_fall_50 = matched_high + 0.5 * (matched_end - matched_high)
let matched_fall_90 = matched_high + 0.9 * (matched_end - matched_high)
meas tran cell_fall_t50    when i(vcellp)=$&cell_fall_50     td=210n cross=1
meas tran cell_fall_t90    when i(vcellp)=$&cell_fall_90     td=210n cross=1
meas tran lumped_fall_t50  when i(vlumpp)=$&lumped_fall_50   td=210n cross=1
meas tran lumped_fall_t90  when i(vlumpp)=$&lumped_fall_90   td=210n cross=1
meas tran fine_fall_t50    when i(vfinep)=$&fine_fall_50     td=210n cross=1
meas tran fine_fall_t90    when i(vfinep)=$&fine_fall_90     td=210n cross=1
meas tran matched_fall_t50 when i(vmatchp)=$&matched_fall_50 td=210n cross=1
meas tran matched_fall_t90 when i(vmatchp)=$&matched_fall_90 td=210n cross=1

* ------------------------------------------------------------------ report
* Times in ns from the gate midpoint, steps in uA
let cell_step_ua        = (cell_high - cell_low) * 1e6
let lumped_step_ua      = (lumped_high - lumped_low) * 1e6
let fine_step_ua        = (fine_high - fine_low) * 1e6
let matched_step_ua     = (matched_high - matched_low) * 1e6
let cell_t50_rise_ns    = (cell_rise_t50 - rise_edge) * 1e9
let cell_t90_rise_ns    = (cell_rise_t90 - rise_edge) * 1e9
let cell_t50_fall_ns    = (cell_fall_t50 - fall_edge) * 1e9
let cell_t90_fall_ns    = (cell_fall_t90 - fall_edge) * 1e9
let lumped_t50_rise_ns  = (lumped_rise_t50 - rise_edge) * 1e9
let lumped_t90_rise_ns  = (lumped_rise_t90 - rise_edge) * 1e9
let lumped_t50_fall_ns  = (lumped_fall_t50 - fall_edge) * 1e9
let lumped_t90_fall_ns  = (lumped_fall_t90 - fall_edge) * 1e9
let fine_t50_rise_ns    = (fine_rise_t50 - rise_edge) * 1e9
let fine_t90_rise_ns    = (fine_rise_t90 - rise_edge) * 1e9
let fine_t50_fall_ns    = (fine_fall_t50 - fall_edge) * 1e9
let fine_t90_fall_ns    = (fine_fall_t90 - fall_edge) * 1e9
let matched_t50_rise_ns = (matched_rise_t50 - rise_edge) * 1e9
let matched_t90_rise_ns = (matched_rise_t90 - rise_edge) * 1e9
let matched_t50_fall_ns = (matched_fall_t50 - fall_edge) * 1e9
let matched_t90_fall_ns = (matched_fall_t90 - fall_edge) * 1e9
print cell_step_ua lumped_step_ua fine_step_ua matched_step_ua
print cell_t50_rise_ns cell_t90_rise_ns cell_t50_fall_ns cell_t90_fall_ns
print lumped_t50_rise_ns lumped_t90_rise_ns lumped_t50_fall_ns lumped_t90_fall_ns
print fine_t50_rise_ns fine_t90_rise_ns fine_t50_fall_ns fine_t90_fall_ns
print matched_t50_rise_ns matched_t90_rise_ns matched_t50_fall_ns matched_t90_fall_ns
.endc

.end
