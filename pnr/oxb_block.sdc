# oxb_block timing constraints, SPEC.md 7.2: one clock, 100 MHz; every
# signal input and output 1.0 ns of the cycle outside; 10 fF on every output.
# Read by CTS (pnr/scripts/3_place.tcl) and by OpenSTA at every corner of
# SPEC.md 7.3 (pnr/scripts/sta.tcl, which sets the clock propagated).
create_clock -name ck -period 10.0 [get_ports ck]
set_input_delay 1.0 -clock ck [get_ports {rstn se si din din1 din2 rot upd}]
set_output_delay 1.0 -clock ck [get_ports {so q0 q1 q2 id_hi id_lo}]
set_load 0.01 [get_ports {so q0 q1 q2 id_hi id_lo}]

# on-chip variation, SPEC.md 7.2: early paths 5 % faster, late paths 5 %
# slower (cell and net delays)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# design rules, SPEC.md 7.2
set_max_transition 0.75 [current_design]
set_max_capacitance 0.2 [current_design]
set_max_fanout 10 [current_design]
