# corners.tcl -- the library's process/voltage/temperature corners and bias
# points: SPEC.md 4.1 and 4.2, read from spec/limits.txt (corner.<name>:
# model section of libs.tech/combined/sky130.lib.spice, temperature, VDD;
# bias.offsets: the reverse offsets reported, VNB = -off, VPB = VDD + off:
# the leakage tables of char/compare*.tcl; the function benches run at zero
# and at the deepest of them).
source [file join [file dirname [file normalize [info script]]] .. tcl spec.tcl]
namespace eval oxb {
    variable corners {}
    foreach id [::spec::ids corner.*] {
        lassign [split [::spec::value $id] ,] lib temp vdd
        dict set corners [string range $id 7 end] [list lib $lib temp $temp vdd $vdd]
    }
    unset -nocomplain id lib temp vdd
    variable bias_offsets [split [::spec::value bias.offsets] ,]
}
proc oxb::deepest_bias {} { variable bias_offsets; return [lindex $bias_offsets end] }
proc oxb::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name'; corners are: [dict keys $corners]"
    }
    return [dict get $corners $name]
}
