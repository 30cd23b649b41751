JORF bias core and mirror testbench
.param vdd=3.3
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/jorf_bias.spice
.include spice/jorf_mirror.spice

* supplies
vdd vdd 0 pwl(0 0 1u {vdd})
vmirror vdd vddmirror 0

xbias vpb vdd 0 jorf_bias
xmirror vpb vbn vbnc vbp vbpc vddmirror 0 jorf_mirror

* sink unit, output held at 0.9 V
XMN n1 vbn s1 0 sg13_hv_nmos w=4u l=1u
XRN s1 0 0 rppd w=1u l=29u
XMNC sinkout vbnc n1 0 sg13_hv_nmos w=4u l=0.45u
vsink sinkout 0 0.9

* source unit, output held 0.6 V below the supply
XRP vdd p1 0 rppd w=1u l=77u
XMP sourceout vbp p1 vdd sg13_hv_pmos w=9u l=0.45u ng=2
vsource vdd sourceout 0.6

.options method=gear reltol=1e-4

.control
set num_threads=1
save all @n.xbias.xmp1.nsg13_hv_pmos[ids] @n.xbias.xmp1.nsg13_hv_pmos[gm]
+ @n.xmn.nsg13_hv_nmos[vdss] @n.xmnc.nsg13_hv_nmos[vdss]
+ @n.xmp.nsg13_hv_pmos[vdss]
tran 20n 40u uic

* values at the end of the run
let last = length(time) - 1
let core = @n.xbias.xmp1.nsg13_hv_pmos[ids][last]
let resistance = (v(vdd)[last] - v(xbias.source)[last]) / core
let gmr = @n.xbias.xmp1.nsg13_hv_pmos[gm][last] * resistance
let core_ua = core * 1e6
let sink_ua = -i(vsink)[last] * 1e6
let source_ua = -i(vsource)[last] * 1e6
let mirror_ua = i(vmirror)[last] * 1e6

* saturation margins of the unit devices
let margin_mn = v(n1)[last] - v(s1)[last] - @n.xmn.nsg13_hv_nmos[vdss][last]
let margin_mnc = v(sinkout)[last] - v(n1)[last] - @n.xmnc.nsg13_hv_nmos[vdss][last]
let margin_mp = v(p1)[last] - v(sourceout)[last] - @n.xmp.nsg13_hv_pmos[vdss][last]
let margin = margin_mn
if margin_mnc < margin
  let margin = margin_mnc
end
if margin_mp < margin
  let margin = margin_mp
end
let margin_mv = margin * 1000

echo "core_ua = $&core_ua"
echo "sink_ua = $&sink_ua"
echo "source_ua = $&source_ua"
echo "margin_mv = $&margin_mv"
echo "mirror_ua = $&mirror_ua"
echo "gmr = $&gmr"
.endc
.end
