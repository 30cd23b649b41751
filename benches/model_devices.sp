jorf operating point for the model: follower and current-source figures and the cells' port levels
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
vsp sp vcmi 0
vsn sn vcmi 0

.control
set num_threads=1
op

* current, vds and vdss of the p half of each cell; the first current-source unit of stage 2 stands for all
echo "* A and V" > devices.par
foreach device xstage3.xm1p xstage3.xm2p xstage3.xm3p xstage3.xmp2p xstage2.xm1p xstage2.xm2p xstage2.xm3p xstage2.xib2p01.xmp
  let ids = abs(@n.xdut.{$device}.nsg13_hv_pmos[ids])
  let vds = abs(@n.xdut.{$device}.nsg13_hv_pmos[vds])
  let vdss = abs(@n.xdut.{$device}.nsg13_hv_pmos[vdss])
  echo "{$device}.ids = $&ids" >> devices.par
  echo "{$device}.vds = $&vds" >> devices.par
  echo "{$device}.vdss = $&vdss" >> devices.par
end
foreach device xstage3.xmc1p xstage2.xib1p1.xmc
  let ids = abs(@n.xdut.{$device}.nsg13_hv_nmos[ids])
  let vds = abs(@n.xdut.{$device}.nsg13_hv_nmos[vds])
  let vdss = abs(@n.xdut.{$device}.nsg13_hv_nmos[vdss])
  echo "{$device}.ids = $&ids" >> devices.par
  echo "{$device}.vds = $&vds" >> devices.par
  echo "{$device}.vdss = $&vdss" >> devices.par
end

* port levels of both cells, at which the model's block deck holds them
echo "* V" > levels.par
foreach half p n
  let level = v(in{$half})
  echo "s3in{$half} = $&level" >> levels.par
  let level = v(xdut.mid{$half})
  echo "s3out{$half} = $&level" >> levels.par
  echo "s2in{$half} = $&level" >> levels.par
  let level = v(out{$half})
  echo "s2out{$half} = $&level" >> levels.par
  foreach stage 3 2
    let level = v(xdut.xstage{$stage}.x{$half})
    echo "s{$stage}x{$half} = $&level" >> levels.par
    let level = v(xdut.xstage{$stage}.y{$half})
    echo "s{$stage}y{$half} = $&level" >> levels.par
  end
end
.endc
.end
