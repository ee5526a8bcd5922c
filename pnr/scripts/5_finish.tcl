# 5_finish.tcl -- final reports and the block's views: DEF (for the GDS merge)
# and the Verilog netlist with supply and bias pins (for LVS), and without
# them (for OpenSTA).
source $::env(OXB_ROOT)/pnr/scripts/common.tcl
oxb_load 4_route
check_placement
report_design_area
set used {}
foreach i [[ord::get_db_block] getInsts] { dict incr used [[$i getMaster] getName] }
puts "cells used: $used"
# every logic cell of the library is in the final block (CTS added the clock
# buffers it picked)
foreach m [oxb_logic_masters] {
    if {![dict exists $used $m]} { oxb_fail "logic cell $m is not in the final block" }
}
write_def $::oxb(out)/$::oxb(design).def
write_verilog -include_pwr_gnd $::oxb(out)/$::oxb(design).v
# for OpenSTA: the same netlist without supply and bias pins (with them the
# supply ports are drivers of nets that no SPEF annotates)
write_verilog $::oxb(out)/$::oxb(design).sta.v
oxb_save 5_finish
