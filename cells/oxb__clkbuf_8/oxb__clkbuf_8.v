// oxb__clkbuf_8 -- functional model: X = A
`timescale 1ns / 1ps
`celldefine
module oxb__clkbuf_8 (A, X, VGND, VPWR, VNB, VPB);
    output X;
    input  A;
    inout  VPWR, VGND, VPB, VNB;
    assign X = A;
endmodule
`endcelldefine
