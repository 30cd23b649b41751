jorf common-mode levels with both inputs at the common-mode reference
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
let core_ua = @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids] * 1e6
echo "core_ua = $&core_ua"

* reference, stage and output common modes, V
let vcmi = v(vcmi)
let mid_cm = (v(xdut.midp) + v(xdut.midn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
echo "* common-mode levels, V" > levels.par
echo "vcmi = $&vcmi" >> levels.par
echo "mid_cm = $&mid_cm" >> levels.par
echo "out_cm = $&out_cm" >> levels.par
.endc
.end
