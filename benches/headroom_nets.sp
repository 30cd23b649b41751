jorf stage-3 node voltages with the inputs at the common-mode reference plus and minus 0.25 V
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
.param vdd=3.3 code=8

vdd vdd 0 {vdd}
vsp sp vcmi 0.25
vsn sn vcmi -0.25

.control
set num_threads=1
op
let core_ua = @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids] * 1e6
echo "core_ua = $&core_ua"
let vcmi = v(vcmi)
echo "vcmi = $&vcmi"

* nets of the drawn stage that bound the saturation of its devices, V
echo "* node voltages, V" > nets.par
foreach net xp xn n1p n1n s1p s1n p2p p2n yp yn
  let level = v(xdut.xstage3.{$net})
  echo "{$net} = $&level" >> nets.par
end
foreach net vdd xdut.midp xdut.midn
  let level = v({$net})
  echo "{$net} = $&level" >> nets.par
end
.endc
.end
