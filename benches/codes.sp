jorf ac response at every trim code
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

* differential source
vsp sp vcmi dc 0 ac 0.5
vsn sn vcmi dc 0 ac -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* the pole fit reads up to 200 MHz, so the sweep stops at 300 MHz
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$code
  reset
  ac dec 40 100k 300meg
  let vout = v(outp) - v(outn)
  wrdata ac_code{$code}.txt vout
end
let core_ua = @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids] * 1e6
echo "core_ua = $&core_ua"
.endc
.end
