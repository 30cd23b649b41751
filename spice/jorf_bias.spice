.subckt jorf_bias VPB VDD VSS

* unit branch
XMP1 VPB VPB VDD VDD sg13_hv_pmos w=29u l=0.45u ng=8 ; follower length and density, four units wide for matching
XMP1C cascode cascode VPB VPB sg13_hv_pmos w=29u l=0.45u ng=8 ; same as XMP2C and the mirror copy cascodes
XMN1C cascode vnc drain1 VSS sg13_hv_nmos w=320u l=0.45u ng=64 ; sink unit cascode, gives XMN1 the VDS of XMN2
XMN1 drain1 vn tail1 VSS sg13_hv_nmos w=240u l=1u ng=48 ; sink unit device
XRN1 tail1 VSS VSS rppd w=4u l=95u ; sink unit degeneration

* degenerated branch
XR VDD source VSS rppd w=4u l=63u ; 40 uA at tt, gm of XMP1 is 1.47/R
XMP2 drain2 VPB source source sg13_hv_pmos w=232u l=0.45u ng=64 ; eight times XMP1 in its own n-well
XMP2C vnc cascode drain2 drain2 sg13_hv_pmos w=29u l=0.45u ng=8 ; as XMP1C at the same current, holds drain2 at VPB
XMN2C vnc vnc vn VSS sg13_hv_nmos w=320u l=0.45u ng=64 ; sink unit cascode as a diode
XMN2 vn vn tail2 VSS sg13_hv_nmos w=240u l=1u ng=48 ; sink unit device as a diode
XRN2 tail2 VSS VSS rppd w=4u l=95u ; sink unit degeneration

* supply bypass
* VPB and cascode ride on VDD through these caps, so supply steps do not reach the core current.
* They also keep VSG near zero on a slow ramp, so only the start-up branch can start the core.
XCP VPB VDD cap_cmim w=20u l=20u ; 0.6 pF, several times the VPB gate and junction load
XCC cascode VDD cap_cmim w=20u l=20u ; 0.6 pF, the same for cascode and the XMN1C drain junction

* start-up
XMPU kick VSS VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 ; long, 1.3 to 3.6 uA pull-up
XMSN kick vn VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ; outruns XMPU once vn is up
XMINJ cascode kick VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; small, leaks under 0.1 nA when off

.ends jorf_bias
