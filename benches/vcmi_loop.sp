jorf common-mode reference buffer, loop gain with the sense opened and start-up on a supply ramp
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/jorf_bias.spice
.include spice/jorf_mirror.spice
.include spice/jorf_vcm.spice
.param vdd=3.3 cload=0

xbias vpb vdd 0 jorf_bias
xmirror vpb vbn vbnc vbp vbpc vdd 0 jorf_mirror
xvcm vbp vbpc vcmi vcms vdd 0 jorf_vcm
cload vcmi 0 {cload}

* loop opened at the sense pin for ac, closed at dc
lbreak vcmi vcms 1g
cbreak vcms inject 1
vinject inject 0 dc 0 ac 1
vdd vdd 0 {vdd}

* a second copy with the sense closed, on a supply ramp from zero
xbias_ramp vpb_ramp ramp 0 jorf_bias
xmirror_ramp vpb_ramp vbn_ramp vbnc_ramp vbp_ramp vbpc_ramp ramp 0 jorf_mirror
xvcm_ramp vbp_ramp vbpc_ramp vcmi_ramp vcmi_ramp ramp 0 jorf_vcm
cload_ramp vcmi_ramp 0 {cload}
vramp ramp 0 pwl(0 0 1u {vdd})

.control
set num_threads=1
op
let core_ua = @n.xbias.xmp1.nsg13_hv_pmos[ids] * 1e6
echo "core_ua = $&core_ua"
let level = v(vcmi)
echo "vcmi = $&level"
let offset_mv = (v(vcmi) - v(xvcm.tap)) * 1e3
echo "buffer_offset_mv = $&offset_mv"
set settled_level = $&level

ac dec 40 1k 10g
let gain = -v(vcmi) / v(vcms)
let gain_db = db(gain)
let phase_deg = cph(gain) * 180 / pi
meas ac dc_gain_db find gain_db at=1k
meas ac unity_hz when gain_db=0
meas ac unity_phase find phase_deg at=unity_hz
let phase_margin_deg = 180 + unity_phase
let unity_mhz = unity_hz / 1e6
echo "loop_gain_db = $&dc_gain_db"
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* start-up: time after the ramp ends at 1 us until vcmi stays within 1 % of its operating point
tran 5n 20u
let deviation = abs(v(vcmi_ramp) / $settled_level - 1)
meas tran settle_time when deviation=0.01 cross=last
meas tran late_level avg v(vcmi_ramp) from=18u to=20u
let settle_us = settle_time * 1e6 - 1
if settle_us lt 0
  let settle_us = 0
end
let end_error_mv = (late_level - $settled_level) * 1e3
echo "settle_us = $&settle_us"
echo "end_error_mv = $&end_error_mv"
.endc
.end
