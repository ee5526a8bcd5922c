# lvs.tcl -- damage cases of LVS (netgen, tcl/lvs_ok.tcl); the check named is
# <cell>.lvs.  The limit is an exact match: device count, W and L equal to
# 1e-6 (tech/netgen_setup.tcl; the kit's own setup allows 1 %), pins by name,
# and the layout's port order equal to the schematic's (tcl/port_order.tcl).
damage::group lvs_inv {
    what "oxb__inv_1: layout and schematic edited; extraction and netgen in the copy"
    prebuild {build/ext/oxb__inv_1/lvs.spice}
}
damage::pair lvs_w_one_step {
    group lvs_inv gate "LVS" kind "transistor W, one 5 nm grid step" limit "equal W"
} {
    value "nfet W 0.655 in layout and schematic alike"
    edit {
        damage::replace cells/oxb__inv_1/oxb__inv_1.tcl "oxb::fet nfet    0.18 1.37 1.20 2.02" "oxb::fet nfet    0.18 1.37 1.20 2.025"
        damage::replace cells/oxb__inv_1/oxb__inv_1.spice "VNB sky130_fd_pr__nfet_01v8 w=0.65" "VNB sky130_fd_pr__nfet_01v8 w=0.655"
    }
    expect {oxb__inv_1.lvs {}}
} {
    value "nfet W 0.655 in the layout, 0.65 in the schematic (0.8 %: inside the kit setup's 1 %)"
    edit {
        damage::replace cells/oxb__inv_1/oxb__inv_1.tcl "oxb::fet nfet    0.18 1.37 1.20 2.02" "oxb::fet nfet    0.18 1.37 1.20 2.025"
    }
    expect {oxb__inv_1.lvs {property errors}}
}
damage::pair lvs_device_added {
    group lvs_inv gate "LVS" kind "device count" limit "equal devices"
} {
    value "the cell unchanged (2 devices each side)"
    edit {}
    expect {oxb__inv_1.lvs {}}
} {
    value "the schematic holds a third device (an nfet Y to VGND gated by VPWR) the layout lacks"
    edit {
        damage::replace cells/oxb__inv_1/oxb__inv_1.spice ".ends" "XMX Y VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"
    }
    expect {oxb__inv_1.lvs {device counts differ}}
}
damage::case lvs_body_on_vgnd {
    group lvs_inv side past gate "LVS" kind "body terminal" limit "equal nets"
    value "schematic nfet body on VGND instead of VNB"
    edit { damage::replace cells/oxb__inv_1/oxb__inv_1.spice "XMN Y A VGND VNB" "XMN Y A VGND VGND" }
    expect {oxb__inv_1.lvs {do not match|net counts differ}}
}
damage::case lvs_contact_removed {
    group lvs_inv side past gate "LVS" kind "connectivity" limit "equal nets"
    value "the gate's only poly contact removed in the layout"
    edit { damage::replace cells/oxb__inv_1/oxb__inv_1.tcl "oxb::polycon 0.69 2.75\n" "" }
    expect {oxb__inv_1.lvs {pin matching failed \(.*A/\(no matching pin\)}}
}

damage::group lvs_mux {
    what "oxb__mux2_1 (its inputs are not interchangeable): pins swapped"
    prebuild {build/ext/oxb__mux2_1/lvs.spice}
}
damage::pair lvs_pin_swap {
    group lvs_mux gate "LVS" kind "pin names, asymmetric cell" limit "equal pins"
} {
    value "A0 and A1 swapped in layout and schematic alike (labels, devices and the port order: A1 is port 1)"
    edit {
        damage::replace cells/oxb__mux2_1/oxb__mux2_1.tcl "oxb::pin A0 locali" "oxb::pin A1x locali"
        damage::replace cells/oxb__mux2_1/oxb__mux2_1.tcl "oxb::pin A1 locali" "oxb::pin A0 locali"
        damage::replace cells/oxb__mux2_1/oxb__mux2_1.tcl "oxb::pin A1x locali" "oxb::pin A1 locali"
        damage::replace cells/oxb__mux2_1/oxb__mux2_1.spice ".subckt oxb__mux2_1 A0 A1 S" ".subckt oxb__mux2_1 A1 A0 S"
        damage::replace cells/oxb__mux2_1/oxb__mux2_1.spice "XMN3 n0 A0 y" "XMN3 n0 A1 y"
        damage::replace cells/oxb__mux2_1/oxb__mux2_1.spice "XMP3 p0 A0 y" "XMP3 p0 A1 y"
        damage::replace cells/oxb__mux2_1/oxb__mux2_1.spice "XMN4 y A1 n1" "XMN4 y A0 n1"
        damage::replace cells/oxb__mux2_1/oxb__mux2_1.spice "XMP4 y A1 p1" "XMP4 y A0 p1"
    }
    expect {oxb__mux2_1.lvs {}}
} {
    value "A0 and A1 swapped in the layout only"
    edit {
        damage::replace cells/oxb__mux2_1/oxb__mux2_1.tcl "oxb::pin A0 locali" "oxb::pin A1x locali"
        damage::replace cells/oxb__mux2_1/oxb__mux2_1.tcl "oxb::pin A1 locali" "oxb::pin A0 locali"
        damage::replace cells/oxb__mux2_1/oxb__mux2_1.tcl "oxb::pin A1x locali" "oxb::pin A1 locali"
    }
    expect {oxb__mux2_1.lvs {pin matching failed \(A1/A0, A0/A1\)}}
}

damage::group lvs_tiehi {
    what "oxb__tiehi_1: an inner node cut in the tie proc"
    prebuild {build/ext/oxb__tiehi_1/lvs.spice}
}
damage::case lvs_inner_node_cut {
    group lvs_tiehi side past gate "LVS" kind "connectivity" limit "equal nets"
    value "inner node n1 of oxb__tiehi_1 cut: the li1 from the nfet drain to the pfet gate contact removed (oxb::tie)"
    edit { damage::replace tcl/oxb_template.tcl "    oxb::rect locali 0.605 3.035 1.15 3.365\n" "" }
    expect {oxb__tiehi_1.lvs {do not match|net counts differ}}
}

# ---- LVS fails alone.  W, then L, of one device changed in the schematic
# only, just past the tolerance (2x lvs.w_rel_tol / lvs.l_rel_tol = 1e-6,
# SPEC.md 5.2) and just inside it (0.5x): the layout and every view made from
# it are untouched, so every other check of the cell must pass on the copy
# (alone).  netgen resolves these digits: on oxb__inv_1's nfet W 0.6500007
# (1.08e-6) fails and 0.6500006 (0.92e-6) matches.  Each group gets this
# run's build of its cell: make reruns the LVS alone.
# the reason names the tolerance as SPEC.md 5.2 gives it (tcl/lvs_ok.tcl)
source [file join [file dirname [file normalize [info script]]] .. .. .. tcl spec.tcl]
set lvs_wtol "lvs\\.w_rel_tol [string map {. \\.} [spec::value lvs.w_rel_tol]] \\(SPEC\\.md 5\\.2\\)"
set lvs_ltol "lvs\\.l_rel_tol [string map {. \\.} [spec::value lvs.l_rel_tol]] \\(SPEC\\.md 5\\.2\\)"
damage::group lvs_alone_inv {
    what "oxb__inv_1 (combinational): schematic edited; this run's build of the cell"
    build {oxb__inv_1}
}
damage::pair lvs_w_schematic {
    group lvs_alone_inv gate "LVS" kind "transistor W in the schematic, relative" limit "lvs.w_rel_tol 1e-6"
    alone oxb__inv_1
} {
    value "nfet XMN W 0.65 -> 0.650000325 in the schematic only (0.5x the tolerance)"
    edit { damage::replace cells/oxb__inv_1/oxb__inv_1.spice "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 " "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.650000325 " }
    expect {oxb__inv_1.lvs {}}
} [list \
    value "nfet XMN W 0.65 -> 0.6500013 in the schematic only (2x the tolerance)" \
    edit {damage::replace cells/oxb__inv_1/oxb__inv_1.spice "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 " "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6500013 "} \
    expect [list oxb__inv_1.lvs "property errors \\(w 0\\.6500000 vs 0\\.6500013 \\(\[^)\]*\\mMN, from the netlists\\): relative difference 2e-06, tolerance $lvs_wtol"]]
damage::pair lvs_l_schematic {
    group lvs_alone_inv gate "LVS" kind "transistor L in the schematic, relative" limit "lvs.l_rel_tol 1e-6"
    alone oxb__inv_1
} {
    value "pfet XMP L 0.15 -> 0.150000075 in the schematic only (0.5x the tolerance)"
    edit { damage::replace cells/oxb__inv_1/oxb__inv_1.spice "sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15" "sky130_fd_pr__pfet_01v8_hvt w=1 l=0.150000075" }
    expect {oxb__inv_1.lvs {}}
} [list \
    value "pfet XMP L 0.15 -> 0.1500003 in the schematic only (2x the tolerance)" \
    edit {damage::replace cells/oxb__inv_1/oxb__inv_1.spice "sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15" "sky130_fd_pr__pfet_01v8_hvt w=1 l=0.1500003"} \
    expect [list oxb__inv_1.lvs "property errors \\(l 0\\.1500000 vs 0\\.1500003 \\(\[^)\]*\\mMP, from the netlists\\): relative difference 2e-06, tolerance $lvs_ltol"]]

damage::group lvs_alone_sdfxtp {
    what "oxb__sdfxtp_1 (flop): schematic edited; this run's build of the cell"
    build {oxb__sdfxtp_1}
}
damage::pair lvs_w_schematic_flop {
    group lvs_alone_sdfxtp gate "LVS" kind "transistor W in the schematic, relative, flop" limit "lvs.w_rel_tol 1e-6"
    alone oxb__sdfxtp_1
} {
    value "clock inverter nfet XN1 W 0.42 -> 0.42000021 in the schematic only (0.5x the tolerance)"
    edit { damage::replace cells/oxb__sdfxtp_1/oxb__sdfxtp_1.spice "XN1 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 " "XN1 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42000021 " }
    expect {oxb__sdfxtp_1.lvs {}}
} [list \
    value "clock inverter nfet XN1 W 0.42 -> 0.42000084 in the schematic only (2x the tolerance)" \
    edit {damage::replace cells/oxb__sdfxtp_1/oxb__sdfxtp_1.spice "XN1 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 " "XN1 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42000084 "} \
    expect [list oxb__sdfxtp_1.lvs "property errors \\(w 0\\.42000000 vs 0\\.42000084 \\(\[^)\]*\\mN1, from the netlists\\): relative difference 2e-06, tolerance $lvs_wtol"]]
damage::pair lvs_l_schematic_flop {
    group lvs_alone_sdfxtp gate "LVS" kind "transistor L in the schematic, relative, flop" limit "lvs.l_rel_tol 1e-6"
    alone oxb__sdfxtp_1
} {
    value "clock inverter nfet XN1 L 0.15 -> 0.150000075 in the schematic only (0.5x the tolerance)"
    edit { damage::replace cells/oxb__sdfxtp_1/oxb__sdfxtp_1.spice "XN1 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" "XN1 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.150000075" }
    expect {oxb__sdfxtp_1.lvs {}}
} [list \
    value "clock inverter nfet XN1 L 0.15 -> 0.1500003 in the schematic only (2x the tolerance)" \
    edit {damage::replace cells/oxb__sdfxtp_1/oxb__sdfxtp_1.spice "XN1 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" "XN1 cn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.1500003"} \
    expect [list oxb__sdfxtp_1.lvs "property errors \\(l 0\\.1500000 vs 0\\.1500003 \\(\[^)\]*\\mN1, from the netlists\\): relative difference 2e-06, tolerance $lvs_ltol"]]
# ---- port order (SPEC.md 5.2): two ports swapped in the schematic's .subckt
# line, devices untouched.  netgen matches pins by name, so only the port
# order comparison of the cell's LVS sees it; the reason names the pins.
damage::pair lvs_port_swap_sdfxtp {
    group lvs_alone_sdfxtp gate "LVS" kind "port order, schematic .subckt line" limit "layout port order = schematic's"
    alone oxb__sdfxtp_1
} {
    value "the .subckt line as drawn (CLK D SCD SCE Q VGND VPWR VNB VPB)"
    edit {}
    expect {oxb__sdfxtp_1.lvs {}}
} {
    value "D and SCD swapped in the .subckt line of oxb__sdfxtp_1.spice"
    edit { damage::replace cells/oxb__sdfxtp_1/oxb__sdfxtp_1.spice ".subckt oxb__sdfxtp_1 CLK D SCD SCE" ".subckt oxb__sdfxtp_1 CLK SCD D SCE" }
    expect {oxb__sdfxtp_1.lvs {port order: schematic SCD D, layout D SCD}}
}

damage::group lvs_alone_mux {
    what "oxb__mux2_1 (inputs not interchangeable): schematic .subckt line edited; this run's build of the cell"
    build {oxb__mux2_1}
}
damage::pair lvs_port_swap_mux2 {
    group lvs_alone_mux gate "LVS" kind "port order, schematic .subckt line" limit "layout port order = schematic's"
    alone oxb__mux2_1
} {
    value "the .subckt line as drawn (A0 A1 S X VGND VPWR VNB VPB)"
    edit {}
    expect {oxb__mux2_1.lvs {}}
} {
    value "A0 and A1 swapped in the .subckt line of oxb__mux2_1.spice"
    edit { damage::replace cells/oxb__mux2_1/oxb__mux2_1.spice ".subckt oxb__mux2_1 A0 A1 S" ".subckt oxb__mux2_1 A1 A0 S" }
    expect {oxb__mux2_1.lvs {port order: schematic A1 A0, layout A0 A1}}
}

# ---- every view lists a cell's pins in one order (lvs_port_order): the
# extractions and LEFs of this run are seeds, so only the check runs
set seeds {}
foreach d [lsort [glob -directory [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]/cells -type d oxb__*]] {
    lappend seeds build/ext/[file tail $d]/lvs.spice build/lef/[file tail $d].lef
}
damage::group lvs_port_order [list \
    what "the library's port orders: every cell's extraction and LEF of this run (seeds)" \
    seed $seeds]
damage::pair lvs_port_order_verilog {
    group lvs_port_order gate "port order in every view" kind "Verilog module header" limit "Verilog port order = layout's"
} {
    value "every view as committed"
    edit {}
    expect {lvs_port_order {}}
} {
    value "A0 and A1 swapped in the module header of cells/oxb__mux2_1/oxb__mux2_1.v"
    edit { damage::replace cells/oxb__mux2_1/oxb__mux2_1.v "module oxb__mux2_1 (A0, A1," "module oxb__mux2_1 (A1, A0," }
    expect {lvs_port_order {oxb__mux2_1 port order: Verilog A1 A0, layout A0 A1}}
}
