jorf supply rejection, ac ripple on VDD with the inputs at the common-mode reference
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

vdd vdd 0 dc {vdd} ac 1
vsp sp vcmi 0
vsn sn vcmi 0

.control
set num_threads=1
op
let core_ua = @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids] * 1e6
echo "core_ua = $&core_ua"
let vcmi = v(vcmi)
echo "vcmi = $&vcmi"

* the ripple is 1 V, so the output in dB is the gain from VDD
ac dec 10 100k 100meg
let diff_db = db(v(outp) - v(outn))
let cm_db = db((v(outp) + v(outn)) / 2)
let vcmi_db = db(v(vcmi))
meas ac diff_1mhz find diff_db at=1meg
meas ac diff_10mhz find diff_db at=10meg
meas ac cm_gain_1mhz_db find cm_db at=1meg
meas ac cm_gain_10mhz_db find cm_db at=10meg
meas ac vcmi_gain_10mhz_db find vcmi_db at=10meg
let rejection_1mhz_db = -diff_1mhz
let rejection_10mhz_db = -diff_10mhz
let supply_rejection_db = rejection_1mhz_db
if rejection_10mhz_db lt rejection_1mhz_db
  let supply_rejection_db = rejection_10mhz_db
end
echo "rejection_1mhz_db = $&rejection_1mhz_db"
echo "rejection_10mhz_db = $&rejection_10mhz_db"
echo "supply_rejection_db = $&supply_rejection_db"
.endc
.end
