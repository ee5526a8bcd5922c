// oxb__sdfrtp_1 -- functional model: rising-edge scan flop, Q <= SCE ? SCD : D,
// asynchronous active-low reset (RESET_B = 0 forces Q = 0 at once)
`timescale 1ns / 1ps
`celldefine
module oxb__sdfrtp_1 (CLK, D, SCD, SCE, RESET_B, Q, VGND, VPWR, VNB, VPB);
    output Q;
    input  CLK, D, SCD, SCE, RESET_B;
    inout  VPWR, VGND, VPB, VNB;
    reg    q;
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) q <= 1'b0;
        else q <= SCE ? SCD : D;
    assign Q = q;
endmodule
`endcelldefine
