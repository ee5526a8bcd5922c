// oxb__sdfxtp_1 -- functional model: rising-edge scan flop, Q <= SCE ? SCD : D
`timescale 1ns / 1ps
`celldefine
module oxb__sdfxtp_1 (CLK, D, SCD, SCE, Q, VGND, VPWR, VNB, VPB);
    output Q;
    input  CLK, D, SCD, SCE;
    inout  VPWR, VGND, VPB, VNB;
    reg    q;
    always @(posedge CLK) q <= SCE ? SCD : D;
    assign Q = q;
endmodule
`endcelldefine
