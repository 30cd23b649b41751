JORF bias start-up testbench
.param vdd=3.3
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/jorf_bias.spice
.include spice/jorf_mirror.spice

* the dc value is for the running-state operating point, the ramp is for the transients
.param ramp=1u
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

xbias vpb vdd 0 jorf_bias
xmirror vpb vbn vbnc vbp vbpc vdd 0 jorf_mirror

* running state, so that the operating point does not land on the zero-current solution
.nodeset v(vpb)={vdd-0.8} v(xbias.cascode)={vdd-1.6} v(xbias.vn)=0.85 v(xbias.vnc)=1.5

.options method=gear reltol=1e-4

.control
set num_threads=1
save all @n.xbias.xmp1.nsg13_hv_pmos[ids]

* expected current
op
let expected_ua = @n.xbias.xmp1.nsg13_hv_pmos[ids] * 1e6
echo "expected_ua = $&expected_ua"
set expected = $&expected_ua
set after = 20e-6

* 1 us supply ramp from the zero-current state
let stop = 1e-6 + $after
tran 5n $&stop uic
let last = length(time) - 1
let final = @n.xbias.xmp1.nsg13_hv_pmos[ids][last]
let error = abs(@n.xbias.xmp1.nsg13_hv_pmos[ids] / final - 1)
let threshold = 0.99 * v(vdd)[last]

* a failed measure keeps the preset value, which reads as not started
let supply_up = 1
let leave = 1
meas tran supply_up when v(vdd)=$&threshold rise=1
meas tran leave when error=0.01 cross=last
let settle = leave - supply_up
if settle < 0
  let settle = 0
end
let started = 1
if abs(final * 1e6 / $expected - 1) > 0.02
  let started = 0
end
if leave > time[last] - 1e-6
  let started = 0
end
if started = 0
  let settle = $after
end
let settle_us = settle * 1e6
let core_ua = final * 1e6
echo "core_ua = $&core_ua"
echo "settle_us = $&settle_us"
echo "started = $&started"

* 10 ms supply ramp, slow enough that capacitive coupling cannot start the core
alterparam ramp=10m
reset
save all @n.xbias.xmp1.nsg13_hv_pmos[ids]
let stop = 10e-3 + $after
tran 1u $&stop uic
let last = length(time) - 1
let final = @n.xbias.xmp1.nsg13_hv_pmos[ids][last]
let error = abs(@n.xbias.xmp1.nsg13_hv_pmos[ids] / final - 1)
let leave = 1
meas tran leave when error=0.01 cross=last
let settle = leave - 10e-3
if settle < 0
  let settle = 0
end
let started = 1
if abs(final * 1e6 / $expected - 1) > 0.02
  let started = 0
end
if leave > time[last] - 1e-6
  let started = 0
end
if started = 0
  let settle = $after
end
let slow_settle_us = settle * 1e6
echo "slow_settle_us = $&slow_settle_us"
echo "slow_started = $&started"
.endc
.end
