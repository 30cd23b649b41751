.subckt jorf_mirror VPB VBN VBNC VBP VBPC VDD VSS

* cascode gate for the VPB copies
* copygate sits two VSG below VDD, so XMCOPYC holds copy at the level of VPB.
XMZ1 stack stack VDD VDD sg13_hv_pmos w=3.625u l=0.45u ng=1 ; half of XMP1, at half current
XMZ2 copygate copygate stack stack sg13_hv_pmos w=3.625u l=0.45u ng=1 ; half of XMCOPYC
XMZN copygate VBNC stacktail VSS sg13_hv_nmos w=0.4u l=0.45u ng=1 ; half of XMGN
XRZN stacktail VSS VSS rppd w=0.5u l=91u ; twice XRG

* VBNC generator
* XMG has no cascode because copygate depends on VBNC, and a cascode would close a loop with a
* zero-current state of its own.
XMG VBNC VPB VDD VDD sg13_hv_pmos w=7.25u l=0.45u ng=2 ; core unit
XMGN VBNC VBNC gentail VSS sg13_hv_nmos w=0.8u l=0.45u ng=1 ; a fifth of XMNC, the extra VGS sets the VDS of XMN
XRG gentail VSS VSS rppd w=1u l=91u ; the sink unit's resistor plus 16k, so the cascodes hold the units' VDS

* N reference
XMCOPY copy VPB VDD VDD sg13_hv_pmos w=7.25u l=0.45u ng=2 ; core unit
XMCOPYC VBN copygate copy copy sg13_hv_pmos w=7.25u l=0.45u ng=2 ; as XMP1C, gives XMCOPY the VDS of XMP1
XMNCR VBN VBNC n1ref VSS sg13_hv_nmos w=4u l=0.45u ; sink unit
XMNR n1ref VBN s1ref VSS sg13_hv_nmos w=4u l=1u ; sink unit
XRNR s1ref VSS VSS rppd w=1u l=29u ; sink unit

* P reference, a source unit as a diode
XRPR VDD p1ref VSS rppd w=1u l=77u ; source unit
XMPR VBP VBP p1ref VDD sg13_hv_pmos w=9u l=0.45u ng=2 ; source unit
XMNCP VBP VBNC n1p VSS sg13_hv_nmos w=4u l=0.45u ; sink unit
XMNP n1p VBN s1p VSS sg13_hv_nmos w=4u l=1u ; sink unit
XRNP s1p VSS VSS rppd w=1u l=29u ; sink unit

* VBPC generator, one VSG of a narrow diode below VBP
XRT VDD t1 VSS rppd w=1u l=77u ; source unit
XMT t2 t2 t1 VDD sg13_hv_pmos w=9u l=0.45u ng=2 ; source unit as a diode, t2 sits at VBP
XMTC VBPC VBPC t2 VDD sg13_hv_pmos w=4u l=0.45u ; narrower than the cascodes it biases, so their sources sit above t2
XMNCT VBPC VBNC n1t VSS sg13_hv_nmos w=4u l=0.45u ; sink unit
XMNT n1t VBN s1t VSS sg13_hv_nmos w=4u l=1u ; sink unit
XRNT s1t VSS VSS rppd w=1u l=29u ; sink unit

.ends jorf_mirror
