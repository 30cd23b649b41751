* jorf_stage3: third-order source-follower-coupled cell, real pole and Q = 0.618 pair

.subckt jorf_stage3 INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 VBN VBNC VBP VDD VSS

* positive half
* followers: source tied to own n-well, L 0.45u for fT 1.6 GHz and gm ro 167
XM1P XP INP OUTP OUTP sg13_hv_pmos w=43.6u l=0.45u ng=8    ; gm/ID 9 at 60 uA, gm 0.54 mS
XM2P OUTP YP VDD VDD sg13_hv_pmos w=43.6u l=0.45u ng=8     ; same as M1, same current, so gm2 = gm1
XM3P VSS XP YP YP sg13_hv_pmos w=13u l=0.45u ng=4          ; gm/ID 3.5 at 150 uA: |VGS| 1.17 V opens the window, gm3 within 4% of gm1

* ib1 sink, six units
XMN1P N1P VBN S1P VSS sg13_hv_nmos w=4u l=1u m=6              ; unit: 10 uA, gm/ID 8
XRN1P S1P VSS VSS rppd w=1u l=29u m=6                    ; unit: 7.5k, keeps the cascode out of triode at ss, bcs, 125 C
XMC1P XP VBNC N1P VSS sg13_hv_nmos w=4u l=0.45u m=6           ; unit cascode, small drain at x

* ib2 source, fifteen units; degenerated, not cascoded, because y is a follower output
* and a cascode would take 0.25 V of the 0.6 V that ib2 has at ff and 125 C
XRP2P VDD P2P VSS rppd w=1u l=77u m=15                   ; unit: 20k, noise gm 33 uS a unit
XMP2P YP VBP P2P VDD sg13_hv_pmos w=9u l=0.45u ng=2 m=15      ; unit: 10 uA

* c1 bank, x to out; switches on the out side, because an on switch's channel
* capacitance at x would detune the poles with the code, while at out it only adds to c2
XC1P XP OUTP cap_cmim w=12.01u l=12.01u m=9                    ; top plate on x; whole units of the array's cell
XC1P0 XP C1P0 cap_cmim w=12.01u l=12.01u m=1                    ; lsb, the array's unit
XC1P1 XP C1P1 cap_cmim w=12.01u l=12.01u m=2
XC1P2 XP C1P2 cap_cmim w=12.01u l=12.01u m=4
XC1P3 XP C1P3 cap_cmim w=12.01u l=12.01u m=8                    ; msb
XS1P0 C1P0 TRIM0 OUTP VSS sg13_hv_nmos w=16u l=0.45u ng=4 m=1 ; 507 ohm at tt, 1020 ohm at fast_wcs_hot
XS1P1 C1P1 TRIM1 OUTP VSS sg13_hv_nmos w=16u l=0.45u ng=4 m=2
XS1P2 C1P2 TRIM2 OUTP VSS sg13_hv_nmos w=16u l=0.45u ng=4 m=4
XS1P3 C1P3 TRIM3 OUTP VSS sg13_hv_nmos w=16u l=0.45u ng=4 m=8

* c2 bank, out to ground
XC2P OUTP VSS cap_cmim w=5.87u l=5.87u m=5                         ; whole units, sized with the extracted output and x loads
XC2P0 OUTP C2P0 cap_cmim w=5.87u l=5.87u m=1                        ; lsb, the array's unit
XC2P1 OUTP C2P1 cap_cmim w=5.87u l=5.87u m=2
XC2P2 OUTP C2P2 cap_cmim w=5.87u l=5.87u m=4
XC2P3 OUTP C2P3 cap_cmim w=5.87u l=5.87u m=8                        ; msb
XS2P0 C2P0 TRIM0 VSS VSS sg13_hv_nmos w=6.3u l=0.45u ng=2 m=1 ; 226 ohm at tt, 351 ohm at slow_bcs_hot
XS2P1 C2P1 TRIM1 VSS VSS sg13_hv_nmos w=6.3u l=0.45u ng=2 m=2
XS2P2 C2P2 TRIM2 VSS VSS sg13_hv_nmos w=6.3u l=0.45u ng=2 m=4
XS2P3 C2P3 TRIM3 VSS VSS sg13_hv_nmos w=6.3u l=0.45u ng=2 m=8

* c3 bank, y to ground
XC3P YP VSS cap_cmim w=3.99u l=3.99u m=7                        ; whole units, sized with the extracted y load
XC3P0 YP C3P0 cap_cmim w=3.99u l=3.99u m=1                      ; lsb, the array's unit
XC3P1 YP C3P1 cap_cmim w=3.99u l=3.99u m=2
XC3P2 YP C3P2 cap_cmim w=3.99u l=3.99u m=4
XC3P3 YP C3P3 cap_cmim w=3.99u l=3.99u m=8                      ; msb
XS3P0 C3P0 TRIM0 VSS VSS sg13_hv_nmos w=2.3u l=0.45u ng=1 m=1 ; 627 ohm at tt, 974 ohm at slow_bcs_hot
XS3P1 C3P1 TRIM1 VSS VSS sg13_hv_nmos w=2.3u l=0.45u ng=1 m=2
XS3P2 C3P2 TRIM2 VSS VSS sg13_hv_nmos w=2.3u l=0.45u ng=1 m=4
XS3P3 C3P3 TRIM3 VSS VSS sg13_hv_nmos w=2.3u l=0.45u ng=1 m=8

* negative half
XM1N XN INN OUTN OUTN sg13_hv_pmos w=43.6u l=0.45u ng=8
XM2N OUTN YN VDD VDD sg13_hv_pmos w=43.6u l=0.45u ng=8
XM3N VSS XN YN YN sg13_hv_pmos w=13u l=0.45u ng=4

XMN1N N1N VBN S1N VSS sg13_hv_nmos w=4u l=1u m=6
XRN1N S1N VSS VSS rppd w=1u l=29u m=6
XMC1N XN VBNC N1N VSS sg13_hv_nmos w=4u l=0.45u m=6

XRP2N VDD P2N VSS rppd w=1u l=77u m=15
XMP2N YN VBP P2N VDD sg13_hv_pmos w=9u l=0.45u ng=2 m=15

XC1N XN OUTN cap_cmim w=12.01u l=12.01u m=9
XC1N0 XN C1N0 cap_cmim w=12.01u l=12.01u m=1
XC1N1 XN C1N1 cap_cmim w=12.01u l=12.01u m=2
XC1N2 XN C1N2 cap_cmim w=12.01u l=12.01u m=4
XC1N3 XN C1N3 cap_cmim w=12.01u l=12.01u m=8
XS1N0 C1N0 TRIM0 OUTN VSS sg13_hv_nmos w=16u l=0.45u ng=4 m=1
XS1N1 C1N1 TRIM1 OUTN VSS sg13_hv_nmos w=16u l=0.45u ng=4 m=2
XS1N2 C1N2 TRIM2 OUTN VSS sg13_hv_nmos w=16u l=0.45u ng=4 m=4
XS1N3 C1N3 TRIM3 OUTN VSS sg13_hv_nmos w=16u l=0.45u ng=4 m=8

XC2N OUTN VSS cap_cmim w=5.87u l=5.87u m=5
XC2N0 OUTN C2N0 cap_cmim w=5.87u l=5.87u m=1
XC2N1 OUTN C2N1 cap_cmim w=5.87u l=5.87u m=2
XC2N2 OUTN C2N2 cap_cmim w=5.87u l=5.87u m=4
XC2N3 OUTN C2N3 cap_cmim w=5.87u l=5.87u m=8
XS2N0 C2N0 TRIM0 VSS VSS sg13_hv_nmos w=6.3u l=0.45u ng=2 m=1
XS2N1 C2N1 TRIM1 VSS VSS sg13_hv_nmos w=6.3u l=0.45u ng=2 m=2
XS2N2 C2N2 TRIM2 VSS VSS sg13_hv_nmos w=6.3u l=0.45u ng=2 m=4
XS2N3 C2N3 TRIM3 VSS VSS sg13_hv_nmos w=6.3u l=0.45u ng=2 m=8

XC3N YN VSS cap_cmim w=3.99u l=3.99u m=7
XC3N0 YN C3N0 cap_cmim w=3.99u l=3.99u m=1
XC3N1 YN C3N1 cap_cmim w=3.99u l=3.99u m=2
XC3N2 YN C3N2 cap_cmim w=3.99u l=3.99u m=4
XC3N3 YN C3N3 cap_cmim w=3.99u l=3.99u m=8
XS3N0 C3N0 TRIM0 VSS VSS sg13_hv_nmos w=2.3u l=0.45u ng=1 m=1
XS3N1 C3N1 TRIM1 VSS VSS sg13_hv_nmos w=2.3u l=0.45u ng=1 m=2
XS3N2 C3N2 TRIM2 VSS VSS sg13_hv_nmos w=2.3u l=0.45u ng=1 m=4
XS3N3 C3N3 TRIM3 VSS VSS sg13_hv_nmos w=2.3u l=0.45u ng=1 m=8

.ends jorf_stage3
