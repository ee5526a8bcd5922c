// oxb__tapvb_1 -- no logic: wells, taps and straps only.
`timescale 1ns / 1ps
`celldefine
module oxb__tapvb_1 (VGND, VPWR, VNB, VPB);
    inout VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine
