* oxb__mux2_1 -- X = S ? A1 : A0.  Hand-written schematic for LVS (not from layout).
* S inverter -> sb; mux-inverter y = !(S ? A1 : A0); output inverter y -> X.
* nfets in the isolated pwell (body VNB), pfet_01v8_hvt in nwell (body VPB).
.subckt oxb__mux2_1 A0 A1 S X VGND VPWR VNB VPB
* S inverter
XMN1 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* A0 branch: conducts when S = 0
XMN2 VGND sb n0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 n0 A0 y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 VPWR S p0 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP3 p0 A0 y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* A1 branch: conducts when S = 1
XMN4 y A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 n1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP4 y A1 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP5 p1 sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* output inverter
XMN6 X y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP6 X y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
