* oxb__sdfrtp_2 -- rising-edge scan flop with asynchronous active-low reset,
* double output drive:
* Q <= SCE ? SCD : D; RESET_B = 0 forces Q = 0 at once, whatever CLK does.
* Hand-written schematic for LVS (not from layout).
* oxb__sdfxtp_1's static master-slave with transmission gates; two loop
* inverters become NAND2 gates with RESET_B as their second input:
*   master feedback: F  = NAND(MB, RESET_B)  (was I5: F = !MB)
*   slave forward:   SB = NAND(S, RESET_B)   (was I6: SB = !S)
* With RESET_B = 1 both are the old inverters.  With RESET_B = 0:
*   SB = 1, so Q = 0 at once; when CLK = 0 the slave loop (I7, TGF2) also
*   holds S = 0, so releasing RESET_B leaves Q = 0;
*   F = 1, and when CLK = 1 TGF1 gives M = 1, MB = 0, and TG2 passes S = 0:
*   the master holds the reset value too, so a release while CLK = 1 keeps Q = 0
*   until the next rising edge.  When CLK = 0, M follows the input (TG1), as
*   it must for a capture right after release.
* Each forcing device only drives a node already driven by the same gate, so
* no two gates ever fight, and every storage node stays driven at all times
* (M by TG1 or TGF1, S by TG2 or TGF2), clock running or stopped, in or out
* of reset: a bit survives while VNB/VPB are ramped with the clock stopped.
*   clock:  CLK -> I1 -> cn -> I2 -> cp      (cp = CLK, cn = !CLK)
*   scan:   SCE -> I3 -> sceb; mux-inverter A = !(SCE ? SCD : D)
*   master: A -TG1(on CLK=0)- M; M -> I4 -> MB; NAND5(MB, RESET_B) -> F -TGF1(on CLK=1)- M
*   slave:  MB -TG2(on CLK=1)- S; NAND6(S, RESET_B) -> SB; SB -> I7 -> R -TGF2(on CLK=0)- S
*   output: SB -> I8 -> Q, I8 in two parallel fingers
* nfets in the isolated pwell (body VNB), pfet_01v8_hvt in nwell (body VPB).
.subckt oxb__sdfrtp_2 CLK D SCD SCE RESET_B Q VGND VPWR VNB VPB
* I1, I2 clock inverters
XN1 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 cn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 cp cn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 cp cn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* I3 scan-enable inverter
XN3 sceb SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 sceb SCE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* mux-inverter: D branch conducts when SCE = 0, SCD branch when SCE = 1
XNM1 VGND sceb nd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM2 nd D A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM3 VGND SCE ns VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM4 ns SCD A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM1 VPWR SCE pd VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPM2 pd D A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPM3 VPWR sceb ps VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPM4 ps SCD A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* TG1 master input, on when CLK = 0
XNT1 A cn M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT1 A cp M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* I4 master forward inverter
XN4 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* NAND5 master feedback: F = NAND(MB, RESET_B); TGF1 closes the loop when CLK = 1
XN5A F MB n5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5B n5 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5A F MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP5B F RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNF1 F cp M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPF1 F cn M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* TG2 master -> slave, on when CLK = 1
XNT2 MB cp S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT2 MB cn S VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* NAND6 slave forward: SB = NAND(S, RESET_B)
XN6A SB RESET_B n6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6B n6 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6A SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP6B SB RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* I7 slave feedback; TGF2 closes the loop when CLK = 0
XN7 R SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 R SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNF2 R cn S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPF2 R cp S VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* I8 output buffer
XN8A Q SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN8B Q SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP8A Q SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XP8B Q SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
.ends
