# lvs_ok.tcl -- exit 0 when a netgen report says the circuits match uniquely
# with no property errors.  A cell with no devices (tap, end cap, fill) passes
# when netgen finds no elements on either side and equal pin lists.  On a
# failure the last line says why, in netgen's words.
set f [open [lindex $argv 0]]; set x [read $f]; close $f
set pins [regexp {Cell pin lists are equivalent} $x]
set match [regexp {Final result: Circuits match uniquely} $x]
set empty [regexp {Final result: Verify:  cell .* has no elements and/or nodes} $x]
set why {}
if {[regexp {Property errors were found} $x]} {
    regexp -line {^\s*(\S+)\s+circuit1:\s*(\S+)\s+circuit2:\s*(\S+)} $x -> prop v1 v2
    lappend why "property errors[expr {[info exists prop] ? " ($prop $v1 vs $v2)" : ""}]"
}
if {[regexp {Number of devices:\s*(\d+)[^\n]*\|\s*Number of devices:\s*(\d+)} $x -> d1 d2] && $d1 != $d2} {
    lappend why "device counts differ ($d1 vs $d2)"
}
if {[regexp {Number of nets:\s*(\d+)[^\n]*\|\s*Number of nets:\s*(\d+)} $x -> n1 n2] && $n1 != $n2} {
    lappend why "net counts differ ($n1 vs $n2)"
}
if {!$pins} { lappend why "pin lists differ" }
if {[regexp {Top level cell failed pin matching} $x]} {
    # the pin rows netgen marks: "A1 | A0 **Mismatch**", "A | (no matching pin)"
    set bad {}
    foreach l [split $x \n] {
        if {[regexp {^(\S.*?)\s*\|(.*?)\s*$} $l -> l1 l2] && [regexp {\*\*Mismatch\*\*|no matching pin|no pin,} $l]} {
            lappend bad "[string trim $l1]/[string trim [regsub {\*\*Mismatch\*\*} $l2 {}]]"
        }
    }
    lappend why "pin matching failed ([join $bad {, }])"
}
if {[regexp {do not match|NOT equivalent} $x]} { lappend why "netlists do not match" }
set ok [expr {$pins && ($match || $empty) && ![llength $why]}]
if {!$ok && ![llength $why]} { lappend why "no unique match" }
puts [expr {$ok ? "netlists match" : "LVS: [join $why {; }]"}]
exit [expr {$ok ? 0 : 1}]
