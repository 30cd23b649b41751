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
.param vdd=3.3 code=3 freq=5e6 amp=0.25 blocker=0

vdd vdd 0 {vdd}

* tone and blocker in series in each leg
vsp sp bp sin(0 {amp} {freq})
vbp bp vcmi sin(0 {blocker} 200e6)
vsn sn bn sin(0 {-amp} {freq})
vbn bn vcmi sin(0 {-blocker} 200e6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
op
let core_ua = @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids] * 1e6
echo "core_ua = $&core_ua"

* 1.0 Vpp differential, 0.5 us to settle and four periods analysed
echo "periods = 4" > sweep.par
foreach f 5e6 10e6 20e6 40e6
  alterparam freq=$f
  reset
  let tstep = 1 / ($f * 400)
  let tstop = 0.5e-6 + 4 / $f
  tran $&tstep $&tstop 0 $&tstep
  let vout = v(outp) - v(outn)
  wrdata hd3_{$f}.txt vout
end

* 50 mVpp differential at 2 MHz, alone and under a 1.0 Vpp differential blocker
echo "tone_hz = 2e6" >> sweep.par
echo "tone_periods = 2" >> sweep.par
foreach level 0 0.25
  alterparam freq=2e6
  alterparam amp=0.0125
  alterparam blocker=$level
  reset
  tran 0.05n 1.5u 0 0.05n
  let vout = v(outp) - v(outn)
  wrdata tone_{$level}.txt vout
end
.endc
.end
