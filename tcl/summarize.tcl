# summarize.tcl -- the verdict of one run: the checks listed in <expected>
# (one result name a line; build/results/<name>.res holds "PASS ...",
# "FAIL ...: why" or "N/A ...: why").
# A listed check with no result (an input failed to build, the run stopped)
# is failed; a stage listed in stages.failed (mk/run.sh) is failed; an empty
# list is failed (a run that checked nothing).  N/A: the check cannot fail on
# that cell (e.g. no timing arc); listed, counted neither passed nor failed.
# The unmet figures (build/results/figures_unmet.txt, tcl/figures.tcl) are printed
# before the counts.  Exit 1 when anything failed.
# usage: tclsh summarize.tcl <results dir> <expected list file>
lassign $argv dir expfile
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
set expected {}
if {[file exists $expfile]} {
    foreach e [split [slurp $expfile] \n] { if {[string trim $e] ne ""} { lappend expected [string trim $e] } }
}
set pass 0; set na {}; set failed {}
foreach e $expected {
    set r $dir/$e.res
    if {![file exists $r]} { lappend failed "FAIL $e: not run (an input failed to build or the run stopped)"; continue }
    set line [string trim [slurp $r]]
    if {[string match "PASS *" $line]} { incr pass
    } elseif {[string match "N/A *" $line]} { lappend na $line
    } else { lappend failed [expr {$line eq "" ? "FAIL $e: empty result" : $line}] }
}
if {![llength $expected]} { lappend failed "FAIL: no check was run ($expfile lists none)" }
# stages of mk/run.sh log to stage-<s>.log; the steps after them (figures-list,
# equal, report) to <s>.log
if {[file exists $dir/stages.failed]} {
    foreach s [split [string trim [slurp $dir/stages.failed]] \n] {
        set log $dir/stage-$s.log
        if {![file exists $log]} { set log $dir/$s.log }
        set why "no log"
        if {[file exists $log]} { set why "see [file tail $log]"; regexp -line {^.*\*\*\*.*$} [slurp $log] why }
        lappend failed "FAIL stage $s: a make step failed ([string trim $why]; build/results/[file tail $log])"
    }
}
foreach l $na { puts $l }
if {[llength $na]} { puts "not applicable (cannot fail there, not counted as passed): [llength $na]" }
foreach l $failed { puts $l }
if {[file exists $dir/figures_unmet.txt]} { puts -nonewline [slurp $dir/figures_unmet.txt] }
set counts "$pass passed, [llength $failed] failed"
set f [open $dir/counts.txt w]; puts $f $counts; close $f
puts $counts
exit [expr {[llength $failed] ? 1 : 0}]
