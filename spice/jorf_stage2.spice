* jorf_stage2: second-order source-follower-coupled cell, Q = 1.618 pair

.subckt jorf_stage2 INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 VBN VBNC VBP VDD VSS

* positive half
* followers: source tied to own n-well, L 0.45u for fT 1.6 GHz and gm ro 167
XM1P XP INP OUTP OUTP sg13_hv_pmos w=43.6u l=0.45u ng=8    ; gm/ID 9 at 60 uA, gm 0.54 mS
XM2P OUTP YP VDD VDD sg13_hv_pmos w=43.6u l=0.45u ng=8     ; same as M1, same current, so gm2 = gm1
XM3P VSS XP YP YP sg13_hv_pmos w=109u l=0.45u ng=20        ; gm/ID 9 at 150 uA: 1.35 mS puts the y pole near 25 fc

* ib1 sink, six units
XMN1P N1P VBN S1P VSS sg13_hv_nmos w=4u l=1u m=6              ; unit: 10 uA, gm/ID 8
XRN1P S1P VSS VSS rppd w=1u l=29u m=6                    ; unit: 7.5k, noise gm 50 uS a unit
XMC1P XP VBNC N1P VSS sg13_hv_nmos w=4u l=0.45u m=6           ; unit cascode, small drain at x

* ib2 source, fifteen units; degenerated, not cascoded, because y is a follower output
* and a cascode would take 0.25 V of the 0.6 V that ib2 has at ff and 125 C
XRP2P VDD P2P VSS rppd w=1u l=77u m=15                   ; unit: 20k, noise gm 33 uS a unit
XMP2P YP VBP P2P VDD sg13_hv_pmos w=9u l=0.45u ng=2 m=15      ; unit: 10 uA

* c1 bank, out to x; switches on the x side, the only one with gate drive at the
* top of the window, and kept small because their channel capacitance loads x
XC1P OUTP XP cap_cmim w=23.91u l=23.91u                      ; with its bank, spans 1.46 over the codes
XC1P0 OUTP C1P0 cap_cmim w=6.13u l=6.13u m=1             ; lsb narrower than c2's, so c2/c1 and q fall toward code 0
XC1P1 OUTP C1P1 cap_cmim w=6.13u l=6.13u m=2
XC1P2 OUTP C1P2 cap_cmim w=6.13u l=6.13u m=4
XS1P0 C1P0 TRIM0 XP VSS sg13_hv_nmos w=1.5u l=0.45u m=1     ; 2.6k at 1.3 V of gate drive, 200 ps with the lsb
XS1P1 C1P1 TRIM1 XP VSS sg13_hv_nmos w=1.5u l=0.45u m=2
XS1P2 C1P2 TRIM2 XP VSS sg13_hv_nmos w=1.5u l=0.45u m=4

* c2 bank, out to ground
XC2P OUTP VSS cap_cmim w=16.66u l=16.66u                     ; with its bank and the adc load, spans 1.87 over the codes
XC2P0 OUTP C2P0 cap_cmim w=11.21u l=11.21u m=1
XC2P1 OUTP C2P1 cap_cmim w=11.21u l=11.21u m=2
XC2P2 OUTP C2P2 cap_cmim w=11.21u l=11.21u m=4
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

XMN1N N1N VBN S1N VSS sg13_hv_nmos w=4u l=1u m=6
XRN1N S1N VSS VSS rppd w=1u l=29u m=6
XMC1N XN VBNC N1N VSS sg13_hv_nmos w=4u l=0.45u m=6

XRP2N VDD P2N VSS rppd w=1u l=77u m=15
XMP2N YN VBP P2N VDD sg13_hv_pmos w=9u l=0.45u ng=2 m=15

XC1N OUTN XN cap_cmim w=23.91u l=23.91u
XC1N0 OUTN C1N0 cap_cmim w=6.13u l=6.13u m=1
XC1N1 OUTN C1N1 cap_cmim w=6.13u l=6.13u m=2
XC1N2 OUTN C1N2 cap_cmim w=6.13u l=6.13u m=4
XS1N0 C1N0 TRIM0 XN VSS sg13_hv_nmos w=1.5u l=0.45u m=1
XS1N1 C1N1 TRIM1 XN VSS sg13_hv_nmos w=1.5u l=0.45u m=2
XS1N2 C1N2 TRIM2 XN VSS sg13_hv_nmos w=1.5u l=0.45u m=4

XC2N OUTN VSS cap_cmim w=16.66u l=16.66u
XC2N0 OUTN C2N0 cap_cmim w=11.21u l=11.21u m=1
XC2N1 OUTN C2N1 cap_cmim w=11.21u l=11.21u m=2
XC2N2 OUTN C2N2 cap_cmim w=11.21u l=11.21u m=4
XS2N0 C2N0 TRIM0 VSS VSS sg13_hv_nmos w=10u l=0.45u m=1
XS2N1 C2N1 TRIM1 VSS VSS sg13_hv_nmos w=10u l=0.45u m=2
XS2N2 C2N2 TRIM2 VSS VSS sg13_hv_nmos w=10u l=0.45u m=4


CWXN XN VSS 35f
CWON OUTN VSS 125f
CWYN YN VSS 55f

.ends jorf_stage2
