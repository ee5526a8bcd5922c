# wells_unit.tcl -- bias/wells.tcl on hand-made rects: union area and
# perimeter, edges on the abutment box left out, overlaps counted once,
# transforms of subcells.  Prints "ok ..." / "BAD ..."; exit 1 on any BAD.
source [file join [file dirname [file normalize [info script]]] .. bias wells.tcl]
set bad 0
proc check {what got want} {
    if {abs([lindex $got 0]-[lindex $want 0]) > 1e-9 || abs([lindex $got 1]-[lindex $want 1]) > 1e-9} {
        puts "BAD $what: got $got, want $want"; set ::bad 1
    } else { puts "ok $what: $got" }
}
# units of 0.005 um: a 200 x 100 rect is 1.0 x 0.5 um
check "one rect" [oxb::wells::measure {{0 0 200 100}} ""] {0.5 3.0}
check "two overlapping rects counted once" [oxb::wells::measure {{0 0 200 100} {100 0 300 100}} ""] {0.75 4.0}
check "two rects touching" [oxb::wells::measure {{0 0 200 100} {200 0 400 100}} ""] {1.0 5.0}
check "an L shape" [oxb::wells::measure {{0 0 200 100} {0 100 100 200}} ""] {0.75 4.0}
check "edges on the box left out" [oxb::wells::measure {{0 20 200 80}} {0 0 200 100}] {0.3 2.0}
check "a rect filling the box: no perimeter" [oxb::wells::measure {{0 0 200 100}} {0 0 200 100}] {0.5 0.0}
check "nothing" [oxb::wells::measure {} ""] {0.0 0.0}
# subcells: a scratch cell using a child twice (mirrored and arrayed)
set d [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] wells_unit.[pid]]
file mkdir $d
set h [open $d/child.mag w]
puts $h "magic\ntech sky130A\nmagscale 1 2\n<< dnwell >>\nrect 0 0 200 100\n<< pwell >>\nrect 0 20 200 80\n<< properties >>\nstring FIXED_BBOX 0 0 200 100\n<< end >>"
close $h
set h [open $d/top.mag w]
puts $h "magic\ntech sky130A\nmagscale 1 2\nuse child c0\narray 0 1 200 0 0 100\ntimestamp 0\ntransform 1 0 0 0 1 0\nbox 0 0 200 100\nuse child c1\ntimestamp 0\ntransform -1 0 600 0 1 0\nbox 0 0 200 100\n<< properties >>\nstring FIXED_BBOX 0 0 600 100\n<< end >>"
close $h
set g [oxb::wells::geometry top $d alone]
check "subcells alone: dnwell 3 x 1.0 x 0.5" [list [dict get $g dnw_area] [dict get $g dnw_perim]] {1.5 7.0}
set g [oxb::wells::geometry top $d array]
check "subcells in an array: pwell keeps its long edges" [list [dict get $g pw_area] [dict get $g pw_perim]] {0.9 6.0}
file delete -force $d
exit $bad
