jorf headroom with the inputs at the common-mode reference plus and minus 0.25 V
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
let vcmi = v(vcmi)
echo "vcmi = $&vcmi"
let core_ua = @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids] * 1e6
echo "core_ua = $&core_ua"

* saturation margin of every device in the signal path and its current sources
echo "* vds - vdss, V" > headroom.par
* stage 2 has its current sources as unit instances, of which the first of each stands for all
foreach device xstage3.xm1p xstage3.xm1n xstage3.xm2p xstage3.xm2n xstage3.xmp2p xstage3.xmp2n xstage2.xm1p xstage2.xm1n xstage2.xm2p xstage2.xm2n xstage2.xib2p01.xmp xstage2.xib2n01.xmp
  let margin = @n.xdut.{$device}.nsg13_hv_pmos[vds] - @n.xdut.{$device}.nsg13_hv_pmos[vdss]
  echo "{$device} = $&margin" >> headroom.par
end
foreach device xstage3.xmn1p xstage3.xmn1n xstage3.xmc1p xstage3.xmc1n xstage2.xib1p1.xmn xstage2.xib1n1.xmn xstage2.xib1p1.xmc xstage2.xib1n1.xmc
  let margin = @n.xdut.{$device}.nsg13_hv_nmos[vds] - @n.xdut.{$device}.nsg13_hv_nmos[vdss]
  echo "{$device} = $&margin" >> headroom.par
end

* follower gm ro of stage 3, which the step bench cannot read on a drawn stage
foreach device xm1p xm2p
  let gmro = @n.xdut.xstage3.{$device}.nsg13_hv_pmos[gm] / @n.xdut.xstage3.{$device}.nsg13_hv_pmos[gds]
  echo "gmro_xstage3_{$device} = $&gmro"
end
.endc
.end
