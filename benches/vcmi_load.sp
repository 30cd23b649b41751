jorf common-mode reference under a load of +2 uA and -2 uA, inputs at the reference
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
vsp sp vcmi 0
vsn sn vcmi 0

* a positive load draws current out of VCMI
iload vcmi 0 0

.control
set num_threads=1
op
let core_ua = @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids] * 1e6
echo "core_ua = $&core_ua"
let vcmi = v(vcmi)
echo "vcmi = $&vcmi"

dc iload -2u 2u 2u
let level = v(vcmi)
if length(level) ne 3
  echo "error: the load sweep gave $&length(level) points, not 3"
  quit 1
end
let sink_mv = abs(level[0] - level[1]) * 1e3
let source_mv = abs(level[2] - level[1]) * 1e3
let vcmi_shift_mv = sink_mv
if source_mv gt sink_mv
  let vcmi_shift_mv = source_mv
end
let vcmi_zout_kohm = (level[0] - level[2]) / 4u / 1e3
echo "vcmi_sink_mv = $&sink_mv"
echo "vcmi_source_mv = $&source_mv"
echo "vcmi_shift_mv = $&vcmi_shift_mv"
echo "vcmi_zout_kohm = $&vcmi_zout_kohm"
.endc
.end
