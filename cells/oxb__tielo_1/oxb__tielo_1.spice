* oxb__tielo_1 -- LO = 0.  Hand-written schematic for LVS (not from layout).
* Feedback tie: no gate on a rail.  nfet body VNB, pfet_01v8_hvt body VPB.
.subckt oxb__tielo_1 LO VGND VPWR VNB VPB
XMN LO n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP n1 LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
