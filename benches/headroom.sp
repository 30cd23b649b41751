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
.param vdd=3.3 code=3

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
foreach stage xstage3 xstage2
  foreach device xm1p xm1n xm2p xm2n xmp2p xmp2n
    let margin = @n.xdut.{$stage}.{$device}.nsg13_hv_pmos[vds] - @n.xdut.{$stage}.{$device}.nsg13_hv_pmos[vdss]
    echo "{$stage}.{$device} = $&margin" >> headroom.par
  end
  foreach device xmn1p xmn1n xmc1p xmc1n
    let margin = @n.xdut.{$stage}.{$device}.nsg13_hv_nmos[vds] - @n.xdut.{$stage}.{$device}.nsg13_hv_nmos[vdss]
    echo "{$stage}.{$device} = $&margin" >> headroom.par
  end
end

* follower gm ro of stage 3, which the step bench cannot read on a drawn stage
foreach device xm1p xm2p
  let gmro = @n.xdut.xstage3.{$device}.nsg13_hv_pmos[gm] / @n.xdut.xstage3.{$device}.nsg13_hv_pmos[gds]
  echo "gmro_xstage3_{$device} = $&gmro"
end
.endc
.end
