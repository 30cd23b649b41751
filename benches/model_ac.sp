jorf model, ac response at one code
* the .model cards jorf_s3 and jorf_s2 come from the model bench's block runs

* source through 200 ohm a leg, adc load
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp inp 200
rsn sn inn 200
cadcp outp 0 1p
cadcn outn 0 1p

* halves
n3p inp x3p midp y3p jorf_s3
n3n inn x3n midn y3n jorf_s3
n2p midp x2p outp y2p jorf_s2
n2n midn x2n outn y2n jorf_s2

.control
set wr_singlescale
set wr_vecnames
ac dec 40 100k 1g
let vout = v(outp) - v(outn)
let vmid = v(midp) - v(midn)
wrdata model_ac.txt vout vmid
.endc
.end
