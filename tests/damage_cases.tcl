# damage_cases.tcl -- the damage cases (tests/cases/damage/*.tcl), read by the
# harness (tests/damage.tcl), by mk/damage.mk (-list) and by tcl/report.tcl.
#
# A gate is shown to work by a pair of cases on either side of its limit:
# the case just past the limit must be failed by the check named for the gate,
# for the reason named (a regexp on the check's FAIL line); the case just
# inside must pass that same check.  Cases run in scratch copies of the
# sources, one copy per group; a group's cases run one after the other in it,
# so they share what the copy built.
#
#   damage::group NAME {
#       what     "what the copy is for"
#       prebuild {targets built in the copy before its first case}
#       seed     {files of this run's build/ copied into the copy's and never
#                 rebuilt there (make -o): views too costly to rebuild per copy.
#                 Being "old", an edited seed remakes nothing by itself: a
#                 case that edits one removes what is made from it (pnr.tcl)}
#       build    {cells: this run's build of each (every build/*/<cell> and
#                 build/*/<cell>.*, its check results too, and build/mag,
#                 build/tech) copied into the copy's, times kept: make there
#                 reruns only what an edit changed, so asking for every check
#                 of the cell costs the checks the edit reaches}
#   }
#   damage::pair NAME {common} {inside twin} {past case}
#       the twins are cases NAME_inside and NAME_past: common keys, each
#       twin's own keys added (it runs first, then the past case)
#   damage::case NAME {
#       group G  gate "gate"  kind "kind of limit"  side inside|past
#       limit "the limit"  value "the value this case uses"
#       edit    {Tcl run in the copy's root with the damage::* edit procs}
#       expect  {CHECK REGEXP ...}  the checks named for the gate (result
#                names, build/results/CHECK.res) and the reason each must
#                give when it fails (past cases)
#       measure {FILE REGEXP}  optional: the measured value, the regexp's
#                first group, read from FILE after the run (copy-relative)
#       near    {VALUE TOL}   optional: that value must lie within TOL of
#                VALUE, or the case no longer sits where it should (a
#                harness error, not a verdict)
#       alone   CELL  optional: the checks named fail (or pass) alone: every
#                OTHER check of CELL (CELL_CHECKS of mk/checks.mk, `make
#                cell-checks`) must PASS on the copy too (N/A counts neither
#                way); the result says how many passed ("alone: N other
#                checks passed").  Give the group `build {CELL}`, or the copy
#                rebuilds every view of the cell
#   }
namespace eval damage {
    variable groups [dict create]
    variable cases  [dict create]
}
proc damage::group {name spec} {
    variable groups
    if {[dict exists $groups $name]} { error "damage group $name defined twice" }
    foreach k [dict keys $spec] {
        if {$k ni {what prebuild seed build}} { error "damage group $name: unknown key $k" }
    }
    dict set groups $name [dict merge {what "" prebuild {} seed {} build {}} $spec]
}
proc damage::case {name spec} {
    variable cases; variable groups
    if {[dict exists $cases $name]} { error "damage case $name defined twice" }
    foreach k {group gate kind side limit value edit expect} {
        if {![dict exists $spec $k]} { error "damage case $name: no $k" }
    }
    foreach k [dict keys $spec] {
        if {$k ni {group gate kind side limit value edit expect measure near alone}} { error "damage case $name: unknown key $k" }
    }
    if {[dict get $spec side] ni {inside past}} { error "damage case $name: side must be inside or past" }
    if {![dict exists $groups [dict get $spec group]]} { error "damage case $name: no group [dict get $spec group]" }
    if {[llength [dict get $spec expect]] == 0 || [llength [dict get $spec expect]] % 2} {
        error "damage case $name: expect is {check reason ...}"
    }
    if {[dict exists $spec alone] && [llength [dict get $spec alone]] != 1} { error "damage case $name: alone names one cell" }
    dict set cases $name $spec
}
proc damage::pair {name common inside past} {
    damage::case ${name}_inside [dict merge $common $inside {side inside}]
    damage::case ${name}_past   [dict merge $common $past {side past}]
}
# the cases of one group, in the order they were defined
proc damage::group_cases {g} {
    variable cases
    set l {}
    dict for {n c} $cases { if {[dict get $c group] eq $g} { lappend l $n } }
    return $l
}
# each file is sourced in a frame of its own in the global namespace: its
# variables stay local (a reader's globals, report.tcl's `cells` say, are not
# touched); its procs and the cases are named with their namespaces
proc damage::load {root} {
    set files [lsort [glob -nocomplain $root/tests/cases/damage/*.tcl]]
    if {![llength $files]} { error "no damage cases in $root/tests/cases/damage" }
    foreach f $files { apply {{f} { source $f } ::} $f }
}
