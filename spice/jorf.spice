* jorf: fifth-order Butterworth low-pass, 50 MHz, pseudo-differential

.subckt jorf VDD VSS INP INN OUTP OUTN VCMI TRIM0 TRIM1 TRIM2 TRIM3
XBIAS VPB VDD VSS jorf_bias
XMIRROR VPB VBN VBNC VBP VBPC VDD VSS jorf_mirror
XVCM VBP VBPC VCMI VCMI VDD VSS jorf_vcm
XSTAGE3 INP INN MIDP MIDN TRIM0 TRIM1 TRIM2 TRIM3 VBN VBNC VBP VDD VSS jorf_stage3
XSTAGE2 MIDP MIDN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 VBN VBNC VBP VDD VSS jorf_stage2
.ends jorf
