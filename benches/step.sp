jorf step response at the lowest and highest trim codes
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

* 50 mV differential step with a 1 ns edge at 100 ns
vsp sp vcmi pwl(0 0 100n 0 101n 25m)
vsn sn vcmi pwl(0 0 100n 0 101n -25m)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "t_step = 100e-9" > step.par
save v(outp) v(outn) v(sp) v(sn)

foreach code 0 15
  alterparam code=$code
  reset
  tran 0.2n 600n
  let vout = v(outp) - v(outn)
  let vin = v(sp) - v(sn)
  wrdata step_code{$code}.txt vout vin
end

op
let core_ua = @n.xdut.xbias.xmp1.nsg13_hv_pmos[ids] * 1e6
echo "core_ua = $&core_ua"

* follower gm ro, which sets the settled gain
* Stage 3 is read in the headroom bench's schematic run, because a drawn stage renumbers its devices.
foreach stage xstage2
  foreach device xm1p xm2p
    let gmro = @n.xdut.{$stage}.{$device}.nsg13_hv_pmos[gm] / @n.xdut.{$stage}.{$device}.nsg13_hv_pmos[gds]
    echo "gmro_{$stage}_{$device} = $&gmro"
  end
end
.endc
.end
