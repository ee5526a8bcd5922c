# bodies_ok.tcl -- in a netlist extracted flat with the top cell's labels
# only (tcl/magic/extract_flat.tcl), every nfet body must be the node the top
# level names VNB and every pfet body the node it names VPB, and no body node
# may be a source/drain node (a body shorted to a rail or a signal).  A body
# reaches that name only through drawn taps, straps and vias: a well left
# untapped, a cut strap, a stray label on a floating island (renamed VNB_uq0
# by `extract unique`) or a pwell merged into the substrate (VSUBS) names
# another node.
# usage: tclsh bodies_ok.tcl flat.spice
set f [open [lindex $argv 0]]; set t [read $f]; close $f
regsub -all {\n\+} $t " " t
set sd {}; set devs {}
foreach line [split $t \n] {
    if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)} $line -> d g s b model]} {
        lappend devs [list $b $model]
        dict set sd $d 1; dict set sd $s 1
    }
}
set bad 0; set first {}; set off {}
foreach dv $devs {
    lassign $dv b model
    set want [expr {[string match *nfet* $model] ? "VNB" : "VPB"}]
    set msg {}
    if {$b ne $want} { lappend msg "$model body on '$b', not the top level's $want"; dict incr off $b }
    if {[dict exists $sd $b]} { lappend msg "$model body '$b' is also a source/drain node" }
    foreach m $msg { puts $m; incr bad; if {[llength $first] < 2} { lappend first $m } }
}
# the nodes the bodies sit on instead: named ones (a stray label, VSUBS) first,
# then at most three of Magic's own names (a_/w_...#)
set named {}; set anon {}
dict for {n c} $off {
    if {[regexp {^[aw]_\S+#$} $n]} { lappend anon "$n x$c" } else { lappend named "$n x$c" }
}
set more [expr {[llength $anon] > 3 ? [list "+[expr {[llength $anon]-3}] more nodes"] : {}}]
set nodes [expr {[dict size $off] ? " (on [join [concat $named [lrange $anon 0 2] $more] {, }])" : ""}]
puts "[llength $devs] devices, $bad bodies not on their straps$nodes[expr {$bad ? ": [join $first {; }]" : ""}]"
if {[llength $devs] == 0} { puts "no devices in the netlist"; exit 1 }
exit [expr {$bad ? 1 : 0}]
