prawakesigma model: OTA gain and thermal noise in the first integrator
* ==============================================================================
* int1.sp  OTA gain and input-referred noise of the first integrator
* ==============================================================================
* Run by scripts/model_bench.py, which adds the corner header and the cells.
* Biased and loaded as in the ota_loop bench, with the loop closed.

.include ../fixture.spice

* ------------------------------------------------------------------ supplies
Vvdda   vdda     0  {vdd}
Vvddd   vddd     0  {vddd}
Vbsup   vbsup    0  {vdd}

* ------------------------------------------------------------------ references and vcm
Vrefp   refp_src 0  0.85
Vrefn   refn_src 0  0.35
Rrefp   refp_src vrefp 2
Rrefn   refn_src vrefn 2
Vvcm    vcm_src  0  0.6
Rvcm    vcm_src  vcm   1k

* ------------------------------------------------------------------ control lines
Vpd     pd       0  0
Vrst    rst      0  0
Vhi     hi       0  0
Vlo     lo       0  {vddd}

* ------------------------------------------------------------------ input, 1 kOhm source
Vsp     sp       0  dc 0.6 ac 0.5
Vsn     sn       0  dc 0.6 ac 0.5 180
Rsp     sp       inp   1k
Rsn     sn       inn   1k

* ------------------------------------------------------------------ bias, first integrator and loads
* DAC1 holds the middle code, so each virtual ground sees one unit to each reference.
Xsrc    ibias    pd    vbsup 0 bench_bias
Xbias   ibias    pd    nbias vdda 0 bias
Xint1   inp inn vgp vgn xp xn rst vdda 0 int1_rc
Xota    vgp vgn xp xn vcm nbias pd vdda 0 ota
Xdac1   hi lo pd vrefp vrefn vgn vgp vddd 0
+       gp_hip gn_hip gp_hin gn_hin gp_lop gn_lop gp_lon gn_lon dac1
Xpass   xp xn pp pn rst vdda 0 passive

* ------------------------------------------------------------------ DC servo
* The modulator holds the OTA output near zero through its DACs. The servo feeds the differential
* output back into the virtual grounds through a pole at 0.16 uHz, so it holds the operating point
* and is open from the first AC point up. It leaves the common mode alone: a DC short from output
* to input, which also ties the two common-mode loops, failed the operating point in a sample.
Esv     svin     0     xp xn 1
Rsv     svin     svf   1G
Csv     svf      0     1m
Gsvp    vgp      0     svf 0 0.5m
Gsvn    0        vgn   svf 0 0.5m

.control
set wr_singlescale
set wr_vecnames

* OTA gain under its real load, and the integrator transfer
ac dec 20 1k 3g
let a = (v(xp) - v(xn)) / (v(vgp) - v(vgn))
let a_re = real(a)
let a_im = imag(a)
wrdata ota_gain.dat a_re a_im

* noise band, same points for the transfer and the output noise
ac dec 20 1k 1meg
let h_mag = mag(v(xp) - v(xn))
wrdata int_gain.dat h_mag
noise v(xp,xn) vsp dec 20 1k 1meg
setplot previous
wrdata int_noise.dat onoise_spectrum
.endc

.end
