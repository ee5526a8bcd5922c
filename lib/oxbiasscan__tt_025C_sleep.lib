/* oxbiasscan standard cells at the sleep point of corner tt_025C_1v80 (SPEC.md 8.8):
 * tt models, 25 C, VPWR = VPWR_sleep = 0.35 V, VNB = -0.2 V, VPB = 0.35 V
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
    voltage_map ("VPB", 0.35);
    voltage_map ("VNB", -0.2);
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
        leakage_power () { when : "!A"; value : 1.2609e-05; }
        leakage_power () { when : "A"; value : 1.9919e-05; }
        cell_leakage_power : 1.6264e-05;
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
        leakage_power () { when : "!A"; value : 6.3846e-06; }
        leakage_power () { when : "A"; value : 1.0021e-05; }
        cell_leakage_power : 8.2029e-06;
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
        leakage_power () { when : "!A"; value : 1.0859e-05; }
        leakage_power () { when : "A"; value : 1.3312e-05; }
        cell_leakage_power : 1.2085e-05;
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
        leakage_power () { when : "!A"; value : 5.4594e-06; }
        leakage_power () { when : "A"; value : 6.6697e-06; }
        cell_leakage_power : 6.0645e-06;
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
        cell_leakage_power : 2.6439e-06;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
    }
    cell ("oxb__decap_8") {
        area : 20.019;
        cell_leakage_power : 4.8449e-06;
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; related_bias_pin : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; physical_connection : routing_pin; voltage_name : "VPB"; }
        pg_pin ("VNB") { pg_type : pwell; physical_connection : routing_pin; voltage_name : "VNB"; }
    }
    cell ("oxb__edfxtp_1") {
        area : 35.034;
        leakage_power () { when : "!CLK&!D&!DE&!Q"; value : 8.5017e-06; }
        leakage_power () { when : "!CLK&!D&!DE&Q"; value : 1.0668e-05; }
        cell_leakage_power : 9.5848e-06;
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
        leakage_power () { when : "!CLK&!D&!DE&!Q"; value : 9.0534e-06; }
        leakage_power () { when : "!CLK&!D&!DE&Q"; value : 1.2194e-05; }
        cell_leakage_power : 1.0624e-05;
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
        leakage_power () { when : "!A"; value : 2.2287e-06; }
        leakage_power () { when : "A"; value : 1.0613e-06; }
        cell_leakage_power : 1.645e-06;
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
        leakage_power () { when : "!A"; value : 1.343e-05; }
        leakage_power () { when : "A"; value : 6.1178e-06; }
        cell_leakage_power : 9.7739e-06;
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
        leakage_power () { when : "!A"; value : 4.6212e-06; }
        leakage_power () { when : "A"; value : 2.1929e-06; }
        cell_leakage_power : 3.4071e-06;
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
        leakage_power () { when : "!A0&!A1&!S"; value : 5.5383e-06; }
        leakage_power () { when : "A0&!A1&!S"; value : 5.2645e-06; }
        leakage_power () { when : "!A0&A1&!S"; value : 6.3503e-06; }
        leakage_power () { when : "A0&A1&!S"; value : 5.0354e-06; }
        leakage_power () { when : "!A0&!A1&S"; value : 4.4009e-06; }
        leakage_power () { when : "A0&!A1&S"; value : 5.2149e-06; }
        leakage_power () { when : "!A0&A1&S"; value : 4.129e-06; }
        leakage_power () { when : "A0&A1&S"; value : 3.8992e-06; }
        cell_leakage_power : 4.9791e-06;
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
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&RESET_B&!Q"; value : 8.4675e-06; }
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&RESET_B&Q"; value : 1.0405e-05; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&RESET_B&!Q"; value : 8.6106e-06; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&RESET_B&Q"; value : 1.057e-05; }
        cell_leakage_power : 9.5133e-06;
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
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&RESET_B&!Q"; value : 9.1831e-06; }
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&RESET_B&Q"; value : 1.2134e-05; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&RESET_B&!Q"; value : 9.3199e-06; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&RESET_B&Q"; value : 1.2252e-05; }
        cell_leakage_power : 1.0722e-05;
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
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&!Q"; value : 8.5016e-06; }
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&Q"; value : 1.1232e-05; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&!Q"; value : 8.7041e-06; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&Q"; value : 1.1451e-05; }
        cell_leakage_power : 9.9722e-06;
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
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&!Q"; value : 9.0534e-06; }
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&Q"; value : 1.2797e-05; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&!Q"; value : 9.2087e-06; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&Q"; value : 1.2954e-05; }
        cell_leakage_power : 1.1003e-05;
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
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&!Q"; value : 1.0703e-05; }
        leakage_power () { when : "!CLK&!D&!SCD&!SCE&Q"; value : 1.6445e-05; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&!Q"; value : 1.0771e-05; }
        leakage_power () { when : "!CLK&!D&SCD&!SCE&Q"; value : 1.651e-05; }
        cell_leakage_power : 1.3607e-05;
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
        leakage_power () { when : "!CLK&!D&!DE&!SCD&!SCE&!Q"; value : 9.7957e-06; }
        leakage_power () { when : "!CLK&!D&!DE&!SCD&!SCE&Q"; value : 1.2674e-05; }
        leakage_power () { when : "!CLK&!D&!DE&SCD&!SCE&!Q"; value : 9.9548e-06; }
        leakage_power () { when : "!CLK&!D&!DE&SCD&!SCE&Q"; value : 1.2377e-05; }
        cell_leakage_power : 1.12e-05;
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
        cell_leakage_power : 4.5931e-07;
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
        cell_leakage_power : 4.5757e-07;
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
