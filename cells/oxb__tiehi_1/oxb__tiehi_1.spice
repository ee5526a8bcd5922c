* oxb__tiehi_1 -- HI = 1.  Hand-written schematic for LVS (not from layout).
* Feedback tie: no gate on a rail.  nfet body VNB, pfet_01v8_hvt body VPB.
.subckt oxb__tiehi_1 HI VGND VPWR VNB VPB
XMP HI n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN n1 HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
