jorf ac response at one trim code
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

* differential source
vsp sp vcmi dc 0 ac 0.5
vsn sn vcmi dc 0 ac -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.midp) v(xdut.midn)
ac dec 40 100k 1g
let core_ua = @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids] * 1e6
echo "core_ua = $&core_ua"
let vout = v(outp) - v(outn)
let vmid = v(xdut.midp) - v(xdut.midn)
wrdata ac.txt vout
wrdata poles.txt vout vmid
.endc
.end
