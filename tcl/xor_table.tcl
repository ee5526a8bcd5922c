# xor_table.tcl -- collect the closest kit cell per cell from the xor_kit reports.
#   tclsh tcl/xor_table.tcl <out.md> build/xor/<cell>.txt ...
# A missing report is listed as such (never skipped).  rel_window decides
# (klayout/xor_kit.py: a look-alike below the report's threshold); the
# whole-cell ratio is for information.
set out [lindex $argv 0]
set rows {}
set thr -
foreach rpt [lrange $argv 1 end] {
    set cell [file rootname [file tail $rpt]]
    if {![file exists $rpt]} {
        lappend rows "| $cell | - | - | no report | - | - | - | - | - | - |"
        continue
    }
    set f [open $rpt]; set text [read $f]; close $f
    array unset v
    foreach line [split $text \n] {
        if {[regexp {^(\w+) (.*)$} $line -> k rest]} { if {![info exists v($k)]} { set v($k) $rest } }
    }
    if {[info exists v(threshold)]} { set thr $v(threshold) }
    set res [lindex $v(result) 0]
    set cl [split $v(closest) " "]
    if {[lindex $cl 0] eq "none"} {
        set near "-"; set pl "-"; set xa "-"; set oa "-"; set rel "-"; set whole "-"
    } else {
        lassign $cl near pl - xa - oa - rel
        set w [split $v(closest_whole) " "]
        set whole "[lindex $w 0] [lindex $w 1] ([lindex $w 5])"
    }
    lappend rows "| $cell | $v(width_um) | $v(kit_candidates) | $res | $near | $pl | $xa | $oa | $rel | $whole |"
}
set head "| cell | width um | kit cells same width | result | closest kit cell | placement | XOR in its window um2 | our area there um2 | rel_window (look-alike below $thr) | closest whole cell (XOR / our area) |"
set rows [linsert $rows 0 $head "|---|---|---|---|---|---|---|---|---|---|"]
file mkdir [file dirname $out]
set f [open $out.tmp w]; puts $f [join $rows \n]; close $f
file rename -force $out.tmp $out
