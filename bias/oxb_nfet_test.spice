* oxb_nfet_test -- the device bench's test structure (SPEC.md 8.4): one
* nfet_01v8, W = device.w, L = device.l, its body the isolated pwell (B, through
* the p-tap); NW is the nwell ring and dnwell (through the n-tap), which holds
* no device: the pwell-dnwell and dnwell-substrate junctions are not extracted
* (the bench adds them, bias/device.tcl).  Hand-written schematic for LVS.
.subckt oxb_nfet_test D G S B NW
XM1 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
