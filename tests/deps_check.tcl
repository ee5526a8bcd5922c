# deps_check.tcl -- check make_deps: every rule of the block's and the bank's
# checks lists every file its tool reads, so that no verdict is judged from
# reports older than an input.  What a step reads is not taken from the
# Makefile (that would be circular): tests/cases/deps_inputs.txt holds what
# the tools opened, traced under strace by tests/deps_trace.tcl (make
# deps-trace).
#
#   tclsh tests/deps_check.tcl <root> <list> <scratch dir> <out>
#
# In a scratch build (make's B=<scratch>/build; the sources are the tree's
# own) every file of the list under build/ is an empty file of one time,
# newer than the sources: nothing is out of date.  Then, with make -t (no
# tool runs: a target to remake is touched; below, why not make -n):
#   1. with no file touched, no step is remade (else nothing below is shown);
#   2. with every input touched at once (-W, make's what-if; the inputs that
#      are steps' targets are remade, so touched, from those), make's own
#      account (--debug=v: "Prerequisite 'I' is newer than target 'T'") must
#      name every input I of every step T: the rule itself lists it.  A
#      chain of rules that reaches I only through another target is not
#      enough: that target may be held old (a seed, .SECONDARY) while I moved;
#   3. the input files of SPOT (below), touched one at a time: every check
#      whose steps read it, through the traced chain, is remade.
# <out> gets two lines: what was compared, and every miss with the check it
# belongs to.  A step whose scripts (*.tcl/*.sh/*.py inputs) changed since the
# trace fails: the list may be out of date (make deps-trace).
set root [file normalize [lindex $argv 0]]
set listf [lindex $argv 1]
set dir [file normalize [lindex $argv 2]]
set outf [lindex $argv 3]
source $root/tcl/srchash.tcl
# inputs touched one at a time (3.): the routed DEF, a cell's layout that the
# block and the bank both place, the script every Magic step sources, the limits
set SPOT {build/pnr/oxb_block.def build/mag/oxb__sedfxtp_1.mag tcl/magic/common.tcl spec/limits.txt}

set why {}
set sum ""
proc finish {} {
    global outf sum why
    set h [open $outf w]; puts $h $sum; puts $h [join $why "; "]; close $h
    exit [expr {[llength $why] ? 1 : 0}]
}

# ---- the list
if {![file exists $listf]} { lappend why "no list $listf (make deps-trace)"; finish }
set h [open $listf]; set lines [split [read $h] \n]; close $h
set steps {}        ;# first target -> {targets code ins}
set outof {}        ;# a file a step writes besides its targets -> the step
set order {}
foreach l $lines {
    if {[regexp {^step (.*) code (\S+)$} $l -> ts code]} {
        set cur [lindex $ts 0]; lappend order $cur
        dict set steps $cur [list $ts $code {}]
    } elseif {[regexp {^in (\S+)$} $l -> i]} {
        dict set steps $cur [lreplace [dict get $steps $cur] 2 2 [concat [lindex [dict get $steps $cur] 2] [list $i]]]
    } elseif {[regexp {^out (\S+)$} $l -> o]} {
        dict set outof $o $cur
    } elseif {[regexp {^(#.*|)$} $l]} {
    } else { lappend why "unparsed line in $listf: $l"; finish }
}
if {![llength $order]} { lappend why "no step in $listf"; finish }
# a read report or log that a step writes besides its targets: the rule names
# that step's first target (with .SECONDARY a rule for the file alone would let
# the file of an earlier run be read)
dict for {s v} $steps {
    lassign $v ts code ins
    dict set steps $s [list $ts $code [lsort -unique [lmap i $ins {expr {[dict exists $outof $i] ? [dict get $outof $i] : $i}}]]]
}

# the checks: results among the steps; the steps each one reaches
set tgt_of {}
foreach s $order { foreach t [lindex [dict get $steps $s] 0] { dict set tgt_of $t $s } }
proc reach {s} {
    global steps tgt_of
    set seen [dict create $s 1]; set todo [list $s]
    while {[llength $todo]} {
        set todo [lassign $todo x]
        foreach i [lindex [dict get $steps $x] 2] {
            if {[dict exists $tgt_of $i] && ![dict exists $seen [dict get $tgt_of $i]]} {
                dict set seen [dict get $tgt_of $i] 1; lappend todo [dict get $tgt_of $i]
            }
        }
    }
    return [dict keys $seen]
}
set results [lsearch -all -inline -glob $order build/results/*.res]
set checks_of {}    ;# step -> the checks (result names) that read it
foreach r $results {
    foreach s [reach $r] { dict lappend checks_of $s [file rootname [file tail $r]] }
}
proc named {s} {
    global checks_of
    set c [expr {[dict exists $checks_of $s] ? [lsort -unique [dict get $checks_of $s]] : "no check"}]
    return "$s ([join $c {, }])"
}

# ---- scripts changed since the trace
foreach s $order {
    lassign [dict get $steps $s] ts code ins
    set codes [lsearch -all -inline -regexp [lmap i $ins {expr {[string match build/* $i] ? [continue] : $i}}] {\.(tcl|sh|py)$}]
    if {![llength $codes]} { set now - } elseif {[catch {srchash::hash $root $codes} now]} { set now "not hashed: $now" }
    if {$now ne $code} {
        lappend why "[named $s]: its scripts ([join $codes { }]) changed since the trace (make deps-trace)"
    }
}

# ---- the scratch build: every build file of the list, empty.  make -t
# (touch) stands for the recipes: it runs no tool, it only gives each target
# it would remake a new time, and so shows what a real run remakes.  make -n
# cannot: with -n a remade target of a grouped rule (&:, as the merged layout
# and the RCX outputs are) keeps its old time, so nothing after it is remade
# (shown on a three-rule makefile, GNU make 4.4.1).
file delete -force $dir
file mkdir $dir
set sb $dir/build
set all {}
foreach s $order {
    lassign [dict get $steps $s] ts code ins
    foreach f [concat $ts $ins] { dict set all $f 1 }
}
set bfiles [lsearch -all -inline -glob [dict keys $all] build/*]
foreach f $bfiles { file mkdir [file dirname $dir/$f]; close [open $dir/$f w] }
# the scratch files' time: after every source of the tree (else a source
# newer than the build remakes a step with nothing touched), and before now
# (a touched target gets the time of its touch, and must be newer)
set t0 0
foreach d [glob -nocomplain -types d -directory $root *] {
    if {[file tail $d] eq "build"} continue
    foreach f [exec find $d -type f] { set t0 [expr {max($t0, [file mtime $f])}] }
}
foreach f [glob -nocomplain -types f -directory $root *] { set t0 [expr {max($t0, [file mtime $f])}] }
incr t0
if {$t0 > [clock seconds] + 5} { lappend why "a source of the tree is dated [expr {$t0 - [clock seconds]}] s in the future: no scratch time can follow it"; finish }
while {[clock seconds] <= $t0 + 1} { after 200 }
proc settle {} { exec find $::sb -type f -exec touch -h -d @$::t0 "{}" + }
# make's name of a file: build/ files under the scratch build, sources as the
# rules write them (relative, or under $(ROOT): both are given)
proc mk {f} { return [expr {[string match build/* $f] ? "$::dir/$f" : $f}] }
proc back {f} {
    if {[string first $::dir/ $f] == 0} { return [string range $f [string length $::dir/] end] }
    if {[string first $::root/ $f] == 0} { return [string range $f [string length $::root/] end] }
    return $f
}
proc W {f} { return [expr {[string match build/* $f] ? [list -W $::dir/$f] : [list -W $f -W $::root/$f]}] }
set make [list env -u MAKEFLAGS -u MAKEOVERRIDES -u MFLAGS -u MAKELEVEL -u CELL -u CORNER -u RUN -u VIEW \
              make -C $root --no-print-directory -t B=$sb]
set goals [lmap s $order {mk $s}]
set nrun 0
# one make -t run from the settled scratch build
proc run {log args} {
    incr ::nrun
    settle
    if {[catch {exec {*}$::make {*}$args >$log 2>@1} err]} {
        lappend ::why "make -t failed ([file tail $log]): [exec tail -3 $log]"
        finish
    }
    set h [open $log]; set t [read $h]; close $h
    return $t
}
proc remade {t} { return [lmap {- f} [regexp -all -inline -line {Must remake target '([^']*)'} $t] {back $f}] }

# the folders of every build file make knows (its database, make -p), so that
# make -t can touch a file made again from a touched one
catch {exec {*}[lreplace $make end-1 end-1 -pq] [lindex $goals 0] >$dir/db.txt 2>@1}
set h [open $dir/db.txt]; set db [read $h]; close $h
foreach f [lsort -unique [regexp -all -inline "$sb/\[^ \t\n:|%\]+" $db]] { file mkdir [file dirname $f] }
unset db

# 1. nothing touched: nothing of the list remade.  A first run makes (touches)
# the files that no step reads but a rule names (a cell no block places)
run $dir/first.log {*}$goals
set t [run $dir/none.log --debug=b {*}$goals]
set stale [lmap f [remade $t] {expr {[dict exists $tgt_of $f] ? $f : [continue]}}]
if {[llength $stale]} {
    lappend why "with nothing touched make -t remakes [join [lsort -unique $stale] {, }] (the scratch build is not up to date: nothing shown)"
    finish
}

# 2. every input touched: each rule names each of its inputs.  The inputs
# that are steps' targets are not touched themselves (a file touched by -W is
# infinitely new: its own prerequisites could not be newer); they are made
# again (touched) from the inputs below them, and so are newer.
set ws {}
set npairs 0
foreach s $order { foreach i [lindex [dict get $steps $s] 2] { if {![dict exists $tgt_of $i]} { dict set ws $i 1 } } }
set t [run $dir/all.log --debug=v {*}[concat {*}[lmap i [dict keys $ws] {W $i}]] {*}$goals]
set newer {}
foreach {- p g} [regexp -all -inline -line {Prerequisite '([^']*)' is newer than target '([^']*)'} $t] {
    dict set newer [list [back $g] [back $p]] 1
}
set miss {}
foreach s $order {
    lassign [dict get $steps $s] ts code ins
    foreach i $ins {
        incr npairs
        set ok 0
        foreach g $ts { if {[dict exists $newer [list $g $i]]} { set ok 1 } }
        if {!$ok} { dict lappend miss $s $i }
    }
}
# (one cell's file stands for many: files named by a cell are counted, by pattern)
proc brief {files} {
    set groups {}
    foreach f $files { dict lappend groups [regsub -all {oxb__[a-z0-9_]+} $f {oxb__*}] $f }
    set out {}
    dict for {pat fs} $groups { lappend out [expr {[llength $fs] > 3 ? "$pat ([llength $fs] files)" : [join $fs {, }]}] }
    return [join $out {, }]
}
dict for {s is} $miss { lappend why "[named $s] reads [brief $is]: not listed by its rule" }

# 3. one input at a time: every check that reads it through the traced chain
# is remade (the spot inputs are no step's targets)
set nspot 0
set spotn {}
foreach i $SPOT {
    set want {}
    foreach r $results {
        foreach s [reach $r] { if {$i in [lindex [dict get $steps $s] 2]} { lappend want $r; break } }
    }
    if {![llength $want]} { lappend why "no traced step reads $i: the spot check is empty"; continue }
    # the other build files that no traced step makes are held old (-o): a
    # remade Liberty, say, would need every cell's characterization made first
    set hold {}
    foreach f $bfiles { if {$f ne $i && ![dict exists $tgt_of $f]} { lappend hold -o [mk $f] } }
    set t [run $dir/spot[incr nspot].log --debug=b {*}$hold {*}[W $i] {*}[lmap r $want {mk $r}]]
    set got [remade $t]
    set not [lmap r $want {expr {$r in $got ? [continue] : [file rootname [file tail $r]]}}]
    lappend spotn "[file tail $i] [llength $want]"
    if {[llength $not]} { lappend why "touching $i does not remake [join $not {, }]" }
}

set sum "[llength $order] steps of [llength $results] block and bank checks, $npairs traced inputs each named by its rule (make -t -W in a scratch build, $nrun runs); [llength $SPOT] inputs touched alone remake every check that reads them ([join $spotn {, }] checks)"
finish
