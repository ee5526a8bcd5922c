# deps.tcl -- damage cases of check make_deps (every rule of the block's and
# the bank's checks lists what its tool reads, tests/deps_check.tcl) and of
# check tree_moved (no check depends on where the tree lies,
# tests/tree_moved.sh).  Each case applies a patch (tests/cases/damage/
# deps_*.patch, moved_*.patch; each says in its first lines that it is a
# deliberate test bug) to the copy's sources.
proc damage::patch {patch args} {
    damage::writes {*}$args
    # git apply as outside a repository (the copy lies in the tree's build/)
    damage::run env GIT_CEILING_DIRECTORIES=[file dirname $::damage::dir] git apply $patch
}

# make_deps needs no build: make -n in a scratch build of empty files
damage::group make_deps [list what "the sources only; a rule of mk/pnr.mk changed by a patch (make -n, nothing runs)"]
damage::pair deps_magic_drc_def {
    group make_deps gate "every rule lists the files its tool reads (make_deps)"
    kind "the block's Magic DRC report: the routed DEF (and the cells' .mag, tcl/magic/common.tcl) read by its tool"
    limit "each file the step's tools opened named by its rule"
} {
    value "the DEF named by a rule line of its own, the rest as in mk/pnr.mk (deps_def_line.patch)"
    edit {damage::patch tests/cases/damage/deps_def_line.patch mk/pnr.mk}
    expect {make_deps {}}
} {
    value "the rule of cc1d828 restored: the merged .mag and the script only (deps_stale_rule.patch)"
    edit {damage::patch tests/cases/damage/deps_stale_rule.patch mk/pnr.mk}
    expect {make_deps {build/pnr/magic_drc\.rpt \(pnr_drc\) reads [^;]*build/pnr/oxb_block\.def[^;]*: not listed by its rule}}
}

# tree_moved reads every build file the traced steps read: those are this
# run's (seeds, never rebuilt in the copy), but for the STA checks' results
# and logs, which the copy makes again with its own (patched) sources
set list [file join [file dirname [file normalize [info script]]] .. deps_inputs.txt]
set seeds {}
if {[file exists $list]} {
    set h [open $list]
    foreach l [split [read $h] \n] {
        if {[regexp {^in (build/\S+)$} $l -> f] && ![string match build/results/* $f] && ![string match build/pnr/sta/* $f]} {
            lappend seeds $f
        }
    }
    close $h
}
# (the OpenRCX outputs too: the copy makes them again with its patched 6_rcx.tcl)
set seeds [lsearch -all -inline -not -glob [lsort -unique $seeds] build/pnr/rcx/*]
damage::group tree_moved [list what "this run's build files that the block's and the bank's checks read but the RCX outputs (seeds); OpenRCX's log line patched" \
    seed $seeds]
unset list seeds

# the fault the issue found: a tree copied with its build, whose OpenRCX logs
# name the SPEF by the first tree's path: the copy's STA spec test finds no
# extraction log for the SPEF it timed (the first tree is hidden)
damage::pair moved_rcx_log {
    group tree_moved gate "no check depends on where the tree lies (tree_moved)"
    kind "a path written in the block's OpenRCX log (the SPEF it wrote)"
    limit "no file a check reads names the tree's absolute path"
} {
    value "the SPEF named from the root as ./build/pnr/rcx/<corner>.spef (moved_rcx_dot.patch)"
    edit {damage::patch tests/cases/damage/moved_rcx_dot.patch pnr/scripts/6_rcx.tcl}
    expect {tree_moved {}}
} {
    value "the SPEF named by its absolute path, as in cc1d828 (moved_rcx_abs.patch)"
    edit {damage::patch tests/cases/damage/moved_rcx_abs.patch pnr/scripts/6_rcx.tcl}
    expect {tree_moved {in the copy: FAIL oxb_block STA used what SPEC\.md 7\.2/7\.3 give[^;]*RC rules not read back}}
}

# the checks' own input: a list that cannot be read is never a pass
damage::case deps_list_garbled {
    group make_deps side past gate "every rule lists the files its tool reads (make_deps)" kind "its list garbled"
    limit "every line of tests/cases/deps_inputs.txt read" value "one step line of the list garbled (stop for step)"
    edit {damage::replace tests/cases/deps_inputs.txt "\nstep build/pnr/magic_drc.rpt " "\nstop build/pnr/magic_drc.rpt "}
    expect {make_deps {unparsed line in tests/cases/deps_inputs.txt: stop build/pnr/magic_drc\.rpt}}
}
damage::case moved_list_empty {
    group tree_moved side past gate "no check depends on where the tree lies (tree_moved)" kind "its list empty"
    limit "the files the checks read, as traced" value "tests/cases/deps_inputs.txt emptied"
    edit {damage::keep tests/cases/deps_inputs.txt; damage::spit [damage::path tests/cases/deps_inputs.txt] ""}
    expect {tree_moved {no list tests/cases/deps_inputs.txt}}
}
