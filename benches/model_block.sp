jorf model parameters, both cells with their inner nets held by sources
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/jorf_bias.spice
.include spice/jorf_mirror.spice
.include spice/jorf_vcm.spice
.param vdd=3.3 code=8
.param s3inp=0 s3xp=0 s3outp=0 s3yp=0 s3inn=0 s3xn=0 s3outn=0 s3yn=0
.param s2inp=0 s2xp=0 s2outp=0 s2yp=0 s2inn=0 s2xn=0 s2outn=0 s2yn=0

vdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd*(code%2)}
vtrim1 trim1 0 {vdd*(floor(code/2)%2)}
vtrim2 trim2 0 {vdd*(floor(code/4)%2)}
vtrim3 trim3 0 {vdd*(floor(code/8)%2)}

* bias
xbias vpb vdd 0 jorf_bias
xmirror vpb vbn vbnc vbp vbpc vdd 0 jorf_mirror
xvcm vbp vbpc vcmi vcmi vdd 0 jorf_vcm

* cells with x and y brought out; the _nets copies are written by the model bench
xs3 s3inp s3inn s3outp s3outn trim0 trim1 trim2 trim3 vbn vbnc vbp vdd 0 s3xp s3yp s3xn s3yn jorf_stage3_nets
xs2 s2inp s2inn s2outp s2outn trim0 trim1 trim2 trim3 vbn vbnc vbp vdd 0 s2xp s2yp s2xn s2yn jorf_stage2_nets

* every port held at its level in the whole filter, which the model bench passes in;
* the p halves' gates ride on sweep sources, each of which moves one gate of both cells
vsweepin sweepin 0 0
vsweepx sweepx 0 0
vsweepy sweepy 0 0
vhs3inp s3inp sweepin {s3inp}
vhs3xp s3xp sweepx {s3xp}
vhs3outp s3outp 0 {s3outp}
vhs3yp s3yp sweepy {s3yp}
vhs3inn s3inn 0 {s3inn}
vhs3xn s3xn 0 {s3xn}
vhs3outn s3outn 0 {s3outn}
vhs3yn s3yn 0 {s3yn}
vhs2inp s2inp sweepin {s2inp}
vhs2xp s2xp sweepx {s2xp}
vhs2outp s2outp 0 {s2outp}
vhs2yp s2yp sweepy {s2yp}
vhs2inn s2inn 0 {s2inn}
vhs2xn s2xn 0 {s2xn}
vhs2outn s2outn 0 {s2outn}
vhs2yn s2yn 0 {s2yn}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* a holding source that carries current means the held point is not the free one
echo "* current of the holding sources, A" > held.par
foreach net s3inp s3xp s3outp s3yp s2inp s2xp s2outp s2yp
  let current = i(vh{$net})
  echo "{$net} = $&current" >> held.par
end

* differential admittances: each port of both halves driven in antiphase
foreach port in x out y
  alter @vhs3{$port}p[acmag] = 1
  alter @vhs3{$port}n[acmag] = 1
  alter @vhs3{$port}n[acphase] = 180
  alter @vhs2{$port}p[acmag] = 1
  alter @vhs2{$port}n[acmag] = 1
  alter @vhs2{$port}n[acphase] = 180
  ac dec 1 100k 10meg
  wrdata y_{$port}.txt i(vhs3inp) i(vhs3xp) i(vhs3outp) i(vhs3yp) i(vhs2inp) i(vhs2xp) i(vhs2outp) i(vhs2yp)
  alter @vhs3{$port}p[acmag] = 0
  alter @vhs3{$port}n[acmag] = 0
  alter @vhs2{$port}p[acmag] = 0
  alter @vhs2{$port}n[acmag] = 0
end

* large-signal curves of the p halves, one gate of each cell swept with the other nets held
foreach gate in x y
  dc vsweep{$gate} -0.2 0.2 10m
  wrdata dc_{$gate}.txt i(vhs3xp) i(vhs3outp) i(vhs3yp) i(vhs2xp) i(vhs2outp) i(vhs2yp)
end
.endc
.end
