# corners.tcl -- the library's process/voltage/temperature corners and bias
# points: SPEC.md 4.1 and 4.2, read from spec/limits.txt (corner.<name>:
# model section of libs.tech/combined/sky130.lib.spice, temperature, VDD;
# bias.offsets: the reverse offsets reported, VNB = -off, VPB = VDD + off:
# the leakage tables of char/compare*.tcl; the function benches run at zero
# and at the deepest of them).
source [file join [file dirname [file normalize [info script]]] .. tcl spec.tcl]
# corners: the library's (SPEC.md 4.1, Liberty and every cell bench);
# bench_corners: corners some benches run as well (SPEC.md 4.3, bcorner.*)
namespace eval oxb {}
# name -> {lib temp vdd} of every limit <prefix>.<name> (a proc: a loose
# variable in `namespace eval` would write a caller's global of that name)
proc oxb::read_corners {prefix} {
    set c {}
    foreach id [::spec::ids $prefix.*] {
        lassign [split [::spec::value $id] ,] lib temp vdd
        dict set c [string range $id [string length $prefix.] end] [list lib $lib temp $temp vdd $vdd]
    }
    return $c
}
namespace eval oxb {
    variable corners [oxb::read_corners corner]
    variable bench_corners [oxb::read_corners bcorner]
    # corners only the sleep benches run (SPEC.md 4.3, scorner.*)
    variable sleep_corners [oxb::read_corners scorner]
    variable bias_offsets [split [::spec::value bias.offsets] ,]
}
proc oxb::deepest_bias {} { variable bias_offsets; return [lindex $bias_offsets end] }
proc oxb::corner {name} {
    variable corners; variable bench_corners; variable sleep_corners
    if {[dict exists $corners $name]} { return [dict get $corners $name] }
    if {[dict exists $bench_corners $name]} { return [dict get $bench_corners $name] }
    if {[dict exists $sleep_corners $name]} { return [dict get $sleep_corners $name] }
    error "unknown corner '$name'; corners are: [dict keys $corners] (bench corners: [dict keys $bench_corners]; sleep corners: [dict keys $sleep_corners])"
}
