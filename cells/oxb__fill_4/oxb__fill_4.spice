* oxb__fill_4 -- filler, no devices.  Hand-written schematic for LVS.
.subckt oxb__fill_4 VGND VPWR VNB VPB
.ends
