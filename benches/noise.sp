jorf output noise with the 200 ohm source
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
vsp sp vcmi dc 0 ac 0.5
vsn sn vcmi dc 0 ac -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the sweep runs past 50 MHz so that the band edge is interpolated, not extrapolated
noise v(outp,outn) vsp dec 50 10k 100meg 1
let core_ua = @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids] * 1e6
echo "core_ua = $&core_ua"
setplot noise1
let onoise = onoise_spectrum
wrdata noise.txt onoise
set filetype=ascii
write noise.raw
.endc
.end
