// oxb__sedfxtp_1 -- functional model: rising-edge scan flop with data enable,
// Q <= SCE ? SCD : (DE ? D : Q)
`timescale 1ns / 1ps
`celldefine
module oxb__sedfxtp_1 (CLK, D, DE, SCD, SCE, Q, VGND, VPWR, VNB, VPB);
    output Q;
    input  CLK, D, DE, SCD, SCE;
    inout  VPWR, VGND, VPB, VNB;
    reg    q;
    always @(posedge CLK) q <= SCE ? SCD : (DE ? D : q);
    assign Q = q;
endmodule
`endcelldefine
