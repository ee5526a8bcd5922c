# bodies_ok.tcl -- in a flat extracted context (no well labels), every nfet
# body must be a node named after a VNB strap and every pfet body one named
# after a VPB strap, and no body node may be a source/drain node (a body
# shorted to a rail or a signal).
# usage: tclsh bodies_ok.tcl ctx.spice
set f [open [lindex $argv 0]]; set t [read $f]; close $f
regsub -all {\n\+} $t " " t
set sd {}; set devs {}
foreach line [split $t \n] {
    if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)} $line -> d g s b model]} {
        lappend devs [list $b $model]
        dict set sd $d 1; dict set sd $s 1
    }
}
set bad 0; set first {}
foreach dv $devs {
    lassign $dv b model
    set want [expr {[string match *nfet* $model] ? "VNB" : "VPB"}]
    set msg {}
    if {![regexp "(^|\\.)$want\$" $b]} { lappend msg "$model body on '$b', not a $want strap" }
    if {[dict exists $sd $b]} { lappend msg "$model body '$b' is also a source/drain node" }
    foreach m $msg { puts $m; incr bad; if {[llength $first] < 2} { lappend first $m } }
}
puts "[llength $devs] devices, $bad bodies not on their straps[expr {$bad ? ": [join $first {; }]" : ""}]"
if {[llength $devs] == 0} { puts "no devices in the context"; exit 1 }
exit [expr {$bad ? 1 : 0}]
