* oxb__clkbuf_8 -- X = A, clock buffer, 2-finger then 8-finger inverter.  Hand-written schematic for LVS (not from layout).
* nfet in the isolated pwell (body VNB), pfet_01v8_hvt in nwell (body VPB).
* One line per stage; m = number of fingers (netgen merges the parallel fingers).
.subckt oxb__clkbuf_8 A X VGND VPWR VNB VPB
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 m=2
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.6 l=0.15 m=2
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 m=8
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.6 l=0.15 m=8
.ends
