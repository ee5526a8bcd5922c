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
