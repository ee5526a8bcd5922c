* oxb__inv_4 -- Y = !A, 4 fingers.  Hand-written schematic for LVS (not from layout).
* nfet in the isolated pwell (body VNB), pfet_01v8_hvt in nwell (body VPB).
* One line per stage; m = number of fingers (netgen merges the parallel fingers).
.subckt oxb__inv_4 A Y VGND VPWR VNB VPB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 m=4
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.6 l=0.15 m=4
.ends
