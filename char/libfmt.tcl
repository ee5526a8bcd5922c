# libfmt.tcl -- Liberty text: library header and cell groups.
namespace eval oxb {}

proc oxb::num {v} { format %.5g $v }
proc oxb::numlist {l} { set r {}; foreach v $l { lappend r [oxb::num $v] }; return "\"[join $r {, }]\"" }
# the far end of a table index, its largest value: the most a table covers
# (max_capacitance of an output, the library's default_max_transition)
proc oxb::table_end {index} {
    if {![llength $index]} { error "an empty table index has no end" }
    return [tcl::mathfunc::max {*}$index]
}

proc oxb::lib_header {corner} {
    set c [oxb::corner $corner]
    set vdd [dict get $c vdd]
    set h "/* oxbiasscan standard cells, corner $corner ([dict get $c lib] models, [dict get $c temp] C, $vdd V)
 * Characterized by char/liberty.tcl with ngspice on Magic-extracted netlists
 * with parasitic R and C, models libs.tech/combined/sky130.lib.spice.
 * Delay 50%-50%; transitions 20%-80% (slew_derate 1.0); internal power is
 * VPWR energy per output edge less C_load*VDD^2 on a rise (pJ); leakage is the
 * total of VPWR, VPB and VNB at zero body bias (VNB = VGND, VPB = VPWR).
 * Bias pins VNB/VPB are met2 straps of their own (physical_connection
 * routing_pin), never tied to VGND/VPWR inside a cell.
 * Flops (char/liberty_seq.tcl): CLK->Q over CLK slew x Q load, internal power
 * is VPWR energy from the CLK rise that switches Q through the CLK fall (half a
 * clock period) less C_load*VDD^2 on a Q rise.  Setup/hold (data slew x CLK slew,
 * Q load at load index 2) and CLK min pulse width by bisection in ngspice;
 * pass criterion: Q is on the side of VDD/2 of the value it must take over
 * the whole window from CLK + 1.1 x t_cq to the end of the run, t_cq being
 * the undisturbed CLK->Q delay at that CLK slew and load, i.e. Q arrives
 * within a clock-to-Q degraded by at most 10 % and does not glitch back; the
 * value given is the smallest one simulated that passed (resolution <= 5 ps).
 * Flop leakage per state (inputs and Q): VPWR + VPB power at the end of a
 * 1 ms hold in that state (Gear), the stored bit being set by a CLK edge. */
"
    append h [oxb::lib_units oxbiasscan__$corner $corner [dict get $c temp] $vdd $vdd 0]
    append h "    slew_derate_from_library : 1;
    default_max_transition : [oxb::num [oxb::table_end [oxb::slew_index]]];
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_inout_pin_cap : 0;
    default_fanout_load : 1;
    default_cell_leakage_power : 0;
    default_leakage_power_density : 0;
"
    return $h
}

# the library group's opening: units, operating conditions, the supplies'
# voltage_map and the threshold percentages (the nominal libraries and the
# sleep one, char/liberty_sleep.tcl)
proc oxb::lib_units {name oc temp vdd vpb vnb} {
    return "library (\"$name\") \{
    delay_model : table_lookup;
    technology (cmos);
    time_unit : \"1ns\";
    voltage_unit : \"1V\";
    current_unit : \"1mA\";
    leakage_power_unit : \"1nW\";
    pulling_resistance_unit : \"1kohm\";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : $temp;
    nom_voltage : $vdd;
    default_operating_conditions : \"$oc\";
    operating_conditions (\"$oc\") {
        process : 1;
        temperature : $temp;
        voltage : $vdd;
    }
    voltage_map (\"VPWR\", $vdd);
    voltage_map (\"VGND\", 0);
    voltage_map (\"VPB\", $vpb);
    voltage_map (\"VNB\", $vnb);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
"
}

proc oxb::lib_pg_pins {} {
    return "        pg_pin (\"VPWR\") { pg_type : primary_power; voltage_name : \"VPWR\"; related_bias_pin : \"VPB\"; }
        pg_pin (\"VGND\") { pg_type : primary_ground; voltage_name : \"VGND\"; related_bias_pin : \"VNB\"; }
        pg_pin (\"VPB\") { pg_type : nwell; physical_connection : routing_pin; voltage_name : \"VPB\"; }
        pg_pin (\"VNB\") { pg_type : pwell; physical_connection : routing_pin; voltage_name : \"VNB\"; }
"
}

proc oxb::lib_table {name tmpl rows slews loads} {
    set t "                $name (\"$tmpl\") {\n"
    append t "                    index_1 ([oxb::numlist $slews]);\n"
    append t "                    index_2 ([oxb::numlist $loads]);\n"
    set rl {}
    foreach r $rows { lappend rl [oxb::numlist $r] }
    append t "                    values ([join $rl ", \\\n                        "]);\n"
    append t "                }\n"
    return $t
}

proc oxb::lib_leakage {leak} {
    set t ""
    set sum 0.0
    foreach l $leak {
        lassign $l when p
        set sum [expr {$sum + $p}]
        if {$when ne ""} {
            append t "        leakage_power () { when : \"$when\"; value : [oxb::num $p]; }\n"
        }
    }
    append t "        cell_leakage_power : [oxb::num [expr {$sum / max(1,[llength $leak])}]];\n"
    return $t
}

# a combinational (or tie) cell
proc oxb::lib_comb_cell {cell area info leak cin tables slews loads} {
    set tmpl "oxb_[llength $slews]x[llength $loads]_[oxb::drive $cell]"
    set t "    cell (\"$cell\") {\n        area : [oxb::num $area];\n"
    append t [oxb::lib_leakage $leak]
    append t [oxb::lib_pg_pins]
    if {[string match oxb__clkbuf* $cell]} { append t "        is_clock_cell : true;\n" }
    foreach i [dict get $info inputs] {
        append t "        pin (\"$i\") {\n            direction : input;\n"
        append t "            capacitance : [oxb::num [dict get $cin $i]];\n"
        append t "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n        }\n"
    }
    foreach o [dict get $info outputs] {
        append t "        pin (\"$o\") {\n            direction : output;\n"
        append t "            function : \"[oxb::libfunc [dict get $info assigns $o]]\";\n"
        append t "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
        if {[llength $tables]} { append t "            max_capacitance : [oxb::num [oxb::table_end $loads]];\n" }
        foreach tb $tables {
            set arc [dict get $tb arc]
            if {[dict get $arc out] ne $o} continue
            append t "            timing () {\n                related_pin : \"[dict get $arc in]\";\n"
            append t "                timing_sense : [dict get $arc sense];\n                timing_type : combinational;\n"
            foreach q {cell_rise rise_transition cell_fall fall_transition} {
                append t [oxb::lib_table $q $tmpl [dict get $tb $q] $slews $loads]
            }
            append t "            }\n"
            append t "            internal_power () {\n                related_pin : \"[dict get $arc in]\";\n"
            foreach q {rise_power fall_power} {
                append t [oxb::lib_table $q $tmpl [dict get $tb $q] $slews $loads]
            }
            append t "            }\n"
        }
        append t "        }\n"
    }
    append t "    }\n"
    return $t
}

# lu_table_template for a cell's tables
proc oxb::lib_template {cell slews loads} {
    set tmpl "oxb_[llength $slews]x[llength $loads]_[oxb::drive $cell]"
    return "    lu_table_template (\"$tmpl\") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ([oxb::numlist $slews]);
        index_2 ([oxb::numlist $loads]);
    }
    power_lut_template (\"$tmpl\") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ([oxb::numlist $slews]);
        index_2 ([oxb::numlist $loads]);
    }
"
}

# a rising-edge flop (char/liberty_seq.tcl): ff group, CLK->Q rising_edge
# NLDM, setup/hold per data pin, CLK pulse widths
proc oxb::lib_seq_cell {cell area info seq leak cin clkq ctab mpw slews loads cslews {clrres {}}} {
    set tmpl "oxb_[llength $slews]x[llength $loads]_[oxb::drive $cell]"
    set ctmpl "oxb_cons_[llength $cslews]x[llength $cslews]"
    set clk [dict get $seq clock]
    set t "    cell (\"$cell\") {\n        area : [oxb::num $area];\n"
    append t [oxb::lib_leakage $leak]
    append t [oxb::lib_pg_pins]
    append t "        ff (\"IQ\", \"IQN\") {\n            clocked_on : \"$clk\";\n"
    append t "            next_state : \"[dict get $seq next_lib]\";\n"
    set clr [dict get $seq clear]
    if {$clr ne ""} { append t "            clear : \"!$clr\";\n" }
    append t "        }\n"
    foreach i [dict get $info inputs] {
        append t "        pin (\"$i\") {\n            direction : input;\n"
        append t "            capacitance : [oxb::num [dict get $cin $i]];\n"
        append t "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
        if {$i eq $clk} {
            append t "            clock : true;\n"
            append t "            min_pulse_width_high : [oxb::num [dict get $mpw high]];\n"
            append t "            min_pulse_width_low : [oxb::num [dict get $mpw low]];\n"
        } elseif {$i eq $clr} {
            # active-low clear: recovery/removal against the clock, low pulse
            append t "            min_pulse_width_low : [oxb::num [dict get $clrres mpw]];\n"
            foreach kind {recovery removal} {
                append t "            timing () {\n                related_pin : \"$clk\";\n                timing_type : ${kind}_rising;\n"
                append t [oxb::lib_table rise_constraint $ctmpl [dict get $clrres $kind] $cslews $cslews]
                append t "            }\n"
            }
        } else {
            foreach kind {setup hold} {
                append t "            timing () {\n                related_pin : \"$clk\";\n                timing_type : ${kind}_rising;\n"
                foreach dir {rise fall} {
                    append t [oxb::lib_table ${dir}_constraint $ctmpl [dict get $ctab $i $kind $dir] $cslews $cslews]
                }
                append t "            }\n"
            }
        }
        append t "        }\n"
    }
    dict for {o f} [dict get $seq qfunc] {
        append t "        pin (\"$o\") {\n            direction : output;\n"
        append t "            function : \"$f\";\n"
        append t "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n"
        append t "            max_capacitance : [oxb::num [oxb::table_end $loads]];\n"
        append t "            timing () {\n                related_pin : \"$clk\";\n"
        append t "                timing_sense : non_unate;\n                timing_type : rising_edge;\n"
        foreach q {cell_rise rise_transition cell_fall fall_transition} {
            append t [oxb::lib_table $q $tmpl [dict get $clkq $q] $slews $loads]
        }
        append t "            }\n"
        if {$clr ne ""} {
            append t "            timing () {\n                related_pin : \"$clr\";\n"
            append t "                timing_sense : positive_unate;\n                timing_type : clear;\n"
            foreach q {cell_fall fall_transition} {
                append t [oxb::lib_table $q $tmpl [dict get $clrres arc $q] $slews $loads]
            }
            append t "            }\n"
        }
        append t "            internal_power () {\n                related_pin : \"$clk\";\n"
        foreach q {rise_power fall_power} {
            append t [oxb::lib_table $q $tmpl [dict get $clkq $q] $slews $loads]
        }
        append t "            }\n        }\n"
    }
    append t "    }\n"
    return $t
}

# lu_table_template of setup/hold tables
proc oxb::lib_cons_template {cslews} {
    set n [llength $cslews]
    return "    lu_table_template (\"oxb_cons_${n}x${n}\") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1 ([oxb::numlist $cslews]);
        index_2 ([oxb::numlist $cslews]);
    }
"
}
