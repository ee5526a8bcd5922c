* oxb__inv_1 -- Y = !A.  Hand-written schematic for LVS (not from layout).
* nfet in the isolated pwell (body VNB), pfet_01v8_hvt in nwell (body VPB).
.subckt oxb__inv_1 A Y VGND VPWR VNB VPB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
