* oxb__fill_2 -- filler, no devices.  Hand-written schematic for LVS.
.subckt oxb__fill_2 VGND VPWR VNB VPB
.ends
