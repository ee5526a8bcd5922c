# minmax_selftest.tcl -- shows that tests/minmax_unit.tcl catches each min
# and max that change places: one scratch copy of the sources the unit test
# reads (char/ tcl/ bias/ spec/ tests/); the unit test must pass on it as it
# is; then, one swap at a time (tests/cases/minmax/swaps.tcl: tag, file, the
# texts and their swapped twins), the swap is applied to the copy, the unit test
# is run in the copy and must fail with a BAD line of that swap's tag, and
# the file gets its text back.  A swap that does not apply, or that the unit
# test does not fail on by its tag, is a BAD line.  No build: the unit test
# alone runs (a second each).
#
#   tclsh tests/minmax_selftest.tcl <root> <work dir>
# Prints ok/BAD lines; exit 1 on any BAD.
lassign $argv root work
set root [file normalize $root]
file delete -force $work
file mkdir $work
set work [file normalize $work]
set bad 0
proc say {ok what} {
    if {$ok} { puts "ok   $what" } else { puts "BAD  $what"; incr ::bad }
}
proc slurp {f} { set h [open $f rb]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f wb]; puts -nonewline $h $t; close $h }

# ---- the copy: the tracked and new files of these folders
set copy $work/src
file mkdir $copy
set files [exec git -C $root ls-files -co --exclude-standard -- char tcl bias spec tests]
if {![llength $files]} { puts "BAD  no source file to copy (git ls-files in $root)"; exit 1 }
exec tar -C $root -cf $work/src.tar {*}$files
exec tar -C $copy -xf $work/src.tar
file delete $work/src.tar

# the unit test in the copy: {status output}
proc unit {} {
    set st [catch {exec tclsh $::copy/tests/minmax_unit.tcl $::copy $::work/unit 2>@1} out]
    return [list $st $out]
}

# ---- as it is: every check passes
lassign [unit] st out
say [expr {$st == 0 && ![regexp -line {^BAD} $out]}] "the copy as it is passes the unit test[expr {$st ? ": [lindex [regexp -all -inline -line {^BAD.*$} $out] 0]" : ""}]"

# ---- each swap
set swaps [source $root/tests/cases/minmax/swaps.tcl]
if {![llength $swaps] || [llength $swaps] % 3} { puts "BAD  tests/cases/minmax/swaps.tcl is not a list of tag file {old new ...}"; exit 1 }
set tags {}
foreach {tag f edits} $swaps {
    if {$tag in $tags} { say 0 "swap $tag: the tag twice"; continue }
    lappend tags $tag
    set p $copy/$f
    if {![file exists $p]} { say 0 "swap $tag: no $f"; continue }
    if {![llength $edits] || [llength $edits] % 2} { say 0 "swap $tag: its edits are not old/new pairs"; continue }
    set orig [slurp $p]
    set t $orig; set why ""
    foreach {old new} $edits {
        set n 0; set s 0
        while {[set i [string first $old $t $s]] >= 0} { incr n; set s [expr {$i+1}] }
        if {$n != 1} { set why "a text occurs $n times in $f, not once (the swap did not apply): [string range $old 0 50]"; break }
        set i [string first $old $t]
        set t [string replace $t $i [expr {$i+[string length $old]-1}] $new]
    }
    if {$why ne ""} { say 0 "swap $tag: $why"; continue }
    spit $p $t
    lassign [unit] st out
    spit $p $orig
    set own [regexp -all -inline -line "^BAD  \\\[$tag\\\].*\$" $out]
    if {$st == 0} {
        say 0 "swap $tag ($f): NOT caught, the unit test passes with min and max swapped"
    } elseif {![llength $own]} {
        say 0 "swap $tag ($f): the unit test fails, but with no BAD line of its own: [lindex [split [string trim $out] \n] end]"
    } else {
        say 1 "swap $tag ($f): caught, [llength $own] BAD line(s): [string range [lindex $own 0] 5 end]"
    }
}
puts "[expr {[llength $swaps]/3}] swaps, $bad BAD"
exit [expr {$bad ? 1 : 0}]
