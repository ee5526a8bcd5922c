* oxb__fill_8 -- filler, no devices.  Hand-written schematic for LVS.
.subckt oxb__fill_8 VGND VPWR VNB VPB
.ends
