prawakesigma ota_loop: first-integrator loop gain, differential and common mode
* ==============================================================================
* ota_loop.sp  OTA loop gain in the first integrator, Tian probe
* ==============================================================================
* The differential loop is broken at the OTA outputs by a pair of Tian probes
* (Tian et al., "Striving for small-signal stability", IEEE Circuits and Devices
* Magazine, 2001), driven antisymmetrically. The CMFB loop closes inside the ota
* cell, behind the probes, so its return ratio is taken at the gate of the
* sense device instead. A current into the sense node gives the forward gain to
* the output common mode, and the common-mode run of the probes gives the sense
* network. The gate is treated as unilateral. A series break at that gate gives
* about 1.5 deg more phase margin, so the figure is on the safe side.

.include fixture.spice

.param dm_v=0 dm_i=0 cm_v=0 sense_i=0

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
Vpd     pd_src   0  0
Rpd     pd_src   pd    100
Vrst    rst_src  0  0
Rrst    rst_src  rst   100
Vhi     hi_src   0  {vddd}
Rhi     hi_src   hi    100
Vlo     lo_src   0  0
Rlo     lo_src   lo    100

* ------------------------------------------------------------------ input, 1 kOhm source
Vin     in_src   0  0.6
Rsp     in_src   inp   1k
Rsn     in_src   inn   1k

* ------------------------------------------------------------------ bias
Xsrc    ibias    pd    vbsup 0 bench_bias
Xbias   ibias    pd    nbias vdda 0 bias

* ------------------------------------------------------------------ first integrator and loads
* DAC1 holds the middle code, so each virtual ground sees one unit to each
* reference.
Xint1   inp inn vgp vgn xp xn rst vdda 0 int1_rc
Xota    vgp vgn ota_p ota_n vcm nbias pd vdda 0 ota
Xdac1   hi lo pd vrefp vrefn vgn vgp vddd 0
+       gp_hip gn_hip gp_hin gn_hin gp_lop gn_lop gp_lon gn_lon dac1
Xpass   xp xn pp pn rst vdda 0 passive

* ------------------------------------------------------------------ probes
Vprp    xp       ota_p dc 0 ac {dm_v + cm_v}
Vprn    xn       ota_n dc 0 ac {cm_v - dm_v}
Iprp    0        ota_p dc 0 ac {dm_i}
Iprn    0        ota_n dc 0 ac {-dm_i}
Isense  0        xota.sense dc 0 ac {sense_i}

.control
op
let tail_vds_v      = v(xota.tail) - v(xota.tail_f)
let out_cm_v        = (v(ota_p) + v(ota_n)) / 2
let vdda_current_ua = -i(vvdda) * 1e6
let ota_power_mw    = -i(vvdda) * v(vdda) * 1e3
print tail_vds_v out_cm_v vdda_current_ua ota_power_mw

* differential probe, voltage then current
alterparam dm_v=1
reset
ac dec 20 1k 10G
alterparam dm_v=0
alterparam dm_i=1
reset
ac dec 20 1k 10G

* CMFB loop, sense current then common-mode voltage
alterparam dm_i=0
alterparam sense_i=1
reset
ac dec 20 1k 10G
alterparam sense_i=0
alterparam cm_v=1
reset
ac dec 20 1k 10G

* differential loop gain
let v_ota   = (ac1.v(ota_p) - ac1.v(ota_n)) / 2
let v_load  = (ac1.v(xp) - ac1.v(xn)) / 2
let i_probe = (ac2.vprp#branch - ac2.vprn#branch) / 2
let t_v     = -v_ota / v_load
let t_i     = -1 / i_probe - 1
let t_dm    = (t_v * t_i - 1) / (t_v + t_i + 2)
let dm_db   = db(t_dm)
let dm_deg  = 180 / pi * cph(t_dm)

* OTA gain and output impedance from the same two runs. With the OTA as a
* Thevenin source, v_out = a v_in - z_out i_out, and the two runs give two
* equations at every frequency.
let v_in1   = (ac1.v(vgp) - ac1.v(vgn)) / 2
let v_in2   = (ac2.v(vgp) - ac2.v(vgn)) / 2
let v_out2  = (ac2.v(ota_p) - ac2.v(ota_n)) / 2
let i_out1  = -(ac1.vprp#branch - ac1.vprn#branch) / 2
let i_out2  = -i_probe - 1
let a_ota   = (v_ota * i_out2 - v_out2 * i_out1) / (v_in1 * i_out2 - v_in2 * i_out1)
let z_out   = (v_ota * v_in2 - v_out2 * v_in1) / (v_in1 * i_out2 - v_in2 * i_out1)
let ota_db  = db(a_ota)
let z_out_r = real(z_out)

* common-mode loop gain
let forward = (ac3.v(ota_p) + ac3.v(ota_n)) / 2 / ac3.xota.sense
let network = ac4.xota.sense / ((ac4.v(ota_p) + ac4.v(ota_n)) / 2)
let t_cm    = -forward * network
let cm_db   = db(t_cm)
let cm_deg  = 180 / pi * cph(t_cm)

meas ac dm_cross_hz when dm_db=0 fall=last
meas ac dm_cross_deg find dm_deg when dm_db=0 fall=last
meas ac cm_cross_hz when cm_db=0 fall=last
meas ac cm_cross_deg find cm_deg when cm_db=0 fall=last
meas ac a0_raw find ota_db at=1k
meas ac rout_raw find z_out_r at=1k

let ugbw_mhz    = dm_cross_hz / 1e6
let pm_deg      = 180 + dm_cross_deg
let cm_ugbw_mhz = cm_cross_hz / 1e6
let cm_pm_deg   = 180 + cm_cross_deg
let a0_db       = a0_raw
let rout_kohm   = rout_raw / 1e3
print ugbw_mhz pm_deg cm_ugbw_mhz cm_pm_deg a0_db rout_kohm
.endc

.end
