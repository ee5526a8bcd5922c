# common.tcl -- sourced by every step: config, and helpers.
source $::env(OXB_ROOT)/pnr/config.tcl
set ::oxb(out) $::oxb(build)/pnr

proc oxb_read_platform {} {
    if {![llength $::oxb(cell_lefs)]} { oxb_fail "no cell LEF in $::oxb(build)/lef" }
    read_lef $::oxb(tech_lef)
    read_lef $::oxb(site_lef)
    foreach l $::oxb(cell_lefs) { read_lef $l }
    foreach l $::oxb(libs) { read_liberty $l }
}

# load the previous step's database (LEF is inside it; Liberty is not)
proc oxb_load {step} {
    foreach l $::oxb(libs) { read_liberty $l }
    read_db $::oxb(out)/$step.odb
}
proc oxb_save {step} {
    write_db $::oxb(out)/$step.odb
}
proc oxb_fail {msg} {
    puts stderr "ERROR: $msg"
    exit 1
}

# every row is covered end to end by cells (no gap breaks the met2 straps)
proc oxb_rows_full {} {
    set block [ord::get_db_block]
    set rows {}
    foreach r [$block getRows] { dict set rows [[$r getBBox] yMin] [list [[$r getBBox] xMin] [[$r getBBox] xMax] 0] }
    foreach i [$block getInsts] {
        set y [[$i getBBox] yMin]
        if {![dict exists $rows $y]} { oxb_fail "instance [$i getName] not on a row" }
        lassign [dict get $rows $y] x0 x1 w
        dict set rows $y [list $x0 $x1 [expr {$w + [[$i getBBox] getDX]}]]
    }
    dict for {y v} $rows {
        lassign $v x0 x1 w
        if {$w != $x1 - $x0} { oxb_fail "row at y=$y: cells cover $w of [expr {$x1-$x0}] dbu" }
    }
    puts "rows: all [dict size $rows] rows covered end to end"
}

# masters of the libraries with a signal pin (the logic cells)
proc oxb_logic_masters {} {
    set r {}
    foreach lib [[ord::get_db] getLibs] {
        foreach m [$lib getMasters] {
            foreach mt [$m getMTerms] {
                if {[$mt getSigType] eq "SIGNAL"} { lappend r [$m getName]; break }
            }
        }
    }
    return [lsort -unique $r]
}
