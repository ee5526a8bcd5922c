# char_replay.tcl -- a cell's Liberty group made again by char/liberty.tcl
# from the ngspice output a build already holds, without simulating: for a
# change to the code that turns ngspice's values into Liberty (a refactor
# that must leave the Liberty as it was).  oxb::ngspice is replaced by a
# stand-in that requires the deck to be byte for byte the one the build
# simulated (build/char/<cell>/char_<corner>.spice) and hands back that
# run's log.  Compare the group it writes with the build's
# build/char/<cell>/<corner>.lib (cmp); exit 1 when the deck differs or the
# characterizer fails.
#
#   tclsh tests/char_replay.tcl <root> <cell> <corner> <out dir>
# (reads <root>/build; writes <out dir>/<cell>/<corner>.lib)
lassign $argv root cell corner out
set root [file normalize $root]
set b $root/build
set saved $b/char/$cell
set work [file normalize $out]/$cell
file mkdir $work
foreach f [list char_$corner.spice char_$corner.log $corner.lib] {
    if {![file exists $saved/$f]} { puts "no $saved/$f: the build did not characterize $cell at $corner"; exit 1 }
}
proc slurp {f} { set h [open $f rb]; set t [read $h]; close $h; return $t }
# the stand-in compares the deck with the work dir and root mapped back
set ::replay [list $saved $work $corner]
rename source replay_source
proc source {args} {
    set r [uplevel 1 [list replay_source {*}$args]]
    if {[file tail [lindex $args end]] eq "spice.tcl"} {
        proc ::oxb::ngspice {deck log} {
            lassign $::replay saved work corner
            set want [slurp $saved/char_$corner.spice]
            # the build may have been made in another checkout: its root
            # from the deck's netlist line
            set old $::root
            regexp -line {^\.include (\S+)/build/ext/} $want -> old
            set got [string map [list $work $old/build/char/[file tail $saved] $::root $old] [slurp $deck]]
            if {$got ne $want} { error "replay: the deck differs from the one the build simulated ($saved/char_$corner.spice)" }
            file copy -force $saved/char_$corner.log $log
            if {[file exists $saved/char_$corner.log.err]} { file copy -force $saved/char_$corner.log.err $log.err }
        }
    }
    return $r
}
set argv [list $root $cell $corner $b/ext/$cell/pex.spice $work/$corner.lib $work]
set argv0 $root/char/liberty.tcl
if {[catch {source $root/char/liberty.tcl} e]} { puts "replay of $cell $corner failed: $e"; exit 1 }
