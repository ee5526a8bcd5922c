# vec.tcl -- damage cases of the function bench (char/functest.tcl): the
# PEX netlist against the Verilog model at every step, per corner; the checks
# named are <cell>.sim_<corner>.  The limit: every output equal at every
# step, the model 0/1 wherever it is compared.
damage::group vec_mux {
    what "oxb__mux2_1: its Verilog model and pins edited; PEX and ngspice in the copy"
    prebuild {build/ext/oxb__mux2_1/pex.spice}
}
damage::pair vec_one_vector {
    group vec_mux gate "function vectors" kind "one output on one vector" limit "model = PEX at every step, tt and ss"
} {
    value "the model unchanged"
    edit {}
    expect {oxb__mux2_1.sim_tt_025C_1v80 {} oxb__mux2_1.sim_ss_100C_1v60 {}}
} {
    value "the model's X inverted on the one vector S=1 A1=0 A0=1"
    edit {
        damage::replace cells/oxb__mux2_1/oxb__mux2_1.v "assign X = (S & A1) | (~S & A0);" "assign X = ((S & A1) | (~S & A0)) ^ (S & ~A1 & A0);"
    }
    expect {oxb__mux2_1.sim_tt_025C_1v80 {output mismatch: X spice 0 model 1} oxb__mux2_1.sim_ss_100C_1v60 {output mismatch: X spice 0 model 1}}
}
damage::case vec_model_undefined {
    group vec_mux side past gate "function vectors" kind "model undefined" limit "model 0/1 where compared"
    value "the model gives X = 1'bx (the bench must not pass on nothing compared)"
    edit { damage::replace cells/oxb__mux2_1/oxb__mux2_1.v "assign X = (S & A1) | (~S & A0);" "assign X = 1'bx;" }
    expect {oxb__mux2_1.sim_tt_025C_1v80 {model undefined}}
}
# ---- one corner at one bias point failing alone.  A fault added to the
# copy's PEX netlist (the netlist every corner's bench reads) that only one
# corner and one bias point see past the logic-1 level (func.high_level,
# 0.8 x VDD), the other bias point and the other corner passing; the FAIL
# line counts the faults of each bias point.  Each past case has a twin
# just inside (the fault a little weaker) and a case that shows the other
# corner passing with the same fault.  These run before the layout edit
# below, which rebuilds the PEX netlist.
proc damage::vec_pex_add {lines} {
    damage::replace build/ext/oxb__mux2_1/pex.spice "\n.ends" "\n$lines\n.ends"
}
# ss at the deepest bias alone: a resistor from X to the pwell body (VNB,
# -0.3 V at the deepest bias) pulls X's 1 down; ss (1.6 V, the weaker
# pull-up) at 0.3 V is the only point under 0.8 x VDD
set ssdeep {group vec_mux gate "function vectors" kind "one corner (ss) at one bias (0.3 V) past, the rest inside" limit "a logic 1 above 0.8 x VDD (func.high_level) at each corner and bias"
    measure {build/sim/oxb__mux2_1/func_ss_100C_1v60.txt {^bias 0\.3 step 3 .* X spice=([-\d.]+)}}}
damage::pair vec_ss_deepest $ssdeep {
    value "43.5 kOhm from X to VNB in the PEX netlist: X's 1 at ss 0.3 V 1.291 V (limit 1.280), at 0 V 1.368 V"
    edit {damage::vec_pex_add "Rfault X VNB 43.5k"}
    near {1.291 0.003}
    expect {oxb__mux2_1.sim_ss_100C_1v60 {}}
} {
    value "41 kOhm from X to VNB in the PEX netlist: X's 1 at ss 0.3 V 1.271 V (limit 1.280), at 0 V 1.354 V"
    edit {damage::vec_pex_add "Rfault X VNB 41k"}
    near {1.271 0.003}
    expect {oxb__mux2_1.sim_ss_100C_1v60 {PEX netlist: FAIL: 8 faults \(bias 0 V: 0, bias 0\.3 V: 8\): output mismatch: X spice X model 1 \(bias 0\.3 step 3\)}}
}
damage::case vec_ss_deepest_tt_inside [dict merge $ssdeep {
    side inside kind "the other corner (tt) with the fault that fails ss at 0.3 V"
    value "41 kOhm from X to VNB (vec_ss_deepest_past): tt passes at both bias points (X's 1 at 0.3 V about 1.53 V, limit 1.44)"
    edit {damage::vec_pex_add "Rfault X VNB 41k"}
    measure {build/sim/oxb__mux2_1/func_tt_025C_1v80.txt {^bias 0\.3 step 3 .* X spice=([-\d.]+)}}
    expect {oxb__mux2_1.sim_tt_025C_1v80 {}}
}]
# tt at zero bias alone: a stray stack of two diode-connected nfets (3 x
# W um, in the pwell) from X to VGND.  Near its threshold, its current falls
# with reverse bias (VNB -0.3 V) and with ss's 1.6 V much faster than the
# pull-up's: only tt at 0 V sees X's 1 under 0.8 x VDD
proc damage::vec_diode_stack {w} {
    damage::vec_pex_add "Xfault1 X X fault_m VNB sky130_fd_pr__nfet_01v8 w=$w l=0.15 m=3\nXfault2 fault_m fault_m VGND VNB sky130_fd_pr__nfet_01v8 w=$w l=0.15 m=3"
}
set ttzero {group vec_mux gate "function vectors" kind "one corner (tt) at one bias (0 V) past, the rest inside" limit "a logic 1 above 0.8 x VDD (func.high_level) at each corner and bias"
    measure {build/sim/oxb__mux2_1/func_tt_025C_1v80.txt {^bias 0 step 3 .* X spice=([-\d.]+)}}}
damage::pair vec_tt_zero $ttzero {
    value "two diode-connected nfets in series (3 x 6 um each) from X to VGND in the PEX netlist: X's 1 at tt 0 V 1.443 V (limit 1.440), at 0.3 V 1.496 V"
    edit {damage::vec_diode_stack 6}
    near {1.443 0.003}
    expect {oxb__mux2_1.sim_tt_025C_1v80 {}}
} {
    value "two diode-connected nfets in series (3 x 6.5 um each) from X to VGND in the PEX netlist: X's 1 at tt 0 V 1.432 V (limit 1.440), at 0.3 V 1.485 V"
    edit {damage::vec_diode_stack 6.5}
    near {1.432 0.003}
    expect {oxb__mux2_1.sim_tt_025C_1v80 {PEX netlist: FAIL: 8 faults \(bias 0 V: 8, bias 0\.3 V: 0\): output mismatch: X spice X model 1 \(bias 0 step 3\)}}
}
damage::case vec_tt_zero_ss_inside [dict merge $ttzero {
    side inside kind "the other corner (ss) with the fault that fails tt at 0 V"
    value "the 3 x 6.5 um diode stack (vec_tt_zero_past): ss passes at both bias points (X's 1 at 0 V about 1.35 V, limit 1.28)"
    edit {damage::vec_diode_stack 6.5}
    measure {build/sim/oxb__mux2_1/func_ss_100C_1v60.txt {^bias 0 step 3 .* X spice=([-\d.]+)}}
    expect {oxb__mux2_1.sim_ss_100C_1v60 {}}
}]
unset ssdeep ttzero
# the logic-0 level (func.low_level, 0.2 x VDD): a resistor from X to VPWR
# lifts X's 0; at tt the deepest bias (the weaker pull-down) is first past
damage::pair vec_low_level {group vec_mux gate "function vectors" kind "a logic 0 read from the PEX output"
    limit "a logic 0 below 0.2 x VDD (func.low_level): 0.360 V at tt"
    measure {build/sim/oxb__mux2_1/func_tt_025C_1v80.txt {^bias 0\.3 step 0 .* X spice=([-\d.]+)}}
} {
    value "9.7 kOhm from X to VPWR in the PEX netlist: X's 0 at tt 0.355 V (0.3 V bias), 0.341 V (0 V)"
    edit {damage::vec_pex_add "Rfault X VPWR 9.7k"}
    near {0.355 0.003}
    expect {oxb__mux2_1.sim_tt_025C_1v80 {}}
} {
    value "9.5 kOhm from X to VPWR in the PEX netlist: X's 0 at tt 0.363 V (0.3 V bias), 0.348 V (0 V)"
    edit {damage::vec_pex_add "Rfault X VPWR 9.5k"}
    near {0.363 0.003}
    expect {oxb__mux2_1.sim_tt_025C_1v80 {PEX netlist: FAIL: 8 faults \(bias 0 V: 0, bias 0\.3 V: 8\): output mismatch: X spice X model 0 \(bias 0\.3 step 0\)}}
}
damage::case vec_mux_inputs_swapped {
    group vec_mux side past gate "function vectors" kind "pins swapped, LVS clean" limit "model = PEX at every step"
    value "A0 and A1 swapped in layout and schematic alike (LVS still matches: lvs_pin_swap_inside)"
    edit {
        damage::replace cells/oxb__mux2_1/oxb__mux2_1.tcl "oxb::pin A0 locali" "oxb::pin A1x locali"
        damage::replace cells/oxb__mux2_1/oxb__mux2_1.tcl "oxb::pin A1 locali" "oxb::pin A0 locali"
        damage::replace cells/oxb__mux2_1/oxb__mux2_1.tcl "oxb::pin A1x locali" "oxb::pin A1 locali"
    }
    expect {oxb__mux2_1.sim_tt_025C_1v80 {output mismatch}}
}
