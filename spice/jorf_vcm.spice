* jorf_vcm: input common-mode reference at the window centre, VDD - 2 V1 - V3/2

.subckt jorf_vcm VBP VBPC VCMI VDD VSS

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

* midpoint; the divider is the only load on VCMI, so no branch current mismatch reaches it
XRA A VCMI VSS rppd w=0.5u l=424u
XRB VCMI B VSS rppd w=0.5u l=346u

.ends jorf_vcm
