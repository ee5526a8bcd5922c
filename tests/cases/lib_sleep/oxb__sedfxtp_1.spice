* oxb__sedfxtp_1 at the sleep point: leakage with Q = 0 (copy 0) and Q = 1
* (copy 1), the other inputs at their isolation levels (CLK 0, SCE 0, DE 0,
* D 0, SCD 0).  The bench of check lib_sleep_confirm (SPEC.md 8.8, 8.9),
* written by hand: it shares no code with char/liberty_sleep.tcl.
*
* The bit is written by the flop itself, not set by .nodeset, at the
* corner's VDD, then the rails go to the sleep point, as the bank enters
* sleep: one DC sweep of the variable s moves the inputs and rails through
* the steps below; each point of a DC sweep starts from the one before, so
* the latches keep what they took (writing at the sleep supply itself left a
* latch on its balance point at 0.35 V: a DC sweep follows a branch through
* a clock edge as well as an unstable one):
*   s 0..1  DE = 1, D = the bit, CLK = 0 (the master takes it)
*   s 1..2  CLK rises (the slave takes it); 2..3 CLK falls (the slave holds)
*   s 3..4  DE falls, then D falls: the isolation levels
*   s 4..5  VPWR (and VPB with it) from VDD to VPWR_sleep
*   s 5..6  VNB and VPB to the sleep bias
* The last point is the leakage.
*
* head.spice (written by tests/lib_sleep_confirm.tcl): .param vdd (the
* corner's), vs vnb vpb (the sleep point), cw ch (the cell's LEF size); the corner's models and
* temperature; the cell's PEX netlist, whose port order the runner checks
* against the line below (the instances follow it):
* ports: CLK D DE SCD SCE Q VGND VPWR VNB VPB
.include head.spice
.global VSUBS
.option gmin=1e-18 abstol=1e-15

* Node 0 is the VPWR rail.  The extracted VPWR net is a network of ~1 ohm
* resistors: at 0.35 V from node 0 their currents are rounded to ~1e-16 A
* each, as much as the flop's whole VPWR leakage; at 0 V nothing is lost.
* The rails are sources of the sweep variable (VGND and the substrate at -VPWR,
* VNB, VPB), the inputs sources from VGND.
Vsw s 0 0
Bg   g 0 V = pwl(v(s), 0,{-vdd}, 4,{-vdd}, 5,{-vs}, 6,{-vs})
Bnb  nb 0 V = pwl(v(s), 0,{-vdd}, 4,{-vdd}, 5,{-vs}, 6,{vnb-vs})
Bb   b 0 V = pwl(v(s), 0,0, 5,0, 6,{vpb-vs})
Vsub VSUBS g 0
Bclk clk g V = pwl(v(s), 0,0, 1,0, 1.5,vdd, 2,vdd, 2.5,0, 6,0)
Bde  de g V = pwl(v(s), 0,vdd, 3,vdd, 3.4,0, 6,0)
Bd1  d1 g V = pwl(v(s), 0,vdd, 3.5,vdd, 3.9,0, 6,0)
Vsce sce g 0
Vscd scd g 0

* copy 0: D at 0 all along (writes 0).  0 V sources on its VPWR, VNB, VPB
* (current into the copy).  The well diodes of the cell in an array: dnwell
* under the whole cell, no free edge (ps2dn, substrate to VPB); the isolated
* pwell from y = 1.03 to 3.40 um (SPEC.md 2.2), its two long edges against
* the nwell strips (pw2dn, VNB to VPB).  Each diode is read at its cathode,
* through a 0 V source of its own: the kit's diodes have a ~1e-9 ohm anode
* resistance whose drop a double loses beside the anode's voltage.
Vp0 0 p0 0
Vn0 nb n0 0
Vb0 b b0 0
X0 clk g de scd sce q0 g p0 n0 b0 oxb__sedfxtp_1
Vdn0 b dn0 0
Xdn0 VSUBS dn0 sky130_fd_pr__model__parasitic__diode_ps2dn area={cw*ch} perim=0
Vpw0 b pw0 0
Xpw0 nb pw0 sky130_fd_pr__model__parasitic__diode_pw2dn area={cw*(3.40-1.03)} perim={2*cw}

* copy 1: D at VPWR_sleep until the isolation step (writes 1)
Vp1 0 p1 0
Vn1 nb n1 0
Vb1 b b1 0
X1 clk d1 de scd sce q1 g p1 n1 b1 oxb__sedfxtp_1
Vdn1 b dn1 0
Xdn1 VSUBS dn1 sky130_fd_pr__model__parasitic__diode_ps2dn area={cw*ch} perim=0
Vpw1 b pw1 0
Xpw1 nb pw1 sky130_fd_pr__model__parasitic__diode_pw2dn area={cw*(3.40-1.03)} perim={2*cw}

.control
set num_threads=1
set numdgt=10
dc Vsw 0 6 0.01
let n = length(v(s)) - 1
* the rails at the last point, against VGND
let vpwr = - v(g)[n]
let vnb = v(nb)[n] - v(g)[n]
let vpb = v(b)[n] - v(g)[n]
* power into each copy: V x I(into) of VPWR, VNB and VPB, and each diode's
* reverse voltage x its current (from VPB down to the substrate or VNB)
let p_q0 = vpwr*i(vp0)[n] + vnb*i(vn0)[n] + vpb*i(vb0)[n] + vpb*i(vdn0)[n] + (vpb-vnb)*i(vpw0)[n]
let p_q1 = vpwr*i(vp1)[n] + vnb*i(vn1)[n] + vpb*i(vb1)[n] + vpb*i(vdn1)[n] + (vpb-vnb)*i(vpw1)[n]
let q_q0 = v(q0)[n] - v(g)[n]
let q_q1 = v(q1)[n] - v(g)[n]
print vpwr vnb vpb
print p_q0 q_q0 p_q1 q_q1
.endc
.end
