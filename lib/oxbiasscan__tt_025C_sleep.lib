/* oxbiasscan standard cells at the sleep point of corner tt_025C_1v80 (SPEC.md 8.8):
 * tt models, 25 C, VPWR = VPWR_sleep = 0.35 V, VNB = -0.4 V, VPB = 0.45 V
 * (spec sleep.tt_025C_1v80), VGND = 0 V.  Leakage only: char/liberty_sleep.tcl,
 * one ngspice session per cell on its Magic-extracted netlist (R and C),
 * models libs.tech/combined/sky130.lib.spice.  No timing, internal power or
 * pin capacitance is characterized here: the bank does not switch while
 * asleep; pins, directions, functions and ff groups are those of
 * oxbiasscan__tt_025C_1v80.
 * Leakage per state by DC operating point, gmin 1e-18: total power
 * VPWR I(VPWR) + |VNB| I(VNB) + VPB I(VPB) with the well diodes of the cell
 * as it sits in an array (dnwell to substrate, pwell to dnwell; bias/wells.tcl).
 * Flops: Q = 0 and Q = 1, clock stopped low, inputs at their isolation
 * levels (SCE 0, DE 0, RESET_B 1, data 0), and the scan flops with SCD = 1
 * too (a neighbour's Q in the scan chain); each state started from .nodeset
 * values of that state and Q and the latch nets read back after the op.
 * Combinational cells: every input state, the output read back.  Cells with
 * no device (fill, end caps, tap): 0, their well diodes not counted.
 * cell_leakage_power: mean of the states. */
library ("oxbiasscan__tt_025C_sleep") {
    delay_model : table_lookup;
    technology (cmos);
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 0.35;
    default_operating_conditions : "tt_025C_sleep";
    operating_conditions ("tt_025C_sleep") {
        process : 1;
        temperature : 25;
        voltage : 0.35;
    }
    voltage_map ("VPWR", 0.35);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 0.45);
    voltage_map ("VNB", -0.4);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    default_cell_leakage_power : 0;
    default_leakage_power_density : 0;
    cell ("oxb__buf_16") {
        area : 55.053;
        leakage_power () { when : "!A"; value : 9.6789e-06; }
        leakage_power () { when : "A"; value : 1.135e-05; }
        cell_leakage_power : 1.0515e-05;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("oxb__buf_8") {
        area : 30.029;
        leakage_power () { when : "!A"; value : 5.0902e-06; }
        leakage_power () { when : "A"; value : 5.9316e-06; }
        cell_leakage_power : 5.5109e-06;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("oxb__clkbuf_16") {
        area : 55.053;
        leakage_power () { when : "!A"; value : 8.9802e-06; }
        leakage_power () { when : "A"; value : 9.1887e-06; }
        cell_leakage_power : 9.0845e-06;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
        is_clock_cell : true;
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("oxb__clkbuf_8") {
        area : 30.029;
        leakage_power () { when : "!A"; value : 4.6964e-06; }
        leakage_power () { when : "A"; value : 4.787e-06; }
        cell_leakage_power : 4.7417e-06;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
        is_clock_cell : true;
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("oxb__decap_4") {
        area : 10.01;
        cell_leakage_power : 6.284e-06;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
    }
    cell ("oxb__decap_8") {
        area : 20.019;
        cell_leakage_power : 1.1563e-05;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
    }
    cell ("oxb__edfxtp_1") {
        area : 35.034;
        leakage_power () { when : "!CLK&!D&!DE&!Q"; value : 9.9006e-06; }
        leakage_power () { when : "!CLK&!D&!DE&Q"; value : 1.0598e-05; }
        cell_leakage_power : 1.0249e-05;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "(D&DE) | (IQ&!DE)";
        }
        pin ("CLK") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : true;
        }
        pin ("D") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("DE") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("oxb__edfxtp_2") {
        area : 37.536;
        leakage_power () { when : "!CLK&!D&!DE&!Q"; value : 1.037e-05; }
        leakage_power () { when : "!CLK&!D&!DE&Q"; value : 1.129e-05; }
        cell_leakage_power : 1.083e-05;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "(D&DE) | (IQ&!DE)";
        }
        pin ("CLK") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : true;
        }
        pin ("D") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("DE") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("oxb__endcapl_4") {
        area : 10.01;
        cell_leakage_power : 0;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
    }
    cell ("oxb__endcapr_4") {
        area : 10.01;
        cell_leakage_power : 0;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
    }
    cell ("oxb__fill_1") {
        area : 2.5024;
        cell_leakage_power : 0;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
    }
    cell ("oxb__fill_2") {
        area : 5.0048;
        cell_leakage_power : 0;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
    }
    cell ("oxb__fill_4") {
        area : 10.01;
        cell_leakage_power : 0;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
    }
    cell ("oxb__fill_8") {
        area : 20.019;
        cell_leakage_power : 0;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
    }
    cell ("oxb__inv_1") {
        area : 7.5072;
        leakage_power () { when : "!A"; value : 1.7497e-06; }
        leakage_power () { when : "A"; value : 1.4489e-06; }
        cell_leakage_power : 1.5993e-06;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("oxb__inv_12") {
        area : 35.034;
        leakage_power () { when : "!A"; value : 7.3367e-06; }
        leakage_power () { when : "A"; value : 5.6805e-06; }
        cell_leakage_power : 6.5086e-06;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("oxb__inv_4") {
        area : 15.014;
        leakage_power () { when : "!A"; value : 2.8709e-06; }
        leakage_power () { when : "A"; value : 2.3224e-06; }
        cell_leakage_power : 2.5966e-06;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("oxb__mux2_1") {
        area : 20.019;
        leakage_power () { when : "!A0&!A1&!S"; value : 4.1572e-06; }
        leakage_power () { when : "A0&!A1&!S"; value : 4.0449e-06; }
        leakage_power () { when : "!A0&A1&!S"; value : 4.4211e-06; }
        leakage_power () { when : "A0&A1&!S"; value : 3.9315e-06; }
        leakage_power () { when : "!A0&!A1&S"; value : 3.886e-06; }
        leakage_power () { when : "A0&!A1&S"; value : 4.1531e-06; }
        leakage_power () { when : "!A0&A1&S"; value : 3.7726e-06; }
        leakage_power () { when : "A0&A1&S"; value : 3.6639e-06; }
        cell_leakage_power : 4.0038e-06;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
        pin ("A0") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("A1") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("S") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : output;
            function : "(S & A1) | (!S & A0)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("oxb__sdfrtp_1") {
        area : 37.536;
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&RESET_B&!Q"; value : 9.9706e-06; }
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&RESET_B&Q"; value : 1.0522e-05; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&RESET_B&!Q"; value : 1.0181e-05; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&RESET_B&Q"; value : 1.0725e-05; }
        cell_leakage_power : 1.035e-05;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "(SCD&SCE) | (D&!SCE)";
            clear : "!RESET_B";
        }
        pin ("CLK") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : true;
        }
        pin ("D") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SCD") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SCE") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RESET_B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("oxb__sdfrtp_2") {
        area : 40.038;
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&RESET_B&!Q"; value : 1.0719e-05; }
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&RESET_B&Q"; value : 1.1489e-05; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&RESET_B&!Q"; value : 1.087e-05; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&RESET_B&Q"; value : 1.1638e-05; }
        cell_leakage_power : 1.1179e-05;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "(SCD&SCE) | (D&!SCE)";
            clear : "!RESET_B";
        }
        pin ("CLK") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : true;
        }
        pin ("D") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SCD") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SCE") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("RESET_B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("oxb__sdfxtp_1") {
        area : 35.034;
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&!Q"; value : 9.9229e-06; }
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&Q"; value : 1.0705e-05; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&!Q"; value : 9.9887e-06; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&Q"; value : 1.0876e-05; }
        cell_leakage_power : 1.0373e-05;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "(SCD&SCE) | (D&!SCE)";
        }
        pin ("CLK") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : true;
        }
        pin ("D") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SCD") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SCE") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("oxb__sdfxtp_2") {
        area : 37.536;
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&!Q"; value : 1.0369e-05; }
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&Q"; value : 1.1454e-05; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&!Q"; value : 1.0453e-05; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&Q"; value : 1.1567e-05; }
        cell_leakage_power : 1.0961e-05;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "(SCD&SCE) | (D&!SCE)";
        }
        pin ("CLK") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : true;
        }
        pin ("D") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SCD") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SCE") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("oxb__sdfxtp_4") {
        area : 42.541;
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&!Q"; value : 1.1718e-05; }
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&Q"; value : 1.3291e-05; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&!Q"; value : 1.1724e-05; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&Q"; value : 1.3359e-05; }
        cell_leakage_power : 1.2523e-05;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "(SCD&SCE) | (D&!SCE)";
        }
        pin ("CLK") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : true;
        }
        pin ("D") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SCD") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SCE") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("oxb__sedfxtp_1") {
        area : 42.541;
        leakage_power () { when : "!CLK&!D&!DE&!SCD&!SCE&!Q"; value : 1.1663e-05; }
        leakage_power () { when : "!CLK&!D&!DE&!SCD&!SCE&Q"; value : 1.257e-05; }
        leakage_power () { when : "!CLK&!D&!DE&SCD&!SCE&!Q"; value : 1.1612e-05; }
        leakage_power () { when : "!CLK&!D&!DE&SCD&!SCE&Q"; value : 1.2407e-05; }
        cell_leakage_power : 1.2063e-05;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "(SCD&SCE) | (((D&DE) | (IQ&!DE))&!SCE)";
        }
        pin ("CLK") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            clock : true;
        }
        pin ("D") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("DE") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SCD") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SCE") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("oxb__tapvb_1") {
        area : 5.0048;
        cell_leakage_power : 0;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
    }
    cell ("oxb__tiehi_1") {
        area : 7.5072;
        cell_leakage_power : 1.0182e-06;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
        pin ("HI") {
            direction : output;
            function : "1";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
    cell ("oxb__tielo_1") {
        area : 7.5072;
        cell_leakage_power : 1.0182e-06;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
        pin ("LO") {
            direction : output;
            function : "0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
