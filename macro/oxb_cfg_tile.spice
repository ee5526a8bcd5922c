* oxb_cfg_tile -- the macro's 4-bit slice, hand-written structural netlist
* (cell definitions: cells/*/*.spice).  Scan chain SI -> F0 -> F1 -> F2 -> F3;
* F3's Q (Q3) is the tile's scan output.  RET is a feed-through wire (the
* macro's scan return), no device on it.
* oxb__sedfxtp_1 pins: CLK D DE SCD SCE Q VGND VPWR VNB VPB (the cells' port order, SPEC.md 5.2)
.subckt oxb_cfg_tile SI D0 D1 D2 D3 CLK WE SCE Q0 Q1 Q2 Q3 RET VGND VPWR VNB VPB
XF0 CLK D0 WE SI SCE Q0 VGND VPWR VNB VPB oxb__sedfxtp_1
XT0 VGND VPWR VNB VPB oxb__tapvb_1
XF1 CLK D1 WE Q0 SCE Q1 VGND VPWR VNB VPB oxb__sedfxtp_1
XF2 CLK D2 WE Q1 SCE Q2 VGND VPWR VNB VPB oxb__sedfxtp_1
XT1 VGND VPWR VNB VPB oxb__tapvb_1
XF3 CLK D3 WE Q2 SCE Q3 VGND VPWR VNB VPB oxb__sedfxtp_1
.ends
