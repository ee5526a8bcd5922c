// oxb__endcapl_4 -- no logic: wells, taps and straps only.
`timescale 1ns / 1ps
`celldefine
module oxb__endcapl_4 (VGND, VPWR, VNB, VPB);
    inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine
