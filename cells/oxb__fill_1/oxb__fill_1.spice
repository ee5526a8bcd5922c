* oxb__fill_1 -- filler, no devices.  Hand-written schematic for LVS.
.subckt oxb__fill_1 VGND VPWR VNB VPB
.ends
