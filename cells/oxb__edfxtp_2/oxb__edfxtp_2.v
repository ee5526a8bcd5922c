// oxb__edfxtp_2 -- functional model: rising-edge flop with data enable, double output drive, Q <= DE ? D : Q
`timescale 1ns / 1ps
`celldefine
module oxb__edfxtp_2 (CLK, D, DE, Q, VGND, VPWR, VNB, VPB);
    output Q;
    input  CLK, D, DE;
    inout  VPWR, VGND, VPB, VNB;
    reg    q;
    always @(posedge CLK) if (DE) q <= D;
    assign Q = q;
endmodule
`endcelldefine
