* jorf_stage2: second-order source-follower-coupled cell, Q = 1.618 pair

.subckt jorf_stage2 INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 VBN VBNC VBP VDD VSS

* positive half
* followers: source tied to own n-well, L 0.45u for fT 1.6 GHz and gm ro 167
XM1P XP INP OUTP OUTP sg13_hv_pmos w=43.6u l=0.45u ng=8    ; gm/ID 9 at 60 uA, gm 0.54 mS
XM2P OUTP YP VDD VDD sg13_hv_pmos w=43.6u l=0.45u ng=8     ; same as M1, same current, so gm2 = gm1
XM3P VSS XP YP YP sg13_hv_pmos w=109u l=0.45u ng=20        ; gm/ID 9 at 150 uA: 1.35 mS puts the y pole near 25 fc

* ib1 sink, six units, each its own instance so that mismatch draws apart
XIB1P1 XP N1P S1P VBN VBNC VSS jorf_sink_unit
XIB1P2 XP N1P S1P VBN VBNC VSS jorf_sink_unit
XIB1P3 XP N1P S1P VBN VBNC VSS jorf_sink_unit
XIB1P4 XP N1P S1P VBN VBNC VSS jorf_sink_unit
XIB1P5 XP N1P S1P VBN VBNC VSS jorf_sink_unit
XIB1P6 XP N1P S1P VBN VBNC VSS jorf_sink_unit

* ib2 source, fifteen units; degenerated, not cascoded, because y is a follower output
* and a cascode would take 0.25 V of the 0.6 V that ib2 has at ff and 125 C
XIB2P01 YP P2P VBP VDD VSS jorf_source_unit
XIB2P02 YP P2P VBP VDD VSS jorf_source_unit
XIB2P03 YP P2P VBP VDD VSS jorf_source_unit
XIB2P04 YP P2P VBP VDD VSS jorf_source_unit
XIB2P05 YP P2P VBP VDD VSS jorf_source_unit
XIB2P06 YP P2P VBP VDD VSS jorf_source_unit
XIB2P07 YP P2P VBP VDD VSS jorf_source_unit
XIB2P08 YP P2P VBP VDD VSS jorf_source_unit
XIB2P09 YP P2P VBP VDD VSS jorf_source_unit
XIB2P10 YP P2P VBP VDD VSS jorf_source_unit
XIB2P11 YP P2P VBP VDD VSS jorf_source_unit
XIB2P12 YP P2P VBP VDD VSS jorf_source_unit
XIB2P13 YP P2P VBP VDD VSS jorf_source_unit
XIB2P14 YP P2P VBP VDD VSS jorf_source_unit
XIB2P15 YP P2P VBP VDD VSS jorf_source_unit

* c1 bank, out to x; switches on the x side, the only one with gate drive at the
* top of the window, and kept small because their channel capacitance loads x
XC1P OUTP XP cap_cmim w=23.66u l=23.66u                      ; with its bank, spans 1.46 over the codes
XC1P0 OUTP C1P0 cap_cmim w=6.07u l=6.07u m=1             ; lsb narrower than c2's, so c2/c1 and q fall toward code 0
XC1P1 OUTP C1P1 cap_cmim w=6.07u l=6.07u m=2
XC1P2 OUTP C1P2 cap_cmim w=6.07u l=6.07u m=4
XS1P0 C1P0 TRIM0 XP VSS sg13_hv_nmos w=1.5u l=0.45u m=1     ; 2.6k at 1.3 V of gate drive, 200 ps with the lsb
XS1P1 C1P1 TRIM1 XP VSS sg13_hv_nmos w=1.5u l=0.45u m=2
XS1P2 C1P2 TRIM2 XP VSS sg13_hv_nmos w=1.5u l=0.45u m=4

* c2 bank, out to ground
XC2P OUTP VSS cap_cmim w=13.78u l=13.78u                     ; with its bank, the adc load and the wiring, spans 1.75 over the codes
XC2P0 OUTP C2P0 cap_cmim w=10.38u l=10.38u m=1
XC2P1 OUTP C2P1 cap_cmim w=10.38u l=10.38u m=2
XC2P2 OUTP C2P2 cap_cmim w=10.38u l=10.38u m=4
XS2P0 C2P0 TRIM0 VSS VSS sg13_hv_nmos w=10u l=0.45u m=1
XS2P1 C2P1 TRIM1 VSS VSS sg13_hv_nmos w=10u l=0.45u m=2
XS2P2 C2P2 TRIM2 VSS VSS sg13_hv_nmos w=10u l=0.45u m=4

* estimated wire and n-well loads, scaled from the extracted stage 3; each includes twice the
* coupling to the other half, which the differential signal sees as a load to ground
CWXP XP VSS 35f                                            ; devices 12f, c1 bottom plates 15f, halves 8f
CWOP OUTP VSS 125f                                         ; m1 wells 18f, c2 array 48f, devices and channel 34f, halves 25f; the adc load is the testbench's
CWYP YP VSS 55f                                            ; m3 well 20f, devices 22f, halves 13f

* negative half
XM1N XN INN OUTN OUTN sg13_hv_pmos w=43.6u l=0.45u ng=8
XM2N OUTN YN VDD VDD sg13_hv_pmos w=43.6u l=0.45u ng=8
XM3N VSS XN YN YN sg13_hv_pmos w=109u l=0.45u ng=20

XIB1N1 XN N1N S1N VBN VBNC VSS jorf_sink_unit
XIB1N2 XN N1N S1N VBN VBNC VSS jorf_sink_unit
XIB1N3 XN N1N S1N VBN VBNC VSS jorf_sink_unit
XIB1N4 XN N1N S1N VBN VBNC VSS jorf_sink_unit
XIB1N5 XN N1N S1N VBN VBNC VSS jorf_sink_unit
XIB1N6 XN N1N S1N VBN VBNC VSS jorf_sink_unit

XIB2N01 YN P2N VBP VDD VSS jorf_source_unit
XIB2N02 YN P2N VBP VDD VSS jorf_source_unit
XIB2N03 YN P2N VBP VDD VSS jorf_source_unit
XIB2N04 YN P2N VBP VDD VSS jorf_source_unit
XIB2N05 YN P2N VBP VDD VSS jorf_source_unit
XIB2N06 YN P2N VBP VDD VSS jorf_source_unit
XIB2N07 YN P2N VBP VDD VSS jorf_source_unit
XIB2N08 YN P2N VBP VDD VSS jorf_source_unit
XIB2N09 YN P2N VBP VDD VSS jorf_source_unit
XIB2N10 YN P2N VBP VDD VSS jorf_source_unit
XIB2N11 YN P2N VBP VDD VSS jorf_source_unit
XIB2N12 YN P2N VBP VDD VSS jorf_source_unit
XIB2N13 YN P2N VBP VDD VSS jorf_source_unit
XIB2N14 YN P2N VBP VDD VSS jorf_source_unit
XIB2N15 YN P2N VBP VDD VSS jorf_source_unit

XC1N OUTN XN cap_cmim w=23.66u l=23.66u
XC1N0 OUTN C1N0 cap_cmim w=6.07u l=6.07u m=1
XC1N1 OUTN C1N1 cap_cmim w=6.07u l=6.07u m=2
XC1N2 OUTN C1N2 cap_cmim w=6.07u l=6.07u m=4
XS1N0 C1N0 TRIM0 XN VSS sg13_hv_nmos w=1.5u l=0.45u m=1
XS1N1 C1N1 TRIM1 XN VSS sg13_hv_nmos w=1.5u l=0.45u m=2
XS1N2 C1N2 TRIM2 XN VSS sg13_hv_nmos w=1.5u l=0.45u m=4

XC2N OUTN VSS cap_cmim w=13.78u l=13.78u
XC2N0 OUTN C2N0 cap_cmim w=10.38u l=10.38u m=1
XC2N1 OUTN C2N1 cap_cmim w=10.38u l=10.38u m=2
XC2N2 OUTN C2N2 cap_cmim w=10.38u l=10.38u m=4
XS2N0 C2N0 TRIM0 VSS VSS sg13_hv_nmos w=10u l=0.45u m=1
XS2N1 C2N1 TRIM1 VSS VSS sg13_hv_nmos w=10u l=0.45u m=2
XS2N2 C2N2 TRIM2 VSS VSS sg13_hv_nmos w=10u l=0.45u m=4


CWXN XN VSS 35f
CWON OUTN VSS 125f
CWYN YN VSS 55f

.ends jorf_stage2

.subckt jorf_sink_unit D N1 S1 VBN VBNC VSS
XMN N1 VBN S1 VSS sg13_hv_nmos w=4u l=1u                     ; 10 uA, gm/ID 8
XR S1 VSS VSS rppd w=1u l=29u                                ; 7.5k, noise gm 50 uS
XMC D VBNC N1 VSS sg13_hv_nmos w=4u l=0.45u                  ; cascode, small drain at x
.ends jorf_sink_unit

.subckt jorf_source_unit D P2 VBP VDD VSS
XR VDD P2 VSS rppd w=1u l=77u                                ; 20k, noise gm 33 uS
XMP D VBP P2 VDD sg13_hv_pmos w=9u l=0.45u ng=2              ; 10 uA
.ends jorf_source_unit
