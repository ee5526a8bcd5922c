# corners.tcl -- the library's process/voltage/temperature corners.
# name -> model section of libs.tech/combined/sky130.lib.spice, temperature, VDD
namespace eval oxb {
    variable corners {
        tt_025C_1v80 {lib tt temp 25  vdd 1.80}
        ss_100C_1v60 {lib ss temp 100 vdd 1.60}
    }
    # the reverse body offsets the library reports (VNB = -off, VPB = VDD +
    # off): its leakage tables (char/compare*.tcl); the function benches run
    # at zero and at the deepest of them
    variable bias_offsets {0 0.1 0.2 0.3}
}
proc oxb::deepest_bias {} { variable bias_offsets; return [lindex $bias_offsets end] }
proc oxb::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name'; corners are: [dict keys $corners]"
    }
    return [dict get $corners $name]
}
