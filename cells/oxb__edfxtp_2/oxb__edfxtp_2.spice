* oxb__edfxtp_2 -- rising-edge flop with data enable, double output drive, Q <= DE ? D : Q.
* Hand-written schematic for LVS (not from layout).
* Static master-slave with transmission gates; every storage loop is closed by
* an inverter + transmission gate, so each storage node is driven at all times
* (no node is left floating while VNB/VPB are ramped with the clock stopped).
*   clock:  CLK -> I1 -> cn -> I2 -> cp      (cp = CLK, cn = !CLK)
*   enable: DE -> I3 -> deb; mux-inverter A = !(DE ? D : R), R = stored Q
*   master: A -TG1(on CLK=0)- M; M -> I4 -> MB; MB -> I5 -> F -TGF1(on CLK=1)- M
*   slave:  MB -TG2(on CLK=1)- S; S -> I6 -> SB; SB -> I7 -> R -TGF2(on CLK=0)- S
*   output: SB -> I8 -> Q, I8 in two parallel fingers
* nfets in the isolated pwell (body VNB), pfet_01v8_hvt in nwell (body VPB).
.subckt oxb__edfxtp_2 CLK D DE Q VGND VPWR VNB VPB
* I1, I2 clock inverters
XN1 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 cn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 cp cn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 cp cn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* I3 enable inverter
XN3 deb DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 deb DE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* mux-inverter: hold branch (R) conducts when DE = 0, D branch when DE = 1
XNM1 VGND deb nh VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM2 nh R A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM3 VGND DE nd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM4 nd D A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM1 VPWR DE ph VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPM2 ph R A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPM3 VPWR deb pd VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPM4 pd D A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* TG1 master input, on when CLK = 0
XNT1 A cn M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT1 A cp M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* I4, I5 master loop; TGF1 closes it when CLK = 1
XN4 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN5 F MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 F MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNF1 F cp M VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPF1 F cn M VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* TG2 master -> slave, on when CLK = 1
XNT2 MB cp S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT2 MB cn S VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* I6, I7 slave loop; TGF2 closes it when CLK = 0; R also feeds the hold branch
XN6 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN7 R SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP7 R SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XNF2 R cn S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPF2 R cp S VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* I8 output buffer
XN8A Q SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN8B Q SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP8A Q SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XP8B Q SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
.ends
