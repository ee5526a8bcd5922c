* oxb__tapvb_1 -- no devices: wells and taps only.  Hand-written schematic for LVS.
.subckt oxb__tapvb_1 VGND VPWR VNB VPB
.ends
