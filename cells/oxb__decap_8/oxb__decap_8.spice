* oxb__decap_8 -- decoupling capacitor.  Hand-written schematic for LVS.
* Tie pair XMNT/XMPT holds X high, Y low; caps XMNC* (G=X) and XMPC* (G=Y).
.subckt oxb__decap_8 VGND VPWR VNB VPB
XMNT Y X VGND VNB sky130_fd_pr__nfet_01v8 w=1.29 l=0.15
XMPT X Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.52 l=0.15
XMNC1 VGND X VGND VNB sky130_fd_pr__nfet_01v8 w=1.29 l=1.03
XMNC2 VGND X VGND VNB sky130_fd_pr__nfet_01v8 w=1.29 l=1.03
XMPC1 VPWR Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.52 l=1.03
XMPC2 VPWR Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.52 l=1.03
.ends
