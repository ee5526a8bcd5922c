* oxb__clkbuf_16 -- X = A, clock buffer, 4-finger then 16-finger inverter.  Hand-written schematic for LVS (not from layout).
* nfet in the isolated pwell (body VNB), pfet_01v8_hvt in nwell (body VPB).
* One line per stage; m = number of fingers (netgen merges the parallel fingers).
.subckt oxb__clkbuf_16 A X VGND VPWR VNB VPB
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 m=4
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.6 l=0.15 m=4
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 m=16
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.6 l=0.15 m=16
.ends
