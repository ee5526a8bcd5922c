* oxb__endcapl_4 -- no devices: wells and taps only.  Hand-written schematic for LVS.
.subckt oxb__endcapl_4 VGND VPWR VNB VPB
.ends
