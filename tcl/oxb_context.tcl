# oxb_context.tcl -- DRC contexts: rows of abutted cells written as a .mag with
# explicit transforms (getcell + sideways/upsidedown misplaces instances).
# Odd rows are flipped (MX) and share their rails with the rows beside them.

namespace eval oxb {}

# Width of a cell in .mag units (0.005 um, magscale 1 2) from its FIXED_BBOX.
proc oxb::cell_width_iu {magfile} {
    set f [open $magfile]
    set txt [read $f]
    close $f
    if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $txt -> x0 y0 x1 y1]} {
        error "no FIXED_BBOX in $magfile"
    }
    return [expr {$x1 - $x0}]
}

# Row sequence for a cell: endcap, tap, the cell beside itself and beside every
# other cell on both sides, taps wherever the run since the last tap would pass
# maxrun_um (latch-up), tap, endcap.
proc oxb::context_row {cell others widths {maxrun_um 25.0} {lead {}} {mode beside}} {
    switch -- $mode {
        beside { set seq [list $cell $cell]; foreach o $others { lappend seq $o $cell } }
        others { set seq $others }
        repeat { set seq {}; set l 0; set tot 0
                 foreach o $others { incr tot [dict get $widths $o] }
                 while {$l < $tot} { lappend seq $cell; incr l [dict get $widths $cell] } }
    }
    set row [list oxb__endcapl_4 oxb__tapvb_1 {*}$lead]
    set run 0
    foreach c $seq {
        set wu [expr {[dict get $widths $c] * 0.005}]
        if {$run + $wu > $maxrun_um} {
            lappend row oxb__tapvb_1
            set run 0
        }
        lappend row $c
        set run [expr {$run + $wu}]
    }
    lappend row oxb__tapvb_1 oxb__endcapr_4
    return $row
}

# Write top.mag in dir: rows is a list of cell-name lists.
proc oxb::write_context {top rows widths dir} {
    set h 1088
    set f [open $dir/$top.mag w]
    puts $f "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0"
    set body ""
    set n 0
    set xmax 0
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set x 0
        foreach c [lindex $rows $r] {
            set wu [dict get $widths $c]
            if {$r % 2 == 0} {
                set tf "1 0 $x 0 1 [expr {$r*$h}]"
            } else {
                set tf "1 0 $x 0 -1 [expr {($r+1)*$h}]"
            }
            append body "use $c ${c}_$n\ntimestamp 0\ntransform $tf\nbox 0 0 $wu $h\n"
            incr n
            incr x $wu
        }
        if {$x > $xmax} { set xmax $x }
    }
    # Repeat the dnwell in the parent: with dnwell only in subcells Magic's
    # hierarchical extraction merges every VNB into the substrate.
    puts $f "<< dnwell >>"
    for {set r 0} {$r < [llength $rows]} {incr r} {
        # end caps stop the dnwell 0.40 um (80 units) inside their outer edge
        set xr 0
        foreach c [lindex $rows $r] { incr xr [dict get $widths $c] }
        puts $f "rect 80 [expr {$r*$h}] [expr {$xr-80}] [expr {($r+1)*$h}]"
    }
    # close the dnwell 0.20 beyond the bottom and top rows, where the cells'
    # psdm/hvtp reach past the rail (oxb::edge_wells in tcl/oxb_template.tcl)
    set nr [llength $rows]
    set byl {}
    foreach {l a b c d} [oxb::edge_wells 0 0 [expr {$xmax*0.005}] [expr {$nr*$h*0.005}]] {
        dict lappend byl $l "rect [expr {round($a/0.005)}] [expr {round($b/0.005)}] [expr {round($c/0.005)}] [expr {round($d/0.005)}]"
    }
    foreach r [dict get $byl dnwell] { puts $f $r }
    puts $f "<< nwell >>"
    foreach r [dict get $byl nwell] { puts $f $r }
    puts -nonewline $f $body
    puts $f "<< end >>"
    close $f
}

# The four rows of a context (the 2nd and 4th flipped): the cell beside every
# other cell; the others in reverse order, one site further right; the cell
# repeated; the others from halfway through the list, two sites further right.
# Rows that share a rail must not mirror each other: with the same row three
# times every cell only ever faced itself across a rail, and the P&R block
# showed hvtp.2 between different cells of neighbouring rows.  So the cell meets many different cells above
# and below at several site offsets.  Rows are padded with fillers to one
# length (the dnwell and the end caps line up as in a block).
proc oxb::context_rows {cell others widths {first ""}} {
    if {$first eq ""} { set first $cell }
    set n [llength $others]
    set h [expr {$n / 2}]
    set rows [list \
        [context_row $first $others $widths] \
        [context_row $first [lreverse $others] $widths 25.0 {oxb__fill_1} others] \
        [context_row $first $others $widths 25.0 {} repeat] \
        [context_row $first [concat [lrange $others $h end] [lrange $others 0 [expr {$h-1}]]] $widths 25.0 {oxb__fill_2} others]]
    set lens {}
    foreach r $rows {
        set l 0
        foreach c $r { incr l [dict get $widths $c] }
        lappend lens $l
    }
    set max [tcl::mathfunc::max {*}$lens]
    set out {}
    foreach r $rows l $lens {
        # fillers between the last tap and the end cap (before the tap they
        # would put the row's last cells out of the tap's latch-up reach)
        set pad {}
        foreach f {oxb__fill_8 oxb__fill_4 oxb__fill_2 oxb__fill_1} {
            set fw [dict get $widths $f]
            while {$max - $l >= $fw} { lappend pad $f; incr l $fw }
        }
        if {$l != $max} { error "context_rows: cannot pad a row to [expr {$max*0.005}] um" }
        lappend out [concat [lrange $r 0 end-1] $pad [lrange $r end end]]
    }
    return $out
}

# The body check's context (tcl/magic/extract_flat.tcl keeps the top cell's
# labels only): every row's VNB and VPB straps joined by drawn metal, as a
# block's PDN joins them, to two met3 columns over the left end caps (via2 on
# each row's strap; rows alternate R0/MX), labelled VNB and VPB.  Run in
# Magic with the context loaded; nrows rows, height in um.
proc oxb::bias_columns {nrows} {
    variable row_h
    set ytop [expr {$nrows * $row_h}]
    # x of each column inside oxb__endcapl_4 (1.84 wide; its n-tap's via1 at 0.77)
    foreach {net x ylo yhi} [list VNB 0.35 $oxb::vnb_y0 $oxb::vnb_y1 VPB 1.35 $oxb::vpb_y0 $oxb::vpb_y1] {
        oxb::rect metal3 [expr {$x-0.15}] 0 [expr {$x+0.15}] $ytop
        for {set r 0} {$r < $nrows} {incr r} {
            set y0 [expr {$r * $row_h}]
            set yc [expr {$r % 2 ? $y0 + $row_h - ($ylo+$yhi)/2.0 : $y0 + ($ylo+$yhi)/2.0}]
            oxb::rect via2 [expr {$x-0.14}] [expr {$yc-0.14}] [expr {$x+0.14}] [expr {$yc+0.14}]
            oxb::rect metal2 [expr {$x-0.185}] [expr {$yc-0.14}] [expr {$x+0.185}] [expr {$yc+0.14}]
        }
        oxb::pin $net metal3 [expr {$x-0.15}] 0 [expr {$x+0.15}] $ytop [expr {$net eq "VNB" ? 1 : 2}] inout \
            [expr {$net eq "VNB" ? "ground" : "power"}]
    }
}
