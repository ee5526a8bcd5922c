# damage.tcl -- damaged copies that the checks must catch (tests/damage.tcl).
# Each case edits ONE file of a scratch copy of the sources: the text `old`
# must occur exactly once and becomes `new`.  `prebuild` targets are built in
# the copy before the edit (so a generated view can be damaged); every check
# in `expect` must then report FAIL.
set cases {
    drc_li1_spacing {
        what "li1 spacing cut to 0.10 um (rule 0.17) in oxb__inv_1: input pad widened toward Y"
        file cells/oxb__inv_1/oxb__inv_1.tcl
        old  "oxb::rect locali 0.605 2.30 0.775 3.30"
        new  "oxb::rect locali 0.605 2.30 0.88 3.30"
        expect {oxb__inv_1.drc_magic oxb__inv_1.drc_mr oxb__inv_1.drc_feol}
    }
    drc_met1_spacing {
        what "met1 spacing cut to 0.06 um (rule 0.14) in oxb__inv_1: a met1 pad beside the VGND rail"
        file cells/oxb__inv_1/oxb__inv_1.tcl
        old  "oxb::end_cell oxb__inv_1"
        new  "oxb::rect metal1 0.30 0.30 0.60 0.60\noxb::end_cell oxb__inv_1"
        expect {oxb__inv_1.drc_magic oxb__inv_1.drc_mr oxb__inv_1.drc_feol}
    }
    lvs_body_on_vgnd {
        what "schematic of oxb__inv_1 with its nfet body moved from VNB to VGND"
        file cells/oxb__inv_1/oxb__inv_1.spice
        old  "XMN Y A VGND VNB"
        new  "XMN Y A VGND VGND"
        expect {oxb__inv_1.lvs}
    }
    lvs_contact_removed {
        what "the only contact of the gate node removed in oxb__inv_1 (its poly contact)"
        file cells/oxb__inv_1/oxb__inv_1.tcl
        old  "oxb::polycon 0.69 2.75\n"
        new  ""
        expect {oxb__inv_1.lvs}
    }
    lvs_inner_node_cut {
        what "inner node n1 of oxb__tiehi_1 cut: the li1 from the nfet drain to the pfet gate contact removed (in the tie proc, oxb::tie)"
        file tcl/oxb_template.tcl
        old  "    oxb::rect locali 0.605 3.035 1.15 3.365\n"
        new  ""
        expect {oxb__tiehi_1.lvs}
    }
    bodies_tap_removed {
        what "the p-tap of oxb__tapvb_1 removed: nfet bodies no longer reach the VNB strap"
        file cells/oxb__tapvb_1/oxb__tapvb_1.tcl
        old  "oxb::diffcon psubdiffcont 0.67 1.29 2.95 0.12"
        new  ""
        expect {oxb__inv_1.bodies}
    }
    lef_pin_moved {
        what "LEF pin A of oxb__inv_1 moved 0.5 um off its li1 shape"
        file build/lef/oxb__inv_1.lef
        prebuild {build/lef/oxb__inv_1.lef build/mag/oxb__inv_1.mag}
        old  "RECT 0.605 2.300 0.775 3.300"
        new  "RECT 0.105 2.300 0.275 3.300"
        expect {oxb__inv_1.lef_pins}
    }
    lef_committed_pin_moved {
        what "committed LEF of oxb__inv_1 with pin A moved 0.5 um"
        file cells/oxb__inv_1/oxb__inv_1.lef
        old  "RECT 0.605 2.300 0.775 3.300"
        new  "RECT 0.105 2.300 0.275 3.300"
        expect {oxb__inv_1.lef_equal}
    }
    lib_delay_halved {
        what "committed tt Liberty: oxb__inv_1 cell_rise table halved"
        file lib/oxbiasscan__tt_025C_1v80.lib
        libhalve {oxb__inv_1 cell_rise}
        expect {oxb__inv_1.lib_equal_tt_025C_1v80}
    }
    lib_leakage_moved {
        what "committed tt Liberty: a leakage value of oxb__inv_1 2.3 % up (0.00020534 -> 0.00021), under the old 1e-5 absolute floor"
        file lib/oxbiasscan__tt_025C_1v80.lib
        old  "leakage_power () \{ when : \"!A\"; value : 0.00020534; \}"
        new  "leakage_power () \{ when : \"!A\"; value : 0.00021; \}"
        expect {oxb__inv_1.lib_equal_tt_025C_1v80}
    }
    vec_model_undefined {
        what "Verilog model of oxb__inv_1 gives Y = 1'bx (the function bench must not pass on zero comparisons)"
        file cells/oxb__inv_1/oxb__inv_1.v
        old  "assign Y = ~A;"
        new  "assign Y = 1'bx;"
        expect {oxb__inv_1.sim_tt_025C_1v80}
    }
    char_delay_halved {
        what "the characterizer writes every cell_rise table halved (oxb__inv_1's regenerated tt group)"
        file char/libfmt.tcl
        old  "proc oxb::lib_table {name tmpl rows slews loads} \{\n"
        new  "proc oxb::lib_table {name tmpl rows slews loads} \{\n    if {\$name eq \"cell_rise\"} { set rows \[lmap r \$rows {lmap v \$r {expr {\$v/2.0}}}\] }\n"
        expect {oxb__inv_1.arc}
    }
}
dict set cases vec_mux_inputs_swapped {
    what "oxb__mux2_1 with A0 and A1 swapped in layout and schematic alike (LVS still matches)"
    edits {
        cells/oxb__mux2_1/oxb__mux2_1.tcl "oxb::pin A0 locali" "oxb::pin A1x locali"
        cells/oxb__mux2_1/oxb__mux2_1.tcl "oxb::pin A1 locali" "oxb::pin A0 locali"
        cells/oxb__mux2_1/oxb__mux2_1.tcl "oxb::pin A1x locali" "oxb::pin A1 locali"
        cells/oxb__mux2_1/oxb__mux2_1.spice "XMN3 n0 A0 y" "XMN3 n0 A1 y"
        cells/oxb__mux2_1/oxb__mux2_1.spice "XMP3 p0 A0 y" "XMP3 p0 A1 y"
        cells/oxb__mux2_1/oxb__mux2_1.spice "XMN4 y A1 n1" "XMN4 y A0 n1"
        cells/oxb__mux2_1/oxb__mux2_1.spice "XMP4 y A1 p1" "XMP4 y A0 p1"
    }
    expect {oxb__mux2_1.sim_tt_025C_1v80}
}
dict set cases vec_sdf_scd_d_swapped {
    what "oxb__sdfxtp_1 with SCD and D swapped in layout (pin labels, by the muxpins argument of oxb::sdf_scanflop) and schematic alike (LVS still matches)"
    edits {
        cells/oxb__sdfxtp_1/oxb__sdfxtp_1.tcl "oxb::sdf_scanflop oxb__sdfxtp_1 14 1 $outdir" "oxb::sdf_scanflop oxb__sdfxtp_1 14 1 $outdir 0 {SCD D}"
        cells/oxb__sdfxtp_1/oxb__sdfxtp_1.spice "XNM2 nd D A" "XNM2 nd SCD A"
        cells/oxb__sdfxtp_1/oxb__sdfxtp_1.spice "XPM2 pd D A" "XPM2 pd SCD A"
        cells/oxb__sdfxtp_1/oxb__sdfxtp_1.spice "XNM4 ns SCD A" "XNM4 ns D A"
        cells/oxb__sdfxtp_1/oxb__sdfxtp_1.spice "XPM4 ps SCD A" "XPM4 ps D A"
    }
    expect {oxb__sdfxtp_1.sim_tt_025C_1v80}
}
