// oxb__fill_4 -- filler: no logic, power pins only
`timescale 1ns / 1ps
`celldefine
module oxb__fill_4 (VGND, VPWR, VNB, VPB);
    inout  VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine
