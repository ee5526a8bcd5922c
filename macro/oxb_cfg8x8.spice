* oxb_cfg8x8 -- 8-word x 8-bit scan configuration register, hand-written
* structural netlist (cells: cells/*/*.spice; slice: macro/oxb_cfg_tile.spice).
* Word w sits in row w+1 (tile A: bits 0..3, tile B: bits 4..7); row 0 holds
* the buffers.  Scan chain: SI -> word 0 bits 0..7 -> word 1 ... -> Q[63]
* (the scan output): each row's RET feed-through carries the previous row's
* last Q (the SI pin for word 0) to its left end, where it enters tile A.
* oxb_cfg_tile pins: SI D0 D1 D2 D3 CLK WE SCE Q0 Q1 Q2 Q3 RET VGND VPWR VNB VPB
.subckt oxb_cfg8x8 CLK SCE SI DIN[0] DIN[1] DIN[2] DIN[3] DIN[4] DIN[5] DIN[6] DIN[7]
+ WE[0] WE[1] WE[2] WE[3] WE[4] WE[5] WE[6] WE[7]
+ Q[0] Q[1] Q[2] Q[3] Q[4] Q[5] Q[6] Q[7] Q[8] Q[9] Q[10] Q[11] Q[12] Q[13] Q[14] Q[15]
+ Q[16] Q[17] Q[18] Q[19] Q[20] Q[21] Q[22] Q[23] Q[24] Q[25] Q[26] Q[27] Q[28] Q[29] Q[30] Q[31]
+ Q[32] Q[33] Q[34] Q[35] Q[36] Q[37] Q[38] Q[39] Q[40] Q[41] Q[42] Q[43] Q[44] Q[45] Q[46] Q[47]
+ Q[48] Q[49] Q[50] Q[51] Q[52] Q[53] Q[54] Q[55] Q[56] Q[57] Q[58] Q[59] Q[60] Q[61] Q[62] Q[63]
+ VGND VPWR VNB VPB
* ---- row 0: buffers, taps, decaps, end cells
XCB CLK clkb VGND VPWR VNB VPB oxb__clkbuf_16
XSB SCE sceb VGND VPWR VNB VPB oxb__buf_8
XS0 VGND VPWR VNB VPB oxb__endcapl_4
XS1 VGND VPWR VNB VPB oxb__decap_4
XS2 VGND VPWR VNB VPB oxb__tapvb_1
XS3 VGND VPWR VNB VPB oxb__decap_8
XS4 VGND VPWR VNB VPB oxb__decap_8
XS5 VGND VPWR VNB VPB oxb__decap_8
XS6 VGND VPWR VNB VPB oxb__tapvb_1
XS7 VGND VPWR VNB VPB oxb__decap_8
XS8 VGND VPWR VNB VPB oxb__decap_8
XS9 VGND VPWR VNB VPB oxb__decap_8
XS10 VGND VPWR VNB VPB oxb__tapvb_1
XS13 VGND VPWR VNB VPB oxb__tapvb_1
XS14 VGND VPWR VNB VPB oxb__decap_8
XS15 VGND VPWR VNB VPB oxb__decap_8
XS16 VGND VPWR VNB VPB oxb__decap_8
XS17 VGND VPWR VNB VPB oxb__tapvb_1
XS18 VGND VPWR VNB VPB oxb__decap_8
XS19 VGND VPWR VNB VPB oxb__decap_8
XS20 VGND VPWR VNB VPB oxb__decap_8
XS21 VGND VPWR VNB VPB oxb__tapvb_1
XS22 VGND VPWR VNB VPB oxb__fill_2
XS23 VGND VPWR VNB VPB oxb__decap_4
XS24 VGND VPWR VNB VPB oxb__endcapr_4
* ---- rows 1..8: words 0..7
XA1 SI DIN[0] DIN[1] DIN[2] DIN[3] clkb WE[0] sceb Q[0] Q[1] Q[2] Q[3] SI VGND VPWR VNB VPB oxb_cfg_tile
XB1 Q[3] DIN[4] DIN[5] DIN[6] DIN[7] clkb WE[0] sceb Q[4] Q[5] Q[6] Q[7] SI VGND VPWR VNB VPB oxb_cfg_tile
XA2 Q[7] DIN[0] DIN[1] DIN[2] DIN[3] clkb WE[1] sceb Q[8] Q[9] Q[10] Q[11] Q[7] VGND VPWR VNB VPB oxb_cfg_tile
XB2 Q[11] DIN[4] DIN[5] DIN[6] DIN[7] clkb WE[1] sceb Q[12] Q[13] Q[14] Q[15] Q[7] VGND VPWR VNB VPB oxb_cfg_tile
XA3 Q[15] DIN[0] DIN[1] DIN[2] DIN[3] clkb WE[2] sceb Q[16] Q[17] Q[18] Q[19] Q[15] VGND VPWR VNB VPB oxb_cfg_tile
XB3 Q[19] DIN[4] DIN[5] DIN[6] DIN[7] clkb WE[2] sceb Q[20] Q[21] Q[22] Q[23] Q[15] VGND VPWR VNB VPB oxb_cfg_tile
XA4 Q[23] DIN[0] DIN[1] DIN[2] DIN[3] clkb WE[3] sceb Q[24] Q[25] Q[26] Q[27] Q[23] VGND VPWR VNB VPB oxb_cfg_tile
XB4 Q[27] DIN[4] DIN[5] DIN[6] DIN[7] clkb WE[3] sceb Q[28] Q[29] Q[30] Q[31] Q[23] VGND VPWR VNB VPB oxb_cfg_tile
XA5 Q[31] DIN[0] DIN[1] DIN[2] DIN[3] clkb WE[4] sceb Q[32] Q[33] Q[34] Q[35] Q[31] VGND VPWR VNB VPB oxb_cfg_tile
XB5 Q[35] DIN[4] DIN[5] DIN[6] DIN[7] clkb WE[4] sceb Q[36] Q[37] Q[38] Q[39] Q[31] VGND VPWR VNB VPB oxb_cfg_tile
XA6 Q[39] DIN[0] DIN[1] DIN[2] DIN[3] clkb WE[5] sceb Q[40] Q[41] Q[42] Q[43] Q[39] VGND VPWR VNB VPB oxb_cfg_tile
XB6 Q[43] DIN[4] DIN[5] DIN[6] DIN[7] clkb WE[5] sceb Q[44] Q[45] Q[46] Q[47] Q[39] VGND VPWR VNB VPB oxb_cfg_tile
XA7 Q[47] DIN[0] DIN[1] DIN[2] DIN[3] clkb WE[6] sceb Q[48] Q[49] Q[50] Q[51] Q[47] VGND VPWR VNB VPB oxb_cfg_tile
XB7 Q[51] DIN[4] DIN[5] DIN[6] DIN[7] clkb WE[6] sceb Q[52] Q[53] Q[54] Q[55] Q[47] VGND VPWR VNB VPB oxb_cfg_tile
XA8 Q[55] DIN[0] DIN[1] DIN[2] DIN[3] clkb WE[7] sceb Q[56] Q[57] Q[58] Q[59] Q[55] VGND VPWR VNB VPB oxb_cfg_tile
XB8 Q[59] DIN[4] DIN[5] DIN[6] DIN[7] clkb WE[7] sceb Q[60] Q[61] Q[62] Q[63] Q[55] VGND VPWR VNB VPB oxb_cfg_tile
* ---- end cells and decaps of rows 1..8
XEL1 VGND VPWR VNB VPB oxb__endcapl_4
XDL1 VGND VPWR VNB VPB oxb__decap_4
XDR1 VGND VPWR VNB VPB oxb__decap_4
XER1 VGND VPWR VNB VPB oxb__endcapr_4
XEL2 VGND VPWR VNB VPB oxb__endcapl_4
XDL2 VGND VPWR VNB VPB oxb__decap_4
XDR2 VGND VPWR VNB VPB oxb__decap_4
XER2 VGND VPWR VNB VPB oxb__endcapr_4
XEL3 VGND VPWR VNB VPB oxb__endcapl_4
XDL3 VGND VPWR VNB VPB oxb__decap_4
XDR3 VGND VPWR VNB VPB oxb__decap_4
XER3 VGND VPWR VNB VPB oxb__endcapr_4
XEL4 VGND VPWR VNB VPB oxb__endcapl_4
XDL4 VGND VPWR VNB VPB oxb__decap_4
XDR4 VGND VPWR VNB VPB oxb__decap_4
XER4 VGND VPWR VNB VPB oxb__endcapr_4
XEL5 VGND VPWR VNB VPB oxb__endcapl_4
XDL5 VGND VPWR VNB VPB oxb__decap_4
XDR5 VGND VPWR VNB VPB oxb__decap_4
XER5 VGND VPWR VNB VPB oxb__endcapr_4
XEL6 VGND VPWR VNB VPB oxb__endcapl_4
XDL6 VGND VPWR VNB VPB oxb__decap_4
XDR6 VGND VPWR VNB VPB oxb__decap_4
XER6 VGND VPWR VNB VPB oxb__endcapr_4
XEL7 VGND VPWR VNB VPB oxb__endcapl_4
XDL7 VGND VPWR VNB VPB oxb__decap_4
XDR7 VGND VPWR VNB VPB oxb__decap_4
XER7 VGND VPWR VNB VPB oxb__endcapr_4
XEL8 VGND VPWR VNB VPB oxb__endcapl_4
XDL8 VGND VPWR VNB VPB oxb__decap_4
XDR8 VGND VPWR VNB VPB oxb__decap_4
XER8 VGND VPWR VNB VPB oxb__endcapr_4
.ends
