# arccheck.tcl -- re-simulate one timing arc of a cell at a point between the
# table indices (slew between index 2 and 3, load between index 2 and 3, at
# their geometric means) on the PEX netlist, and compare cell_rise/cell_fall
# with what the Liberty table gives there.  Pass when the table is within
# 10% of the simulated value (the reference), too fast or too slow alike.
# Flops (Verilog model with `always @`): the CLK->Q arc (cell_rise, cell_fall,
# rise/fall_transition) at CLK slew and Q load between the same indices, with
# the bench of char/liberty_seq.tcl.  <lib> is the cell's regenerated Liberty
# group (build/char/<cell>/<corner>.lib); the committed library is compared
# with it by tcl/viewcmp.tcl -cell.
# usage: tclsh arccheck.tcl <root> <cell> <corner> <pex.spice> <lib> <workdir>
lassign $argv root cell corner pex lib work
source $root/char/corners.tcl
source $root/char/cellinfo.tcl
source $root/char/spice.tcl
source $root/char/ngrun.tcl
source $root/char/arcs.tcl
source $root/char/libread.tcl

# the last line: the verdict and, on a failure, which tables are off
set worst {}
# the arc tolerance: SPEC.md 5.7 (spec/limits.txt arc.rel_tol)
source [file join [file dirname [info script]] .. tcl spec.tcl]
set ::arctol [spec::value arc.rel_tol]
proc verdict {bad worst} {
    set pct [format %g [expr {100*$::arctol}]]
    if {$bad} { puts "FAIL: [join $worst {; }] (limit $pct%, [spec::section arc.rel_tol])"; exit 1 }
    puts "PASS: every table within $pct% of the simulation"; exit 0
}
set vdd [dict get [oxb::corner $corner] vdd]
set info [oxb::verilog_info $root/cells/$cell/$cell.v]
set ins [dict get $info inputs]; set outs [dict get $info outputs]
if {[dict get $info seq]} {
    source $root/char/liberty_seq.tcl
    set seq [oxb::seq_info $root/cells/$cell/$cell.v $info]
    set clk [dict get $seq clock]
    set o [lindex [dict keys [dict get $seq qfunc]] 0]
    set sl [oxb::slew_index]; set ld [oxb::load_index $cell]
    set s [expr {sqrt([lindex $sl 2]*[lindex $sl 3])}]
    set l [expr {sqrt([lindex $ld 2]*[lindex $ld 3])}]
    file mkdir $work
    set d [oxb::deck_header $corner $pex]
    append d "XDUT [oxb::subckt_pins $pex $cell] $cell\n"
    append d [oxb::seq_sources $ins $seq $vdd]
    append d "C_$o $o 0 1f\n[oxb::control]"
    # the characterizer's timing options (char/liberty_seq.tcl)
    append d "option abstol=1e-12 trtol=1 noinit\n"
    append d "[oxb::clkq_point $cell $seq $vdd $s $l chk].endc\n.end\n"
    set f [open $work/arc_$corner.spice w]; puts -nonewline $f $d; close $f
    if {[catch {oxb::ngrun $work/arc_$corner.spice $work/arc_$corner.log} out]} { puts "FAIL: $out"; exit 1 }
    set r [oxb::clkq_result $out $seq $vdd $l chk]
    set libtext [oxb::slurp $lib]
    set bad 0
    foreach {kind key} {cell_rise rise cell_fall fall rise_transition rise_tr fall_transition fall_tr} {
        set tbl [oxb::lib_table_get $libtext $cell $o $clk $kind]
        set want [oxb::interp2 $tbl $s $l]
        set got [dict get $r $key]
        set err [expr {abs($want-$got)/max(abs($got),1e-6)}]
        puts [format "%s %s->%s (rising_edge) slew %.4g ns load %.4g pF: simulated %.5g ns, table %.5g ns, error %.1f%%" \
            $kind $clk $o $s $l $got $want [expr {100*$err}]]
        if {$err > $::arctol} { incr bad; lappend worst "$kind table [format %+.1f%% [expr {100*($want-$got)/$got}]] off the simulation" }
    }
    verdict $bad $worst
}
set arcs [oxb::comb_arcs $info]
# exit 77: not applicable (the make rule writes N/A, not PASS)
if {[llength $arcs] == 0} { puts "no timing arc: the cell has no input, there is nothing to re-simulate"; exit 77 }
set arc [lindex $arcs 0]
set sl [oxb::slew_index]; set ld [oxb::load_index $cell]
set s [expr {sqrt([lindex $sl 2]*[lindex $sl 3])}]
set l [expr {sqrt([lindex $ld 2]*[lindex $ld 3])}]

file mkdir $work
set d [oxb::deck_header $corner $pex]
append d "XDUT [oxb::subckt_pins $pex $cell] $cell\n"
foreach i $ins { append d "V_$i $i 0 PULSE(0 0 0 1p 1p 1 2)\n" }
foreach o $outs { append d "C_$o $o 0 1f\n" }
append d "[oxb::control][oxb::arc_point $cell $ins $arc $vdd $s $l chk].endc\n.end\n"
set f [open $work/arc_$corner.spice w]; puts -nonewline $f $d; close $f
if {[catch {oxb::ngrun $work/arc_$corner.spice $work/arc_$corner.log} out]} { puts "FAIL: $out"; exit 1 }
set r [oxb::arc_result $out $arc $vdd $l chk]

set libtext [oxb::slurp $lib]
set bad 0
foreach {kind key} {cell_rise rise cell_fall fall} {
    set tbl [oxb::lib_table_get $libtext $cell [dict get $arc out] [dict get $arc in] $kind]
    set want [oxb::interp2 $tbl $s $l]
    set got [dict get $r $key]
    set err [expr {abs($want-$got)/max(abs($got),1e-6)}]
    puts [format "%s %s->%s slew %.4g ns load %.4g pF: simulated %.5g ns, table %.5g ns, error %.1f%%" \
        $kind [dict get $arc in] [dict get $arc out] $s $l $got $want [expr {100*$err}]]
    if {$err > 0.10} { incr bad; lappend worst "$kind table [format %+.1f%% [expr {100*($want-$got)/$got}]] off the simulation" }
}
verdict $bad $worst
