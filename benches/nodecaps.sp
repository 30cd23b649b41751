jorf device loads on the filter nodes, from the operating point at code 0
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
.param vdd=3.3 code=0

vdd vdd 0 {vdd}
vsp sp vcmi 0
vsn sn vcmi 0

.control
set num_threads=1
op
let core_ua = @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids] * 1e6
echo "core_ua = $&core_ua"

* gate capacitance that the follower's own source does not bootstrap is counted, the rest is not;
* the wire and n-well estimates of the netlists are added
* stage 3 is drawn, so its node loads come from the extraction
foreach stage xstage2
  let gate2 = @n.xdut.{$stage}.xm2p.nsg13_hv_pmos[cgg]
  let gate3 = @n.xdut.{$stage}.xm3p.nsg13_hv_pmos[cgg] - @n.xdut.{$stage}.xm3p.nsg13_hv_pmos[cgs]
  let well3 = @n.xdut.{$stage}.xm3p.nsg13_hv_pmos[cjd]
  let source2 = 15 * (@n.xdut.{$stage}.xib2p01.xmp.nsg13_hv_pmos[cjd] + @n.xdut.{$stage}.xib2p01.xmp.nsg13_hv_pmos[cgdol] + @n.xdut.{$stage}.xib2p01.xmp.nsg13_hv_pmos[cdd])
  let drain1 = @n.xdut.{$stage}.xm1p.nsg13_hv_pmos[cjd] + @n.xdut.{$stage}.xm1p.nsg13_hv_pmos[cgdol]
  let drain2 = @n.xdut.{$stage}.xm2p.nsg13_hv_pmos[cjd] + @n.xdut.{$stage}.xm2p.nsg13_hv_pmos[cgdol]
  let sink1 = 6 * (@n.xdut.{$stage}.xib1p1.xmc.nsg13_hv_nmos[cjd] + @n.xdut.{$stage}.xib1p1.xmc.nsg13_hv_nmos[cgdol] + @n.xdut.{$stage}.xib1p1.xmc.nsg13_hv_nmos[cdd])
  let cy_ff = (gate2 + gate3 + well3 + source2 + @c.xdut.{$stage}.cwyp[capacitance]) * 1e15
  let cx_ff = (drain1 + sink1 + gate3 + @c.xdut.{$stage}.cwxp[capacitance]) * 1e15
  let cout_ff = (drain2 + @c.xdut.{$stage}.cwop[capacitance]) * 1e15
  echo "{$stage}_cx_ff = $&cx_ff"
  echo "{$stage}_cy_ff = $&cy_ff"
  echo "{$stage}_cout_ff = $&cout_ff"
end
.endc
.end
