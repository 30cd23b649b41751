* jorf_stage2: second-order source-follower-coupled cell, Q = 1.618 pair

.subckt jorf_stage2 INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 VBN VBNC VBP VDD VSS

* positive half
* followers: source tied to own n-well, L 0.4u, the shortest, for the highest fT: the high-Q pair's Q
* rises with the corner frequency through their gate capacitance, and the fast corners reach 90 MHz at code 0
XM1P XP INP OUTP OUTP sg13_hv_pmos w=51.6u l=0.40u ng=10  ; gm/ID 9 at 80 uA, gm 0.72 mS, four thirds of stage 3's
XM2P OUTP YP VDD VDD sg13_hv_pmos w=51.6u l=0.40u ng=10  ; same as M1, same current, so gm2 = gm1
XM3P VSS XP YP YP sg13_hv_pmos w=129u l=0.40u ng=24  ; gm/ID 9 at 200 uA: 1.8 mS puts the y pole near 25 fc

* ib1 sink, eight units, each its own instance so that mismatch draws apart
XIB1P1 XP N1P S1P VBN VBNC VSS jorf_sink_unit
XIB1P2 XP N1P S1P VBN VBNC VSS jorf_sink_unit
XIB1P3 XP N1P S1P VBN VBNC VSS jorf_sink_unit
XIB1P4 XP N1P S1P VBN VBNC VSS jorf_sink_unit
XIB1P5 XP N1P S1P VBN VBNC VSS jorf_sink_unit
XIB1P6 XP N1P S1P VBN VBNC VSS jorf_sink_unit
XIB1P7 XP N1P S1P VBN VBNC VSS jorf_sink_unit
XIB1P8 XP N1P S1P VBN VBNC VSS jorf_sink_unit

* ib2 source, twenty units; degenerated, not cascoded, because y is a follower output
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
XIB2P16 YP P2P VBP VDD VSS jorf_source_unit
XIB2P17 YP P2P VBP VDD VSS jorf_source_unit
XIB2P18 YP P2P VBP VDD VSS jorf_source_unit
XIB2P19 YP P2P VBP VDD VSS jorf_source_unit
XIB2P20 YP P2P VBP VDD VSS jorf_source_unit

* c1 bank, out to x; switches on the x side, the only one with gate drive at the
* top of the window, and kept small because their channel capacitance loads x
XC1P OUTP XP cap_cmim w=26.29u l=26.29u  ; with its bank, spans 1.57 over the codes
XC1P0 OUTP C1P0 cap_cmim w=5.12u l=5.12u m=1  ; lsb
XC1P1 OUTP C1P1 cap_cmim w=5.12u l=5.12u m=2
XC1P2 OUTP C1P2 cap_cmim w=5.12u l=5.12u m=4
XC1P3 OUTP C1P3 cap_cmim w=5.12u l=5.12u m=8
XS1P0 C1P0 TRIM0 XP VSS sg13_hv_nmos w=1.50u l=0.45u m=1  ; 2.8k at tt, 7.7k at fast_wcs_hot
XS1P1 C1P1 TRIM1 XP VSS sg13_hv_nmos w=1.50u l=0.45u m=2
XS1P2 C1P2 TRIM2 XP VSS sg13_hv_nmos w=1.50u l=0.45u m=4
XS1P3 C1P3 TRIM3 XP VSS sg13_hv_nmos w=1.50u l=0.45u m=8

* c2 bank, out to ground
XC2P OUTP VSS cap_cmim w=9.80u l=9.80u  ; with its bank, the adc load and the wiring, spans about 2.8 over the codes
XC2P0 OUTP C2P0 cap_cmim w=10.41u l=10.41u m=1  ; lsb
XC2P1 OUTP C2P1 cap_cmim w=10.41u l=10.41u m=2
XC2P2 OUTP C2P2 cap_cmim w=10.41u l=10.41u m=4
XC2P3 OUTP C2P3 cap_cmim w=10.41u l=10.41u m=8
XS2P0 C2P0 TRIM0 VSS VSS sg13_hv_nmos w=10u l=0.45u m=1  ; 140 ohm at tt, 215 ohm at slow_bcs_hot
XS2P1 C2P1 TRIM1 VSS VSS sg13_hv_nmos w=10u l=0.45u m=2
XS2P2 C2P2 TRIM2 VSS VSS sg13_hv_nmos w=10u l=0.45u m=4
XS2P3 C2P3 TRIM3 VSS VSS sg13_hv_nmos w=10u l=0.45u m=8

* estimated wire and n-well loads, scaled from the extracted stage 3 and the larger devices; each
* includes twice the coupling to the other half, which the differential signal sees as a load to ground
CWXP XP VSS 46f  ; devices 16f, c1 bottom plates 20f, halves 10f
CWOP OUTP VSS 177f  ; m1 wells 24f, c2 array 78f, devices and channel 45f, halves 30f; the adc load is the testbench's
CWYP YP VSS 71f  ; m3 well 27f, devices 29f, halves 15f

* negative half
XM1N XN INN OUTN OUTN sg13_hv_pmos w=51.6u l=0.40u ng=10
XM2N OUTN YN VDD VDD sg13_hv_pmos w=51.6u l=0.40u ng=10
XM3N VSS XN YN YN sg13_hv_pmos w=129u l=0.40u ng=24

XIB1N1 XN N1N S1N VBN VBNC VSS jorf_sink_unit
XIB1N2 XN N1N S1N VBN VBNC VSS jorf_sink_unit
XIB1N3 XN N1N S1N VBN VBNC VSS jorf_sink_unit
XIB1N4 XN N1N S1N VBN VBNC VSS jorf_sink_unit
XIB1N5 XN N1N S1N VBN VBNC VSS jorf_sink_unit
XIB1N6 XN N1N S1N VBN VBNC VSS jorf_sink_unit
XIB1N7 XN N1N S1N VBN VBNC VSS jorf_sink_unit
XIB1N8 XN N1N S1N VBN VBNC VSS jorf_sink_unit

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
XIB2N16 YN P2N VBP VDD VSS jorf_source_unit
XIB2N17 YN P2N VBP VDD VSS jorf_source_unit
XIB2N18 YN P2N VBP VDD VSS jorf_source_unit
XIB2N19 YN P2N VBP VDD VSS jorf_source_unit
XIB2N20 YN P2N VBP VDD VSS jorf_source_unit

XC1N OUTN XN cap_cmim w=26.29u l=26.29u
XC1N0 OUTN C1N0 cap_cmim w=5.12u l=5.12u m=1
XC1N1 OUTN C1N1 cap_cmim w=5.12u l=5.12u m=2
XC1N2 OUTN C1N2 cap_cmim w=5.12u l=5.12u m=4
XC1N3 OUTN C1N3 cap_cmim w=5.12u l=5.12u m=8
XS1N0 C1N0 TRIM0 XN VSS sg13_hv_nmos w=1.50u l=0.45u m=1
XS1N1 C1N1 TRIM1 XN VSS sg13_hv_nmos w=1.50u l=0.45u m=2
XS1N2 C1N2 TRIM2 XN VSS sg13_hv_nmos w=1.50u l=0.45u m=4
XS1N3 C1N3 TRIM3 XN VSS sg13_hv_nmos w=1.50u l=0.45u m=8

XC2N OUTN VSS cap_cmim w=9.80u l=9.80u
XC2N0 OUTN C2N0 cap_cmim w=10.41u l=10.41u m=1
XC2N1 OUTN C2N1 cap_cmim w=10.41u l=10.41u m=2
XC2N2 OUTN C2N2 cap_cmim w=10.41u l=10.41u m=4
XC2N3 OUTN C2N3 cap_cmim w=10.41u l=10.41u m=8
XS2N0 C2N0 TRIM0 VSS VSS sg13_hv_nmos w=10u l=0.45u m=1
XS2N1 C2N1 TRIM1 VSS VSS sg13_hv_nmos w=10u l=0.45u m=2
XS2N2 C2N2 TRIM2 VSS VSS sg13_hv_nmos w=10u l=0.45u m=4
XS2N3 C2N3 TRIM3 VSS VSS sg13_hv_nmos w=10u l=0.45u m=8

CWXN XN VSS 46f
CWON OUTN VSS 177f
CWYN YN VSS 71f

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
