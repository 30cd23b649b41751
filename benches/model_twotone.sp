jorf model, two tones of equal amplitude
* the .model cards jorf_s3 and jorf_s2 come from the model bench's block runs; the bench
* sets tstep and tstop, 0.5 us to settle and one common period of the tones analysed
.param amp=0.075 f1=1.9meg f2=2.1meg

* both tones in series in each leg, through 200 ohm, adc load
vsp sp tp dc 0 sin(0 {amp} {f1})
vtp tp 0 dc 0 sin(0 {amp} {f2})
vsn sn tn dc 0 sin(0 {-amp} {f1})
vtn tn 0 dc 0 sin(0 {-amp} {f2})
rsp sp inp 200
rsn sn inn 200
cadcp outp 0 1p
cadcn outn 0 1p

* halves
n3p inp x3p midp y3p jorf_s3
n3n inn x3n midn y3n jorf_s3
n2p midp x2p outp y2p jorf_s2
n2n midn x2n outn y2n jorf_s2

* harmonics 80 dB down need a tighter tolerance than the default
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set wr_singlescale
set wr_vecnames
tran $tstep $tstop 0 $tstep
let vout = v(outp) - v(outn)
wrdata twotone.txt vout
.endc
.end
