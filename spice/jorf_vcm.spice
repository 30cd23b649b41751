* jorf_vcm: input common-mode reference at the window centre, VDD - 2 V1 - V3/2

.subckt jorf_vcm VBP VBPC VCMI VDD VSS

* local nmos mirror, fed by one source unit
XRPR VDD P0R VSS rppd w=1u l=77u                           ; source unit, 10 uA
XMPR P1R VBP P0R VDD sg13_hv_pmos w=9u l=0.45u ng=2
XMCR NR VBPC P1R VDD sg13_hv_pmos w=10u l=0.45u             ; cascode for the mirror ratio
XMNR NR NR VSS VSS sg13_hv_nmos w=4u l=2u                  ; long for matching, gm/ID 6

* branch a: VDD - 2 V1 from replicas of m2 and m1
XMA2 A1 A1 VDD VDD sg13_hv_pmos w=7.27u l=0.45u            ; m2 density, 10 uA
XMA1 A A A1 A1 sg13_hv_pmos w=7.27u l=0.45u                ; m1 density, own n-well
XMNA A NR VSS VSS sg13_hv_nmos w=4u l=2u

* branch b: VDD - V3 from a replica of stage-1 m3
XMB3 B B VDD VDD sg13_hv_pmos w=0.87u l=0.45u              ; m3 density, 10 uA
XMNB B NR VSS VSS sg13_hv_nmos w=4u l=2u

* midpoint VDD - V1 - V3/2; 200k keeps the divider current near 1 uA
XRA A F VSS rppd w=0.5u l=385u
XRB F B VSS rppd w=0.5u l=385u

* down by one more V1: a source unit replaces at F the current that the diode takes
XRPF VDD P0F VSS rppd w=1u l=77u
XMPF P1F VBP P0F VDD sg13_hv_pmos w=9u l=0.45u ng=2
XMCF F VBPC P1F VDD sg13_hv_pmos w=10u l=0.45u
XMD1 VCMI VCMI F F sg13_hv_pmos w=7.27u l=0.45u            ; m1 density, own n-well
XMND VCMI NR VSS VSS sg13_hv_nmos w=4u l=2u

.ends jorf_vcm
