jorf trim switch on-resistance at the operating point, every bit on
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
.param vdd=3.3 code=15

vdd vdd 0 {vdd}
vsp sp vcmi 0
vsn sn vcmi 0

.control
set num_threads=1
op
let core_ua = @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids] * 1e6
echo "core_ua = $&core_ua"

* one lsb switch of each bank, positive half; devices are read by name, so run on the schematic
foreach stage xstage3 xstage2
  foreach switch xs1p0 xs2p0
    let ron = 1 / @n.xdut.{$stage}.{$switch}.nsg13_hv_nmos[gds]
    echo "{$stage}_{$switch}_ron_ohm = $&ron"
  end
end
let ron = 1 / @n.xdut.xstage3.xs3p0.nsg13_hv_nmos[gds]
echo "xstage3_xs3p0_ron_ohm = $&ron"
.endc
.end
