# bench.tcl -- shared by the slice's ngspice benches (tile_func.tcl,
# tile_shift.tcl), sourced after char/spice.tcl.
namespace eval oxm {}

# Piecewise-linear sources for input steps: steps is a list of dicts
# input -> 0/1, one per step of T seconds; an input moves at the start of a
# step, in edge seconds.
proc oxm::pwl_sources {steps ins T edge vdd} {
    set d ""
    foreach i $ins {
        set prev [dict get [lindex $steps 0] $i]
        set pwl "0 [expr {$prev * $vdd}]"
        for {set k 1} {$k < [llength $steps]} {incr k} {
            set v [dict get [lindex $steps $k] $i]
            if {$v != $prev} {
                set t0 [expr {$k * $T}]
                append pwl " [format %.4g $t0] [expr {$prev*$vdd}] [format %.4g [expr {$t0+$edge}]] [expr {$v*$vdd}]"
                set prev $v
            }
        }
        append d "V_$i $i 0 PWL($pwl)\n"
    }
    return $d
}

# The bias points of the benches: zero and the deepest reverse offset the
# library reports (char/corners.tcl); alter lines for one of them.
proc oxm::biases {} { return [list 0 [oxb::deepest_bias]] }
proc oxm::alter_bias {bias vdd} {
    return "alter VNB dc = [expr {-$bias}]\nalter VPB dc = [expr {$vdd + $bias}]\n"
}

# A logic level from a voltage: 1 above 0.8 VDD, 0 below 0.2 VDD, else X;
# ? when nothing was measured
proc oxm::level {v vdd} {
    if {$v eq ""} { return ? }
    if {$v > 0.8*$vdd} { return 1 }
    if {$v < 0.2*$vdd} { return 0 }
    return X
}
# a value ngspice printed as "name = value" (meas), or ""
proc oxm::ngval {out name} {
    if {[regexp -nocase -line "^$name\\s*=\\s*(\\S+)" $out -> v]} { return $v }
    return ""
}
