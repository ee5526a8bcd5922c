# cost.tcl -- where `make test`'s CPU goes (reports/cost.md; `make cost-report`
# after a `make test`).
#
#   tclsh tcl/cost.tcl <root> <build dir> <out.md> [<baseline stage times>]
#
# From this run's files only: each stage's CPU (build/results/stage-*.time:
# user + sys of the stage's sub-make and every tool under it), and for every
# characterized cell and corner (build/char/<cell>/char_<corner>.spice and
# its liberty_<corner>.log) the ngspice session's seconds and its transients
# by measurement kind, read from the deck: a top-level `tran` belongs to the
# kind of the first measurement after it (a_: delay/transition/power tables,
# cin_: input capacitance, r_: the reference run of the constraint searches,
# lk_: leakage states), a `while k < N` search is N transients of the kind of
# the value it prints (c_: setup/hold/recovery/removal, mpw_: pulse widths).
# Timepoints are not counted (ngspice prints none in batch).  The baseline
# file, when given, holds `stage <name> <cpu s>` lines of another run (the
# commit an optimisation started from) for the before/after table.  The
# section "## Runs" at the end of an existing report (whole runs: commit,
# date, machine, cores, wall and CPU, written by hand) is kept as it is.
lassign $argv root build out base
set root [file normalize $root]
source $root/tcl/spec.tcl
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# ---- stages
set stages {env layout drc lvs sim views pnr macro checks damage figures}
set scpu {}; set swall {}
foreach s $stages {
    set f $build/results/stage-$s.time
    if {![file exists $f]} { puts "FAIL cost: no $f (run make test first)"; exit 1 }
    if {![regexp {wall (\S+) user (\S+) sys (\S+)} [slurp $f] -> w u y]} { puts "FAIL cost: $f is not 'wall W user U sys S'"; exit 1 }
    dict set scpu $s [expr {$u + $y}]; dict set swall $s $w
}
set total [tcl::mathop::+ {*}[dict values $scpu]]
set bcpu {}
if {$base ne ""} {
    foreach l [split [slurp $base] \n] { if {[regexp {^stage (\S+) (\S+)} $l -> s c]} { dict set bcpu $s $c } }
}

# ---- characterization: per cell and corner
proc kinds {deck} {
    set k {}; set pending 0; set loopn 0
    foreach l [split [slurp $deck] \n] {
        if {[regexp {^tran } $l]} { incr pending; continue }
        if {[regexp {^while k < (\d+)} $l -> n]} { set loopn $n; continue }
        if {$pending && [regexp {^meas tran ([a-z]+)[0-9_]} $l -> p]} { dict incr k $p $pending; set pending 0; continue }
        if {$loopn && [regexp {^print ([a-z]+)[0-9_]} $l -> p]} { dict incr k $p $loopn; set loopn 0; continue }
        # a transient read by let/print only (the leakage states)
        if {$pending && [regexp {^(?:let|print) ([a-z]+)[0-9_]} $l -> p] && ![regexp {^let (lo|hi|k|mid|npass|ok|w0|tx|tx2|bad) } $l]} { dict incr k $p $pending; set pending 0; continue }
    }
    # a transient whose kind no measurement named (none expected)
    if {$pending} { dict incr k other $pending }
    return $k
}
set names {a "delay, transition, power tables" clr "clear arc tables" cin "input capacitance" r "constraint reference runs" c "setup/hold searches" recovery "recovery searches" removal "removal searches" mpw "pulse-width searches" lk "leakage states" other "other"}
set rows {}; set comb {}; set seq {}
foreach d [lsort [glob -nocomplain -type d $build/char/oxb__*]] {
    set cell [file tail $d]
    foreach deck [lsort [glob -nocomplain $d/char_*.spice]] {
        regexp {char_(.*)\.spice$} $deck -> corner
        set log $d/liberty_$corner.log
        set secs ""
        if {[file exists $log]} { regexp {ngspice: ([0-9.]+) s} [slurp $log] -> secs }
        set k [kinds $deck]
        set n [tcl::mathop::+ 0 {*}[dict values $k]]
        lappend rows [list $cell $corner $secs $n $k]
        # (cells with no transient, the fills, taps, caps: no session to speak of)
        if {$secs ne "" && $n > 0} {
            if {[dict exists $k mpw]} { lappend seq $secs } else { lappend comb $secs }
        }
    }
}
proc median {l} {
    if {![llength $l]} { return 0 }
    set s [lsort -real $l]; set n [llength $s]
    return [expr {$n % 2 ? [lindex $s [expr {$n/2}]] : ([lindex $s [expr {$n/2-1}]] + [lindex $s [expr {$n/2}]])/2.0}]
}

# ---- the report
set o "# Where the CPU goes (`make cost-report`, tcl/cost.tcl)\n\n"
append o "From the build of the last `make test` ([clock format [file mtime $build/results/stage-figures.time] -format {%Y-%m-%d %H:%M} -gmt 1] UTC): CPU = user + sys of each stage's\n"
append o "sub-make and every tool under it.  CPU s on a loaded machine of hyper-threads run high; compare runs made alike.\n\n"
append o "| stage | CPU s | wall s |[expr {[dict size $bcpu] ? " baseline CPU s | ratio |" : ""}]\n|---|---|---|[expr {[dict size $bcpu] ? "---|---|" : ""}]\n"
foreach s $stages {
    set c [dict get $scpu $s]
    append o [format "| %s | %.0f | %s |" $s $c [dict get $swall $s]]
    if {[dict size $bcpu]} {
        set b [expr {[dict exists $bcpu $s] ? [dict get $bcpu $s] : 0}]
        append o [format " %.0f | %s |" $b [expr {$b > 0 ? [format %.2f [expr {$c/$b}]] : "-"}]]
    }
    append o "\n"
}
append o [format "| **all** | **%.0f** | |" $total]
if {[dict size $bcpu]} {
    set bt [tcl::mathop::+ {*}[dict values $bcpu]]
    append o [format " **%.0f** | **%.2f** |" $bt [expr {$total/$bt}]]
}
append o "\n\nCharacterization, per cell and corner: the ngspice session's wall seconds (one thread; under `make -j` on\n"
append o "as many cores as jobs, about its CPU) and its transients by kind (a search of N rounds is N transients).\n\n"
append o "| cell | corner | ngspice s | transients | by kind |\n|---|---|---|---|---|\n"
foreach r $rows {
    lassign $r cell corner secs n k
    append o "| `$cell` | $corner | $secs | $n | [join [lmap {p c} $k {string cat [expr {[dict exists $names $p] ? [dict get $names $p] : $p}] " " $c}] {, }] |\n"
}
set mc [median $comb]; set ms [median $seq]
append o [format "\nMedian session: combinational cells %.1f s (%d cell-corners), sequential cells %.1f s (%d; figure\n" $mc [llength $comb] $ms [llength $seq]]
append o "`char_flop_median`, goal <= 60 s with 1x1 constraint tables).\n\n"
# projection: the open issues' cells (SPEC.md 3.2, 3.3), 3x3 tables, corners
set ncomb [llength [lsort -unique [lmap r $rows {expr {[dict exists [lindex $r 4] mpw] || [lindex $r 3] == 0 ? [continue] : [lindex $r 0]}}]]]
set nseq [llength [lsort -unique [lmap r $rows {expr {[dict exists [lindex $r 4] mpw] ? [lindex $r 0] : [continue]}}]]]
set share 0.0
set sn 0
foreach r $rows {
    set k [lindex $r 4]
    if {![dict exists $k c]} continue
    set all [tcl::mathop::+ {*}[dict values $k]]
    set share [expr {$share + double([dict get $k c])/$all}]; incr sn
}
set share [expr {$sn ? $share/$sn : 0}]
set p40 [expr {2*(($ncomb+10)*$mc + ($nseq+4)*$ms)}]
set p33 [expr {2*(($ncomb+10)*$mc + ($nseq+4)*$ms*(1 + 8*$share))}]
append o [format "Projection (session seconds, transients' share as measured): today %d combinational cells with devices and %d sequential;\n" $ncomb $nseq]
append o [format "with the open issues' cells (10 logic, 4 flops: SPEC.md 3.2, 3.3) at tt and ss, %.0f s; with 3x3 constraint\n" $p40]
append o [format "tables (the searches are %.0f %% of a flop's transients: nine points each) %.0f s; each further corner adds\n" [expr {100*$share}] $p33]
append o [format "half of that again (%.0f s).  The plan to stay within 60 minutes on 2 cores is SPEC.md 10.1's.\n" [expr {$p33/2}]]
# the history of whole runs (the section "## Runs" of the report, written by
# hand after each measured run) is carried over from the report as it was
if {[file exists $out] && [regexp {\n(## Runs\n.*)$} [slurp $out] -> runs]} { append o "\n$runs" }
set h [open $out.tmp w]; puts -nonewline $h $o; close $h
file rename -force $out.tmp $out
puts [format "PASS cost report: %d stages, %.0f CPU s; %d cell-corners characterized (medians %.1f / %.1f s)" [llength $stages] $total [llength $rows] $mc $ms]
