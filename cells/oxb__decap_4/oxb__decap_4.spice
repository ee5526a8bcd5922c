* oxb__decap_4 -- decoupling capacitor.  Hand-written schematic for LVS.
* Tie pair XMNT/XMPT holds X high, Y low; caps XMNC (G=X) and XMPC (G=Y).
.subckt oxb__decap_4 VGND VPWR VNB VPB
XMNT Y X VGND VNB sky130_fd_pr__nfet_01v8 w=1.29 l=0.15
XMPT X Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.52 l=0.15
XMNC VGND X VGND VNB sky130_fd_pr__nfet_01v8 w=1.29 l=0.5
XMPC VPWR Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.52 l=0.5
.ends
