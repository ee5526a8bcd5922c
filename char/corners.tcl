# corners.tcl -- the library's process/voltage/temperature corners and bias
# points: SPEC.md 4.1 and 4.2, read from spec/limits.txt (corner.<name>:
# model section of libs.tech/combined/sky130.lib.spice, temperature, VDD;
# bias.offsets: the reverse offsets reported, VNB = -off, VPB = VDD + off:
# the leakage tables of char/compare*.tcl; the function benches run at zero
# and at the deepest of them).
source [file join [file dirname [file normalize [info script]]] .. tcl spec.tcl]
# (built in a proc: a loose variable in `namespace eval` would write a
# caller's global of the same name)
namespace eval oxb {
    variable corners [apply {{} {
        set c {}
        foreach id [::spec::ids corner.*] {
            lassign [split [::spec::value $id] ,] lib temp vdd
            dict set c [string range $id 7 end] [list lib $lib temp $temp vdd $vdd]
        }
        return $c
    }}]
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
