# lean_guard.tcl -- the benches load only the device models they use
# (oxb::lean_header: the section's transistor and diode files, char/spice.tcl);
# this guard shows that a fixed sample of this run's decks gives the same
# numbers with the kit's whole section (`.lib <combined library> <section>`)
# in their place: one combinational table (oxb__inv_1's characterization),
# one function bench (oxb__sdfxtp_1's), and one flop's constraint search and
# leakage states (blocks of oxb__sdfxtp_1's characterization deck: the first
# bisection and the first leakage state), each at tt and at ss.
#
#   tclsh tests/lean_guard.tcl <root> <build dir> <work dir>
#
# Every value ngspice prints (`name = value`) is compared in order, name and
# value: equal within lean.rel_tol of the larger (SPEC.md 4.1); a deck that
# compares nothing, a value missing on one side or a failed run fails.  The
# whole decks' lean side is the log this run's bench wrote; a sampled deck
# runs both ways here.  Prints PASS/FAIL; exit 1 on a failure.
lassign $argv root build work
set root [file normalize $root]
source $root/char/corners.tcl
source $root/char/cellinfo.tcl
source $root/char/spice.tcl
source $root/char/ngrun.tcl
set tol [spec::value lean.rel_tol]
file mkdir $work

proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# the deck with the kit's whole section in place of its model lines: every
# line between `.global VSUBS` and the first `.include` of a file outside the
# kit (oxb::deck_header's order: title, .global, models, the netlist), which
# must be model lines (.param, or an .include of the kit's)
proc full_deck {text corner} {
    set sec [dict get [oxb::corner $corner] lib]
    set kit $::env(PDK_ROOT)/$::env(PDK)
    set lines [split $text \n]
    set g [lsearch -exact $lines ".global VSUBS"]
    if {$g < 0} { error "no .global VSUBS line (not an oxb::deck_header deck)" }
    set e [expr {$g + 1}]
    while {$e < [llength $lines] && [regexp {^\.(param|include|lib) } [lindex $lines $e]] && ![regexp "^\\.include (?!$kit/)" [lindex $lines $e]]} { incr e }
    if {$e == $g + 1} { error "no model lines after .global VSUBS" }
    if {[lsearch -regexp [lrange $lines [expr {$g+1}] [expr {$e-1}]] {^\.lib }] >= 0} { error "the deck loads the whole library already (.lib), not lean model lines" }
    return [join [concat [lrange $lines 0 $g] [list ".lib $kit/libs.tech/combined/sky130.lib.spice $sec"] [lrange $lines $e end]] \n]
}
# a sampled deck: everything up to the control block's first measurement
# block, then the blocks (each ending `destroy all`) picked by the regexps,
# the first block matching each (a block of bisections: its first), after
# the blocks that set the reference values it reads, then the end
proc sample_deck {text pats} {
    set lines [split $text \n]
    set c [lsearch -exact $lines .control]
    if {$c < 0} { error "no .control block" }
    set blocks {}; set cur {}; set head {}; set inblk 0
    foreach l [lrange $lines [expr {$c + 1}] end] {
        if {!$inblk && [regexp {^(alter |tran |op$|meas |while )} $l]} { set inblk 1 }
        if {!$inblk} { lappend head $l; continue }
        if {$l in {.endc .end}} break
        lappend cur $l
        if {$l eq "destroy all"} { lappend blocks [join $cur \n]; set cur {} }
    }
    # each picked block, after the blocks that set the reference values
    # (ref_*) it reads
    set pick {}
    foreach p $pats {
        set i [lsearch -regexp $blocks $p]
        if {$i < 0} { error "no block matching '$p'" }
        foreach r [lsort -unique [regexp -all -inline {ref_[A-Za-z0-9_]+} [lindex $blocks $i]]] {
            set j [lsearch -regexp $blocks "(^|\n)let $r = (?!0\n)"]
            if {$j >= 0 && $j != $i && $j ni $pick} { lappend pick $j }
        }
        if {$i ni $pick} { lappend pick $i }
    }
    set out [concat [lrange $lines 0 $c] $head]
    foreach i [lsort -integer $pick] {
        set b [lindex $blocks $i]
        # a block of many bisections: its first only (up to its result)
        if {[regexp -indices -line {^print \S+_bad$} $b m]} { set b "[string range $b 0 [lindex $m 1]]\ndestroy all" }
        lappend out $b
    }
    return "[join $out \n]\nquit 0\n.endc\n.end\n"
}
# the printed values of an ngspice log: a list of {name value}
proc values {log} {
    set out {}
    foreach l [split [oxb::slurp $log] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.()\[\]]*)\s*=\s*(-?[0-9][0-9.eE+-]*)\s*$} $l -> n v] && [string is double -strict $v]} {
            lappend out [list [string tolower $n] $v]
        }
    }
    return $out
}
proc run_deck {deck log} {
    oxb::ngrun $deck $log
    return [values $log]
}
proc compare {what lean full} {
    global tol
    if {![llength $lean]} { return "$what: the lean deck printed no value" }
    if {[llength $lean] != [llength $full]} { return "$what: [llength $lean] values lean, [llength $full] with the whole section" }
    foreach a $lean b $full {
        lassign $a na va; lassign $b nb vb
        if {$na ne $nb} { return "$what: value $na lean where the whole section's run prints $nb" }
        set m [expr {max(abs($va), abs($vb))}]
        if {abs($va - $vb) > $tol*$m} {
            return [format "%s: %s is %s lean, %s with the whole section (%.3g of the larger, limit lean.rel_tol %g)" $what $na $va $vb [expr {abs($va-$vb)/$m}] $tol]
        }
    }
    return ""
}

set fails {}; set n 0
foreach corner {tt_025C_1v80 ss_100C_1v60} {
    # whole decks: this run's bench ran them lean and kept the log
    foreach {what deck} [list \
        "oxb__inv_1 characterization" $build/char/oxb__inv_1/char_$corner.spice \
        "oxb__sdfxtp_1 function bench" $build/sim/oxb__sdfxtp_1/func_$corner.spice] {
        set w "$what at $corner"
        if {[catch {
            set log [file rootname $deck].log
            if {![file exists $deck] || ![file exists $log]} { error "no $deck or its log (the bench did not run)" }
            set tag [string map {" " _} $what]_$corner
            spit $work/$tag.full.spice [full_deck [oxb::slurp $deck] $corner]
            set r [compare $w [values $log] [run_deck $work/$tag.full.spice $work/$tag.full.log]]
            if {$r ne ""} { lappend fails $r } else { incr n [llength [values $log]] }
        } e]} { lappend fails "$w: $e" }
    }
    # a flop's constraint search and a leakage state, both ways here
    set w "oxb__sdfxtp_1 characterization (first bisection, first leakage state) at $corner"
    if {[catch {
        set deck $build/char/oxb__sdfxtp_1/char_$corner.spice
        if {![file exists $deck]} { error "no $deck (the characterization did not run)" }
        set s [sample_deck [oxb::slurp $deck] {{while k <} {print lk_}}]
        spit $work/flop_$corner.lean.spice $s
        spit $work/flop_$corner.full.spice [full_deck $s $corner]
        set lv [run_deck $work/flop_$corner.lean.spice $work/flop_$corner.lean.log]
        set r [compare $w $lv [run_deck $work/flop_$corner.full.spice $work/flop_$corner.full.log]]
        if {$r ne ""} { lappend fails $r } else { incr n [llength $lv] }
    } e]} { lappend fails "$w: $e" }
}
if {[llength $fails]} {
    foreach f $fails { puts "FAIL $f" }
    puts "FAIL lean models (SPEC.md 4.1): [llength $fails] of 6 sampled decks differ from the kit's whole section; first: [lindex $fails 0]"
    exit 1
}
if {$n == 0} { puts "FAIL lean models: nothing compared"; exit 1 }
puts "PASS lean models (SPEC.md 4.1): 6 sampled decks at tt and ss, $n values equal to the kit's whole section within lean.rel_tol $tol"
exit 0
