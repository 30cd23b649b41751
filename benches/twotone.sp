jorf two tones in band, near 2 MHz and near 20 MHz, through 200 ohm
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
.param vdd=3.3 code=8 amp=0.075 f1=1.9meg f2=2.1meg

vdd vdd 0 {vdd}

* both tones in series in each leg
vsp sp tp sin(0 {amp} {f1})
vtp tp vcmi sin(0 {amp} {f2})
vsn sn tn sin(0 {-amp} {f1})
vtn tn vcmi sin(0 {-amp} {f2})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* 0.5 us to settle, then one common period of the tones: 10 us, and 1 us for the upper pair
tran 1n 10.5u 0 1n
let vout = v(outp) - v(outn)
wrdata twotone_2mhz.txt vout
alterparam f1=19meg
alterparam f2=21meg
reset
tran 0.1n 1.5u 0 0.1n
let vout = v(outp) - v(outn)
wrdata twotone_20mhz.txt vout
.endc
.end
