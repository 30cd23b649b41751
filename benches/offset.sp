jorf differential output offset with both inputs at the common-mode reference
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
let offset_mv = (v(outp) - v(outn)) * 1000
let midpoint_offset_mv = (v(xdut.midp) - v(xdut.midn)) * 1000
let output_cm = (v(outp) + v(outn)) / 2
let vcmi = v(vcmi)
let core_ua = @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids] * 1e6
echo "offset_mv = $&offset_mv"
echo "midpoint_offset_mv = $&midpoint_offset_mv"
echo "output_cm = $&output_cm"
echo "vcmi = $&vcmi"
echo "core_ua = $&core_ua"
.endc
.end
