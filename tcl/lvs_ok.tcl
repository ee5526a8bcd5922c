# lvs_ok.tcl -- exit 0 when a netgen report says the circuits match uniquely
# with no property errors.  A cell with no devices (tap, end cap, fill) passes
# when netgen finds no elements on either side and equal pin lists.  On a
# failure the last line says why, in netgen's words.
#
#   tclsh tcl/lvs_ok.tcl <report>
#
# A property error names each device pair and property with both values to
# the digits where they differ, their relative difference and the tolerance
# (lvs.w_rel_tol / lvs.l_rel_tol, SPEC.md 5.2, read through tcl/spec.tcl).
# netgen's report prints values to 6 digits (0.1500003 shows as 0.15) and the
# difference to 3, so the values are read from the netlists netgen names in
# its log beside the report (<report minus .rpt>.log, "Reading netlist file"):
# circuit 1 from the first file read, circuit 2 from the others, the device by
# its instance name.  A value used only when it agrees with netgen's printed
# one to netgen's digits (netgen adds parallel devices' W: then the file's
# value is not the one compared); else netgen's digits, said so.
set f [open [lindex $argv 0]]; set x [read $f]; close $f
set pins [regexp {Cell pin lists are equivalent} $x]
set match [regexp {Final result: Circuits match uniquely} $x]
set empty [regexp {Final result: Verify:  cell .* has no elements and/or nodes} $x]
set why {}

# the netlist files netgen read, in order ("" when its log is not there)
proc netfiles {rpt} {
    set log [file rootname $rpt].log
    if {![file exists $log]} { return {} }
    set h [open $log]; set t [read $h]; close $h
    set out {}
    foreach {- f} [regexp -all -inline -line {^Reading netlist file (\S+)} $t] {
        # relative to where netgen ran: the root (the cells) or the log's folder
        foreach p [list $f [file join [file dirname $log] $f]] { if {[file exists $p]} { lappend out $p; break } }
    }
    return $out
}
# the value of property prop of device instance inst (netgen's name: the
# netlist's without its leading X) of model in files, "" when not exactly one
set ::nets {}
proc netvalue {files model inst prop} {
    set hits {}
    foreach f $files {
        if {![dict exists $::nets $f]} {
            set h [open $f]; set t [read $h]; close $h
            dict set ::nets $f [split [regsub -all {\n\+} $t " "] \n]
        }
        foreach l [dict get $::nets $f] {
            set w [split [regsub -all {\s+} [string trim $l] " "] " "]
            set n [string tolower [lindex $w 0]]
            if {$n ne [string tolower "x$inst"] && $n ne [string tolower $inst]} continue
            if {[lsearch -exact $w $model] < 0} continue
            foreach kv $w {
                if {[regexp -nocase "^${prop}=(\\S+)\$" $kv -> v] && [string is double -strict $v]} { lappend hits $v }
            }
        }
    }
    return [expr {[llength $hits] == 1 ? [lindex $hits 0] : ""}]
}
# a and b to one count of digits (at least netgen's 6): enough that they
# differ and that each is printed in full (0.6500000 vs 0.6500013)
proc digits {a b} {
    for {set n 6} {$n <= 15} {incr n} {
        set fa [format "%#.${n}g" $a]; set fb [format "%#.${n}g" $b]
        if {$fa ne $fb && $fa == $a && $fb == $b} break
    }
    return [list $fa $fb]
}
if {[regexp {Property errors were found} $x]} {
    set files [netfiles [lindex $argv 0]]
    set tols [dict create w lvs.w_rel_tol l lvs.l_rel_tol]
    # the tolerances, read once for every property error
    set spec_err ""
    if {[catch {source [file join [file dirname [file normalize [info script]]] spec.tcl]; spec::value lvs.l_rel_tol} err]} { set spec_err $err }
    set errs {}
    set pair ""
    foreach l [split $x \n] {
        if {[regexp {^(\S+):(\S+) vs\. (\S+):(\S+):\s*$} $l -> m1 i1 m2 i2]} { set pair [list $m1 $i1 $m2 $i2]; continue }
        if {![regexp {^\s*(\S+)\s+circuit1:\s*(\S+)\s+circuit2:\s*(\S+)(?:\s+\(delta=(\S+)%, cutoff=(\S+)%\))?} $l -> prop v1 v2 dl co]} continue
        set e "$prop $v1 vs $v2"
        if {$pair ne "" && [string is double -strict $v1] && [string is double -strict $v2]} {
            lassign $pair m1 i1 m2 i2
            set a [netvalue [lrange $files 0 0] $m1 $i1 $prop]
            set b [netvalue [lrange $files 1 end] $m2 $i2 $prop]
            set exact 1
            foreach {y p} [list $a $v1 $b $v2] {
                if {$y eq "" || abs($y - $p) > 5e-6*max(abs($p), 1e-30)} { set exact 0 }
            }
            if {$exact} {
                lassign [digits $a $b] fa fb
                set rel [format %.3g [expr {max(abs($a), abs($b)) > 0 ? abs($a - $b)/max(abs($a), abs($b)) : 0}]]
                set src "the netlists"
            } else {
                # netgen's own numbers: its 6 digits and its difference
                lassign [list $v1 $v2 "not printed"] fa fb rel
                if {[string is double -strict $dl]} { set rel [format %.3g [expr {$dl/100.0}]] }
                set src "netgen's digits"
            }
            set e "$prop $fa vs $fb ($m1 $i1 / $i2, from $src): relative difference $rel"
            if {[dict exists $tols [string tolower $prop]]} {
                set id [dict get $tols [string tolower $prop]]
                if {$spec_err eq ""} {
                    append e ", tolerance $id [spec::value $id] ([spec::section $id])"
                } else { append e ", tolerance not read: $spec_err" }
            } elseif {$co ne ""} { append e ", netgen's cutoff $co %" }
        }
        lappend errs $e
    }
    lappend why "property errors[expr {[llength $errs] ? " ([join $errs {; }])" : ""}]"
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
