jorf third harmonic against frequency, and a small tone beside a 200 MHz blocker
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/jorf_bias.spice
.include spice/jorf_mirror.spice
.include spice/jorf_vcm.spice
.include spice/jorf_stage3.spice
.include spice/jorf_stage2.spice
.include spice/jorf.spice
.include benches/fixture.spice
.param vdd=3.3 code=8 freq=5e6 amp=0.25 blocker=0

vdd vdd 0 {vdd}

* tone and blocker in series in each leg
* (amp is one leg's amplitude, blocker the differential Vpp)
vsp sp bp sin(0 {amp} {freq})
vbp bp vcmi sin(0 {blocker / 4} 200e6)
vsn sn bn sin(0 {-amp} {freq})
vbn bn vcmi sin(0 {-blocker / 4} 200e6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
op
let core_ua = @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids] * 1e6
echo "core_ua = $&core_ua"

* 1.0 Vpp differential, 0.3 us to settle and two periods analysed
echo "periods = 2" > sweep.par
foreach f 2e6 5e6 10e6 20e6 40e6
  alterparam freq=$f
  reset
  let tstep = 1 / ($f * 400)
  let tstop = 0.3e-6 + 2 / $f
  tran $&tstep $&tstop 0 $&tstep
  let vout = v(outp) - v(outn)
  wrdata hd3_{$f}.txt vout
end

* 50 mVpp differential at 2 MHz, alone and under each blocker level
* one tone period is analysed after 0.2 us. It holds exactly 100 blocker periods, so the
* blocker leaks into no bin. A 0.2 ns step moves the shift by under 0.001 dB from 0.05 ns.
echo "tone_hz = 2e6" >> sweep.par
echo "tone_periods = 1" >> sweep.par
alterparam freq=2e6
alterparam amp=0.0125
foreach level 0 0.25 0.5 0.75 1.0 1.5
  alterparam blocker=$level
  reset
  tran 0.2n 0.7u 0 0.2n
  let vout = v(outp) - v(outn)
  wrdata tone_{$level}.txt vout
end
.endc
.end
