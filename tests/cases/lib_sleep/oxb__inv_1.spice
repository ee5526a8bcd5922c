* oxb__inv_1 at the sleep point: leakage with A = 0 (copy 0) and A = 1
* (copy 1).  The bench of check lib_sleep_confirm (SPEC.md 8.8, 8.9),
* written by hand: it shares no code with char/liberty_sleep.tcl.  One
* operating point at the sleep point (an inverter holds no state).
*
* head.spice (written by tests/lib_sleep_confirm.tcl): .param vdd (the
* corner's), vs vnb vpb (the sleep point), cw ch (the cell's LEF size); the
* corner's models and temperature; the cell's PEX netlist, whose port order
* the runner checks against the line below (the instances follow it):
* ports: A Y VGND VPWR VNB VPB
.include head.spice
.global VSUBS
.option gmin=1e-18 abstol=1e-16 reltol=1e-6

* Node 0 is the VNB rail: the pwell diode's anode then sits at exactly 0 V
* (the kit's diode has a ~1e-9 ohm anode resistance, whose drop a double
* loses beside any other voltage).  Every other rail is a source from the
* VGND rail g.
Vg   g 0 {-vnb}
Vp   p g {vs}
Vb   b g {vpb}
Vsub VSUBS g 0
Va1  a1 g {vs}

* copy 0: A = 0; 0 V sources on its VPWR, VNB, VPB (current into the copy);
* the well diodes of the cell in an array: dnwell under the whole cell, no
* free edge (ps2dn, substrate to VPB); isolated pwell from y = 1.03 to
* 3.40 um (SPEC.md 2.2), its two long edges against the nwell strips
* (pw2dn, VNB to VPB)
Vp0 p p0 0
Vn0 0 n0 0
Vb0 b b0 0
X0 g y0 g p0 n0 b0 oxb__inv_1
Xdn0 VSUBS b0 sky130_fd_pr__model__parasitic__diode_ps2dn area={cw*ch} perim=0
Xpw0 n0 b0 sky130_fd_pr__model__parasitic__diode_pw2dn area={cw*(3.40-1.03)} perim={2*cw}

* copy 1: A = VPWR_sleep
Vp1 p p1 0
Vn1 0 n1 0
Vb1 b b1 0
X1 a1 y1 g p1 n1 b1 oxb__inv_1
Xdn1 VSUBS b1 sky130_fd_pr__model__parasitic__diode_ps2dn area={cw*ch} perim=0
Xpw1 n1 b1 sky130_fd_pr__model__parasitic__diode_pw2dn area={cw*(3.40-1.03)} perim={2*cw}

.control
set num_threads=1
set numdgt=10
op
let vpwr = v(p) - v(g)
let vnb = - v(g)
let vpb = v(b) - v(g)
* power delivered by VPWR, VNB, VPB into each copy: sum of V x I(into)
let p_a0 = vpwr*i(vp0) + vnb*i(vn0) + vpb*i(vb0)
let p_a1 = vpwr*i(vp1) + vnb*i(vn1) + vpb*i(vb1)
let y_a0 = v(y0) - v(g)
let y_a1 = v(y1) - v(g)
print vpwr vnb vpb
print p_a0 y_a0 p_a1 y_a1
.endc
.end
