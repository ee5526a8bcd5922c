// oxb__decap_4 -- decoupling capacitor: no logic, power pins only
`timescale 1ns / 1ps
`celldefine
module oxb__decap_4 (VGND, VPWR, VNB, VPB);
    inout  VPWR, VGND, VPB, VNB;
endmodule
`endcelldefine
