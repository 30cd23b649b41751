* jorf_vcm: input common-mode reference, a replica divider behind a unity-gain buffer

.subckt jorf_vcm VBP VBPC VCMI VCMS VDD VSS

* local nmos mirror, fed by one source unit
XRPR VDD P0R VSS rppd w=1u l=77u                           ; source unit, 10 uA
XMPR P1R VBP P0R VDD sg13_hv_pmos w=9u l=0.45u ng=2
XMCR NR VBPC P1R VDD sg13_hv_pmos w=10u l=0.45u             ; cascode for the mirror ratio
XMNR NR NR VSS VSS sg13_hv_nmos w=4u l=2u                  ; long for matching, gm/ID 6

* branch a: VDD - 3 V1 from replicas of m2 and two m1
XMA2 A2 A2 VDD VDD sg13_hv_pmos w=7.27u l=0.45u            ; m2 density, 10 uA
XMA1 A1 A1 A2 A2 sg13_hv_pmos w=7.27u l=0.45u              ; m1 density, own n-well
XMA0 A A A1 A1 sg13_hv_pmos w=7.27u l=0.45u                ; m1 density, own n-well
XMNA A NR VSS VSS sg13_hv_nmos w=4u l=2u

* branch b: VDD - V3 - V1 from replicas of stage-1 m3 and m1
XMB3 B1 B1 VDD VDD sg13_hv_pmos w=0.87u l=0.45u            ; m3 density, 10 uA
XMB1 B B B1 B1 sg13_hv_pmos w=7.27u l=0.45u                ; m1 density, own n-well
XMNB B NR VSS VSS sg13_hv_nmos w=4u l=2u

* divider; the buffer's gate is its only load, so no branch current mismatch reaches the tap
XRA A TAP VSS rppd w=0.5u l=539u                          ; tap at 0.70 of the way from a to b, about 30 mV above the window centre at fast_wcs_hot, hot, where hd3 is centred higher
XRB TAP B VSS rppd w=0.5u l=231u
XCT TAP VDD cap_cmim w=26u l=26u                           ; 1 pF; holds the tap against the pair's Cgs, which would halve the loop gain near 10 MHz

* buffer tail, six source units
XRPT VDD PT VSS rppd w=1u l=77u m=6                        ; unit: 20k, 10 uA
XMPT T VBP PT VDD sg13_hv_pmos w=9u l=0.45u ng=2 m=6       ; unit: 10 uA, no cascode, as the tail needs VCMI + VSG + 0.4 V only

* pmos pair, as the tap runs from 0.7 V to 1.8 V over the corners and an nmos pair would not start below 1.1 V
XMI1 D1 TAP T T sg13_hv_pmos w=160u l=1u ng=16            ; 30 uA, gm 0.4 mS at tt for 2.5 kOhm; 1 um long, so the 1 V drain step to VCMI costs under 5 mV of offset
XMI2 VCMI VCMS T T sg13_hv_pmos w=160u l=1u ng=16         ; same well as XMI1, tied to the tail

* nmos mirror load
XMM1 D1 D1 VSS VSS sg13_hv_nmos w=20u l=2u ng=4            ; VGS 0.92 V at 91 uA keeps the pair 0.29 V out of triode at a 0.7 V tap; long for the offset
XMM2 VCMI D1 VSS VSS sg13_hv_nmos w=20u l=2u ng=4

* dominant pole on the output; an external load capacitance only adds to it
XCC VCMI VSS cap_cmim w=26u l=26u                          ; 1 pF, top plate on VCMI

.ends jorf_vcm
