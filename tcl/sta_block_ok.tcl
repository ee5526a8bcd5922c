# sta_block_ok.tcl -- the verdict of one corner's OpenSTA run of the P&R block
# (pnr/scripts/sta.tcl): zero setup, hold, transition, capacitance and fanout
# violations, each (SPEC.md 7.4).
#
#   tclsh tcl/sta_block_ok.tcl <corner> <sta log> <sta exit status file> <rcx log> <out>
#
# <out> gets three lines: what was measured (WNS/TNS, worst slacks,
# endpoints), why it failed (empty on a pass), and the corner's row of the
# STA table.  Exit 0 only when OpenSTA exited 0, its log is whole ("sta
# done"), the clock was propagated, every driver was annotated from the
# SPEF, some endpoint was timed, OpenSTA's counts agree with its worst
# slacks, and no check is violated.
lassign $argv corner log rcfile rcxlog out
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
set why {}
set sum ""
set row [format "%-14s %-4s %s" $corner ? "no result"]
proc finish {} {
    global out sum why row
    set h [open $out w]
    puts $h $sum
    puts $h [join $why "; "]
    puts $h $row
    close $h
    exit [expr {[llength $why] ? 1 : 0}]
}

# the tool: its exit status and a whole log
set rc [expr {[file exists $rcfile] ? [string trim [slurp $rcfile]] : "none"}]
if {![file exists $log]} { lappend why "OpenSTA left no log ($log)"; finish }
set t [slurp $log]
if {$rc ne "0"} {
    lappend why [expr {$rc eq "none" ? "OpenSTA did not run" : "OpenSTA exited $rc[expr {$rc > 128 ? " (killed by signal [expr {$rc - 128}])" : ""}]"}]
}
foreach l [regexp -all -inline -line {^.*\m[Ee]rror\M.*$} $t] { lappend why "OpenSTA: [string trim $l]" }
if {![regexp -line {^sta done$} $t]} { lappend why "the OpenSTA log is not whole (no 'sta done'): see $log" }
if {[llength $why]} { finish }

# the values: one line each, or the run said less than it must
proc field {key re} {
    global t why log
    set m [regexp -line -inline -- "^sta $key $re\$" $t]
    if {[llength $m]} { return [lrange $m 1 end] }
    lappend why "no '$key' line in $log"
    return {}
}
set c   [field corner {(\S+)}]
lassign [field endpoints {(\d+) constrained (\d+)}] nend ncon
lassign [field worst {setup (\S+) hold (\S+)}] wsetup whold
lassign [field wns {(\S+) tns (\S+) hold_wns (\S+) hold_tns (\S+)}] wns tns hwns htns
lassign [field violations {setup (\d+) hold (\d+) transition (\d+) capacitance (\d+) fanout (\d+)}] vs vh vt vc vf
lassign [field limits {transition slack (\S+) limit \S+ capacitance slack (\S+) limit \S+ fanout slack (\S+) limit \S+}] st sc sf
lassign [field annotation {unannotated (\d+) partial (\d+)}] unann part
lassign [field clock {(\S+) period \S+ propagated (\S+) sources .*}] ckname prop
if {[llength $why]} { finish }
if {$c ne $corner} { lappend why "the log is of corner $c, not $corner" }

set rules ?
if {[file exists $rcxlog] && [regexp -line {^rcx corner \S+ rc (\S+) rules (\S+) spef} [slurp $rcxlog] -> rcname rfile]} { set rules $rcname }
set sum [format "WNS %.3f TNS %.3f ns, worst setup slack %.3f ns, worst hold slack %.3f ns (%d endpoints, %d timed)" $wns $tns $wsetup $whold $nend $ncon]
set row [format "%-14s %-4s %9d %8.3f %8.3f %11.3f %10.3f   %s" $corner $rules $ncon $wns $tns $wsetup $whold "$vs/$vh/$vt/$vc/$vf"]

# a run that timed nothing proves nothing
if {$ncon == 0} { lappend why "no endpoint timed ($nend endpoints, none constrained)" }
if {$prop ne "1"} { lappend why "clock $ckname not propagated" }
if {$unann || $part} { lappend why "the SPEF left $unann drivers unannotated and $part partly annotated" }
# OpenSTA's counts and its worst slacks must tell the same story
foreach {kind n s} [list setup $vs $wsetup hold $vh $whold transition $vt $st capacitance $vc $sc fanout $vf $sf] {
    if {($n > 0) != ($s < 0)} { lappend why "OpenSTA counts $n $kind violations but its worst $kind slack is $s" }
}
foreach {kind n} [list setup $vs hold $vh transition $vt capacitance $vc fanout $vf] {
    if {$n > 0} { lappend why "$kind violations $n" }
}
finish
