rc low-pass at 100 kHz and a slightly mistuned twin-t notch at 1 MHz
vin in 0 dc 0 ac 1

* low-pass
r1 in lp 1k
c1 lp 0 1.59155n
e1 buf 0 lp 0 1

* twin-t
ra buf ta 1k
rb ta out 1k
ct ta 0 318.31p
ca buf tb 159.155p
cb tb out 159.155p
rt tb 0 550
rload out 0 1meg

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1k 100meg
let vout = v(out)
wrdata notch_ac.txt vout
.endc
.end
