// oxb__tiehi_1 -- functional model: HI = 1'b1
`timescale 1ns / 1ps
`celldefine
module oxb__tiehi_1 (HI, VGND, VPWR, VNB, VPB);
    output HI;
    inout  VPWR, VGND, VPB, VNB;
    assign HI = 1'b1;
endmodule
`endcelldefine
