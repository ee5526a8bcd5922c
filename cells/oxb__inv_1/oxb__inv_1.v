// oxb__inv_1 -- functional model: Y = !A
`timescale 1ns / 1ps
`celldefine
module oxb__inv_1 (A, Y, VGND, VPWR, VNB, VPB);
    output Y;
    input  A;
    inout  VPWR, VGND, VPB, VNB;
    assign Y = ~A;
endmodule
`endcelldefine
