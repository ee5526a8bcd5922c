# sta_ok.tcl -- the OpenSTA log has no error and names every cell per corner.
# usage: tclsh sta_ok.tcl ?-libs N? <log> <cell>...
#   -libs N: the number of Liberty files read, each naming every cell
#   (default 2: one per corner of SPEC.md 4.1)
set n_libs 2
if {[lindex $argv 0] eq "-libs"} {
    set argv [lassign $argv - n_libs]
    if {![string is integer -strict $n_libs] || $n_libs < 1} { puts "-libs wants a count of Liberty files, not '$n_libs'"; exit 1 }
}
set argv [lassign $argv log]
if {![llength $argv]} { puts "no cell named: nothing to look for"; exit 1 }
set f [open $log]; set t [read $f]; close $f
if {[regexp -nocase -line {^.*error.*$} $t m]} { puts $m; exit 1 }
set libs [regexp -all -inline -line {^LIB (\S+)$} $t]
set libs [lmap {- l} $libs {set l}]
if {[llength $libs] != $n_libs} { puts "[llength $libs] Liberty files read ([join $libs {, }]), want $n_libs"; exit 1 }
# each cell in each file, by the file's name (the corner): one file lacking
# one cell is named
foreach c $argv {
    set missing [lmap l $libs { expr {[regexp -line "^CELL $c $l/$c\$" $t] ? [continue] : $l} }]
    if {[llength $missing]} {
        puts "cell $c missing from [join $missing {, }] (read from [expr {$n_libs - [llength $missing]}] of $n_libs Liberty files)"; exit 1
    }
}
puts "every cell ([llength $argv]) read in each of $n_libs Liberty files"
exit 0
