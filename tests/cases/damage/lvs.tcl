# lvs.tcl -- damage cases of LVS (netgen, tcl/lvs_ok.tcl); the check named is
# <cell>.lvs.  The limit is an exact match: device count, W and L equal to
# 1e-6 (tech/netgen_setup.tcl; the kit's own setup allows 1 %), pins by name.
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
    value "A0 and A1 swapped in layout and schematic alike"
    edit {
        damage::replace cells/oxb__mux2_1/oxb__mux2_1.tcl "oxb::pin A0 locali" "oxb::pin A1x locali"
        damage::replace cells/oxb__mux2_1/oxb__mux2_1.tcl "oxb::pin A1 locali" "oxb::pin A0 locali"
        damage::replace cells/oxb__mux2_1/oxb__mux2_1.tcl "oxb::pin A1x locali" "oxb::pin A1 locali"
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
