jorf third harmonic, 1.0 Vpp differential at 2 MHz through 200 ohm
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
.param vdd=3.3 code=8 freq=2meg amp=0.25 cm=0

vdd vdd 0 {vdd}
* cm moves both inputs off the common-mode reference
vsp sp vcmi sin({cm} {amp} {freq})
vsn sn vcmi sin({cm} {-amp} {freq})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vcmi)
* one period to settle, one analysed
tran 1n 1u 0 1n
let core_ua = @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids] * 1e6
echo "core_ua = $&core_ua"
let vcmi = v(vcmi)[0]
echo "vcmi = $&vcmi"
let vout = v(outp) - v(outn)
wrdata hd3.txt vout
echo "f0 = 2e6" > hd3.par
echo "periods = 1" >> hd3.par
.endc
.end
