// oxb__tielo_1 -- functional model: LO = 1'b0
`timescale 1ns / 1ps
`celldefine
module oxb__tielo_1 (LO, VGND, VPWR, VNB, VPB);
    output LO;
    inout  VPWR, VGND, VPB, VNB;
    assign LO = 1'b0;
endmodule
`endcelldefine
