// oxb__inv_4 -- functional model: Y = !A
`timescale 1ns / 1ps
`celldefine
module oxb__inv_4 (A, Y, VGND, VPWR, VNB, VPB);
    output Y;
    input  A;
    inout  VPWR, VGND, VPB, VNB;
    assign Y = ~A;
endmodule
`endcelldefine
