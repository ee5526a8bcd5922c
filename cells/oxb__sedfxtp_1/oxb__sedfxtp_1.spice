* oxb__sedfxtp_1 -- rising-edge scan flop with data enable,
* Q <= SCE ? SCD : (DE ? D : Q).
* Hand-written schematic for LVS (not from layout).
* Static master-slave with transmission gates; every storage loop is closed by
* an inverter + transmission gate, so each storage node is driven at all times
* (no node is left floating while VNB/VPB are ramped with the clock stopped).
*   clock:  CLK -> I1 -> cn -> I2 -> cp      (cp = CLK, cn = !CLK)
*   enable: DE -> I9 -> deb; transmission-gate mux Y = DE ? D : R (TGD, TGR),
*           R = stored Q driven by I7, so Y is always driven
*   scan:   SCE -> I3 -> sceb; mux-inverter A = !(SCE ? SCD : Y)
*   master: A -TG1(on CLK=0)- M; M -> I4 -> MB; MB -> I5 -> F -TGF1(on CLK=1)- M
*   slave:  MB -TG2(on CLK=1)- S; S -> I6 -> SB; SB -> I7 -> R -TGF2(on CLK=0)- S
*   output: SB -> I8 -> Q
* nfets in the isolated pwell (body VNB), pfet_01v8_hvt in nwell (body VPB).
.subckt oxb__sedfxtp_1 CLK D DE SCD SCE Q VGND VPWR VNB VPB
* I1, I2 clock inverters
XN1 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 cn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 cp cn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 cp cn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* I3 scan-enable inverter
XN3 sceb SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 sceb SCE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* I9 data-enable inverter
XN9 deb DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP9 deb DE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* TGD passes D when DE = 1, TGR passes R when DE = 0
XNTD D DE Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPTD D deb Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNTR R deb Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPTR R DE Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* mux-inverter: Y branch conducts when SCE = 0, SCD branch when SCE = 1
XNM1 VGND sceb nd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM2 nd Y A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM3 VGND SCE ns VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM4 ns SCD A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM1 VPWR SCE pd VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPM2 pd Y A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPM3 VPWR sceb ps VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPM4 ps SCD A VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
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
* I6, I7 slave loop; TGF2 closes it when CLK = 0
XN6 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP6 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN7 R SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP7 R SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XNF2 R cn S VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPF2 R cp S VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* I8 output buffer
XN8 Q SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP8 Q SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
.ends
