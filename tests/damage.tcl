# damage.tcl -- run one damaged copy and check that the checks catch it.
# usage: tclsh tests/damage.tcl <root> <case> <scratch dir>
# Copies the project's sources (git ls-files, tracked and untracked, no build/)
# into the scratch dir, applies the case's edit, runs the expected checks
# there with make, and exits 0 only when every one of them reports FAIL.
lassign $argv root case dir
source $root/tests/cases/damage.tcl
if {![dict exists $cases $case]} { puts "unknown damage case $case"; exit 2 }
set c [dict get $cases $case]
file delete -force $dir
file mkdir $dir
set files [exec git -C $root ls-files -co --exclude-standard]
exec tar -C $root -cf $dir/src.tar {*}$files
exec tar -C $dir -xf $dir/src.tar
file delete $dir/src.tar
# the copy's make sees none of the calling run's variables (make exports
# command-line ones such as CELL, CORNER, RUN to the environment)
set make [list env -u MAKEFLAGS -u MAKEOVERRIDES -u MFLAGS -u MAKELEVEL -u CELL -u CORNER -u RUN -u VIEW \
              make -C $dir --no-print-directory -j2]

proc run {args} {
    if {[catch {exec {*}$args >>& $::dir/damage.log} err]} { return 1 }
    return 0
}
if {[dict exists $c prebuild]} {
    set t {}
    foreach p [dict get $c prebuild] { lappend t $dir/$p }
    if {[run {*}$make {*}$t]} { puts "prebuild failed (see $dir/damage.log)"; exit 1 }
}
# edits: {file old new ...}; a single-edit case gives file/old/new
set edits {}
if {[dict exists $c edits]} { set edits [dict get $c edits] } else {
    set edits [list [dict get $c file] [expr {[dict exists $c old] ? [dict get $c old] : ""}] [expr {[dict exists $c new] ? [dict get $c new] : ""}]]
}
foreach {file old new} $edits {
    set f $dir/$file
    set fh [open $f]; set txt [read $fh]; close $fh
    if {[dict exists $c libhalve]} {
        # halve every value of one table of one cell
        lassign [dict get $c libhalve] cell table
        set i [string first "cell (\"$cell\")" $txt]
        set j [string first "$table (" $txt $i]
        set k [string first "values (" $txt $j]
        set e [string first ");" $txt $k]
        if {$i < 0 || $j < 0 || $k < 0 || $e < 0} { puts "table $table of $cell not found"; exit 1 }
        set vals [string range $txt [expr {$k+8}] [expr {$e-1}]]
        set nv [regsub -all {[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?} $vals {[expr {\0/2.0}]}]
        set nv [subst -nobackslashes -novariables $nv]
        set txt [string replace $txt [expr {$k+8}] [expr {$e-1}] $nv]
    } else {
        set count 0; set s 0
        while {[set p [string first $old $txt $s]] >= 0} { incr count; set s [expr {$p+1}] }
        if {$count != 1} { puts "damage text found $count times in $file, want 1"; exit 1 }
        set p [string first $old $txt]
        set txt [string replace $txt $p [expr {$p+[string length $old]-1}] $new]
    }
    set fh [open $f w]; puts -nonewline $fh $txt; close $fh
}

set targets {}
foreach e [dict get $c expect] { lappend targets $dir/build/results/$e.res }
run {*}$make -k {*}$targets
set ok 1
foreach e [dict get $c expect] {
    set r $dir/build/results/$e.res
    if {![file exists $r]} { puts "$e: no result (see $dir/damage.log)"; set ok 0; continue }
    set fh [open $r]; set line [string trim [read $fh]]; close $fh
    if {[string match "FAIL *" $line]} { puts "caught by $e" } else { puts "NOT caught by $e: $line"; set ok 0 }
}
exit [expr {$ok ? 0 : 1}]
