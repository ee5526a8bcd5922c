# sta.tcl -- OpenSTA of the routed oxb_block at one corner (OXB_CORNER):
# the corner's Liberty, the routed netlist, pnr/oxb_block.sdc, the corner's
# OpenRCX SPEF (pnr/scripts/6_rcx.tcl), propagated clock.  Run by mk/pnr.mk
# inside the check pnr_sta_<corner> ($(STA): sealed, -exit).
#
# Besides OpenSTA's own reports, the log carries lines "sta <key> ..." that
# say what was used and what was measured (read by tcl/sta_block_ok.tcl and
# tcl/sta_spec.tcl); "sta done" is the last line of a whole run.  The
# constraints as OpenSTA holds them are written back (write_sdc) to
# build/pnr/sta/<corner>.sdc for tcl/sta_spec.tcl.  Times in ns, loads in pF
# (the Liberty's units, logged as "sta units").  Files are named relative to
# the repository (pnr/config.tcl oxb_rel): the log holds no path of the tree,
# and a moved tree is judged from its own files.
source $::env(OXB_ROOT)/pnr/config.tcl
set corner $::env(OXB_CORNER)
set pnr     [file normalize $::oxb(build)/pnr]
set out     $pnr/sta
set lib     [file normalize $::oxb(build)/lib/oxbiasscan__$corner.lib]
set netlist $pnr/$::oxb(design).sta.v
set spef    $pnr/rcx/$corner.spef
set sdc     [file normalize $::oxb(sdc)]
file mkdir $out

# OpenSTA's text reports as a string
proc report_string {args} {
    sta::redirect_string_begin
    set st [catch {uplevel 1 $args} err]
    set s [sta::redirect_string_end]
    if {$st} { error $err }
    return $s
}
# numbers as OpenSTA gives them in its units, to 6 decimals
proc num {x} { return [format %.6f $x] }

puts "sta corner $corner"
read_liberty $lib
set libs [get_libs *]
if {[llength $libs] != 1} { error "[llength $libs] libraries read, want 1" }
set L [lindex $libs 0]
set oc [$L default_operating_conditions]
if {$oc eq "NULL"} { error "$lib has no default operating conditions" }
# (OpenSTA holds them as single-precision floats: 6 digits say what was read)
puts "sta liberty [oxb_rel $lib] library [get_name $L] process [format %.6g [$oc process]] temperature [format %.6g [$oc temperature]] voltage [format %.6g [$oc voltage]]"
puts "sta units time [sta::unit_scale_abbreviation time][sta::unit_suffix time] capacitance [sta::unit_scale_abbreviation capacitance][sta::unit_suffix capacitance]"

read_verilog $netlist
link_design $::oxb(design)
puts "sta netlist [oxb_rel $netlist]"
foreach p [get_ports *] {
    puts "sta port [get_property $p direction] [get_full_name $p]"
}

read_sdc $sdc
puts "sta sdc [oxb_rel $sdc]"
set_propagated_clock [all_clocks]
foreach c [all_clocks] {
    puts "sta clock [get_name $c] period [num [get_property $c period]] propagated [get_property $c is_propagated] sources [lmap s [get_property $c sources] {get_full_name $s}]"
}

read_spef $spef
puts "sta spef [oxb_rel $spef]"
# every driver annotated from the SPEF, or the SPEF was not what was timed;
# a driver pin on no net (the dummy load CTS adds has an open output) has
# nothing to annotate
set ann [report_string report_parasitic_annotation -report_unannotated]
if {![regexp {Found (\d+) unannotated drivers\.\n((?:[ \t]+\S+\n)*)} $ann -> n list]
    || ![regexp {Found (\d+) partially unannotated drivers} $ann -> partial]} {
    error "report_parasitic_annotation said: $ann"
}
if {[llength $list] != $n} { error "report_parasitic_annotation listed [llength $list] of $n unannotated drivers: $ann" }
set unann 0
foreach d $list {
    set p [get_pins -quiet $d]
    if {[llength $p] == 1 && [get_nets -quiet -of_objects $p] eq "NULL"} {
        puts "sta open_driver $d"
    } else {
        puts "sta unannotated $d"
        incr unann
    }
}
puts "sta annotation unannotated $unann partial $partial"

# the constraints as OpenSTA holds them (6 digits: the SDC's own numbers
# survive OpenSTA's single-precision floats)
write_sdc -digits 6 $out/$corner.sdc
puts "sta sdc_written [oxb_rel $out/$corner.sdc]"

# endpoints: every one with its setup and hold slack (Inf: unconstrained)
set n 0; set constrained 0
foreach pin [sta::endpoints] {
    incr n
    set s [get_property $pin slack_max]
    set h [get_property $pin slack_min]
    if {[string is double -strict $s] && abs($s) < 1e20} { incr constrained }
    puts "sta slack [get_full_name $pin] setup $s hold $h"
}
puts "sta endpoints $n constrained $constrained"

# OpenSTA's own sums: worst slacks, TNS, violating endpoints per check
set ws [sta::worst_slack -max]
set wh [sta::worst_slack -min]
puts "sta worst setup [num $ws] hold [num $wh]"
puts "sta wns [num [expr {min($ws, 0.0)}]] tns [num [sta::total_negative_slack -max]] hold_wns [num [expr {min($wh, 0.0)}]] hold_tns [num [sta::total_negative_slack -min]]"
# sta::max_fanout_violation_count crashes in OpenSTA 3.1.0 (segmentation
# fault): the fanout violators are counted in report_check_types instead
set fo [report_string report_check_types -max_fanout -violators -max_count 1000000]
set nfo [regexp -all -line {\(VIOLATED\)\s*$} $fo]
puts "sta violations setup [sta::endpoint_violation_count max] hold [sta::endpoint_violation_count min] transition [sta::max_slew_violation_count] capacitance [sta::max_capacitance_violation_count] fanout $nfo"
puts "sta limits transition slack [num [sta::max_slew_check_slack]] limit [num [sta::max_slew_check_limit]] capacitance slack [num [sta::max_capacitance_check_slack]] limit [num [sta::max_capacitance_check_limit]] fanout slack [sta::max_fanout_min_slack] limit [sta::max_fanout_min_slack_limit]"

# the readable reports
report_tns -digits 3
report_wns -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_check_types -violators -max_count 100
report_check_types -max_slew -max_capacitance -max_fanout -max_count 3
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "sta done"
