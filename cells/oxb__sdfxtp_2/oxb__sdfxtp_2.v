// oxb__sdfxtp_2 -- functional model: rising-edge scan flop, Q <= SCE ? SCD : D (double drive)
`timescale 1ns / 1ps
`celldefine
module oxb__sdfxtp_2 (CLK, D, SCD, SCE, Q, VGND, VPWR, VNB, VPB);
    output Q;
    input  CLK, D, SCD, SCE;
    inout  VPWR, VGND, VPB, VNB;
    reg    q;
    always @(posedge CLK) q <= SCE ? SCD : D;
    assign Q = q;
endmodule
`endcelldefine
