jorf supply power after start-up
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

* supply ramps from zero so that the bias starts as it would on the board
.options method=gear
vsp sp vcmi 0
vsn sn vcmi 0
vdd vdd 0 pwl(0 0 1u {vdd})

.control
set num_threads=1
save i(vdd) v(vdd) @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids]
tran 10n 30u
meas tran idd avg i(vdd) from=25u to=30u
meas tran vsupply avg v(vdd) from=25u to=30u
meas tran core avg @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids] from=25u to=30u
let power_mw = -idd * vsupply * 1e3
let core_ua = core * 1e6
echo "power_mw = $&power_mw"
let supply_ua = -idd * 1e6
echo "supply_ua = $&supply_ua"
echo "core_ua = $&core_ua"
.endc
.end
