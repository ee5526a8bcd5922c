// oxb__mux2_1 -- functional model: X = S ? A1 : A0
`timescale 1ns / 1ps
`celldefine
module oxb__mux2_1 (A0, A1, S, X, VGND, VPWR, VNB, VPB);
    output X;
    input  A0, A1, S;
    inout  VPWR, VGND, VPB, VNB;
    assign X = (S & A1) | (~S & A0);
endmodule
`endcelldefine
