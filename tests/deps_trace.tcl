# deps_trace.tcl -- what each step of the block's and the bank's checks really
# reads, found by running the step under strace: the list that check
# make_deps (tests/deps_check.tcl) holds the Makefile's rules against.  The
# list is never read from the Makefile's prerequisites (that would be
# circular): it is what the tools opened.
#
#   tclsh tests/deps_trace.tcl <root> <list> <work dir> [step...]
#       (make deps-trace: every step; named steps (their first target) are
#       traced again and the other steps' lines kept)
#
# For each step (the fixed list below, producers before their readers) its
# targets are removed from the built tree <root>/build and `make` remakes
# them under `strace -f -ff` (open/openat, forks, execve), with
# --debug=jobs naming the PIDs of the step's recipe shells (one per line).  The files those
# shells and their children opened read-only and did not write themselves
# are the step's inputs: files of the tree (sources and build/); the kit and
# the tools under /opt, /usr are left out (pinned and checked by check
# versions, never edited here).  The files a step writes besides its targets
# (a report or log that a verdict reads) are listed with it: a reader of one
# stands for a reader of that step's first target (tests/deps_check.tcl).  A
# file opened outside the tree in some other tree's build/ (a path recorded
# in a moved tree) is an error.
#
# Each step's line also carries the sha256 of its code inputs (*.tcl, *.sh,
# *.py): check make_deps fails when a traced script changed since, so the
# list is traced again (this command) before it can go stale.
#
# Cost: the steps rerun once each (the list's header gives the wall time;
# about 2.5 minutes on 8 loaded cores); strace's seccomp filter stops only the
# traced calls.  It needs strace (not installed by .ci/install.sh: CI never
# traces, it checks the committed list).
set root [file normalize [lindex $argv 0]]
set listf [lindex $argv 1]
set work [file normalize [lindex $argv 2]]
set only [lrange $argv 3 end]
source $root/tcl/srchash.tcl
cd $root

# ---- the steps: {target sibling...}; results by name under build/results
set corners [lmap id [exec tclsh tcl/spec.tcl ids corner.*] {string range $id 7 end}]
set f [open pnr/config.tcl]; set t [read $f]; close $f
if {![regexp -line {^set ::oxb\(sta_corners\) \{(.*)\}} $t -> sc]} { error "no sta_corners in pnr/config.tcl" }
set stacorners [dict keys $sc]
proc res {n} { return build/results/$n.res }
set steps {}
# the block (mk/pnr.mk): merged layout, DRC, LVS, bodies, ties, RCX, STA
lappend steps {build/pnr/mag/oxb_block.gds build/pnr/mag/oxb_block.mag}
foreach s {build/pnr/magic_drc.rpt build/pnr/mr.lyrdb build/pnr/feol.lyrdb} { lappend steps [list $s] }
lappend steps [list [res pnr_drc]]
lappend steps {build/pnr/ext/oxb_block.spice} {build/pnr/ext/lvs.rpt}
lappend steps [list [res pnr_lvs]] [list [res pnr_bodies]] [list [res pnr_ties]]
foreach c $stacorners { lappend steps [list build/pnr/rcx/$c.spef build/pnr/rcx/$c.log] }
foreach c $stacorners { lappend steps [list [res pnr_sta_$c]] }
lappend steps [list [res pnr_sta_spec]] [list [res pnr_sta_selftest]]
# the bank and its slice (mk/macro.mk)
lappend steps {build/macro/mag/oxb_cfg_tile.mag} {build/macro/mag/oxb_cfg_tile_ctx.gds} \
    {build/macro/mag/oxb_cfg8x8.mag} {build/macro/mag/oxb_cfg8x8.gds} {build/macro/oxb_cfg8x8.lef}
lappend steps [list [res macro.lef_pins]] [list [res macro.lef_equal]]
foreach n {tile macro} {
    foreach k {drc_magic drc_mr drc_feol} { lappend steps [list [res $n.$k]] }
    lappend steps [list build/macro/flat/$n.spice] [list [res $n.lvs]] [list [res $n.bodies]]
}
lappend steps [list [res macro.ties]] [list [res ties_unit]] [list [res macro.func]]
lappend steps {build/macro/pex/oxb_cfg_tile.pex.spice}
lappend steps [list [res tile.sim_tt_025C_1v80]]
foreach c $corners { lappend steps [list [res tile.shift_$c]] }

# ---- the previous list, for steps not traced again: step -> its lines
set old {}
if {[llength $only] && [file exists $listf]} {
    set h [open $listf]; set cur ""
    foreach l [split [read $h] \n] {
        if {[regexp {^step (\S+)} $l -> cur]} { dict set old $cur [list $l] } elseif {[regexp {^(in|out) } $l] && $cur ne ""} { dict lappend old $cur $l }
    }
    close $h
}

set istarget {}
foreach st $steps { foreach s $st { dict set istarget $s 1 } }

# ---- one step under strace
proc under {p dir} { return [expr {[string first $dir/ $p] == 0}] }
set written {}      ;# file -> the step that wrote it
set out {}
set errors {}
file mkdir $work
set t0 [clock seconds]
foreach st $steps {
    set tgt [lindex $st 0]
    if {[llength $only] && $tgt ni $only} {
        if {![dict exists $old $tgt]} { lappend errors "step $tgt has no line in $listf: trace it too" }
        foreach l [dict get $old $tgt] {
            lappend out $l
            if {[regexp {^out (\S+)} $l -> w]} { dict set written $w $tgt }
        }
        foreach s $st { dict set written $s $tgt }
        continue
    }
    foreach s $st { file delete $s }
    set n [string map {/ _} $tgt]
    set tr $work/$n
    file delete -force $tr; file mkdir $tr
    puts "trace $tgt"
    set cmd [list strace -f -ff -qq --seccomp-bpf -y -s 4096 -e trace=open,openat,rename,renameat,renameat2,clone,clone3,fork,vfork,execve -o $tr/t \
                 env -u MAKEFLAGS -u MAKEOVERRIDES -u MFLAGS -u MAKELEVEL -u CELL -u CORNER -u RUN -u VIEW \
                 make --no-print-directory --debug=jobs -j1 $root/$tgt]
    if {[catch {exec {*}$cmd >$tr/make.log 2>@1} err]} {
        lappend errors "$tgt: make failed under strace: see $tr/make.log"
        continue
    }
    # the recipe shells and every process they started
    set h [open $tr/make.log]; set mlog [read $h]; close $h
    set pids [lsort -unique [lmap {- p} [regexp -all -inline {(?:Putting|Live) child \S+ \([^)]*\) PID (\d+)} $mlog] {set p}]]
    if {![llength $pids]} { lappend errors "$tgt: make ran no recipe (see $tr/make.log)"; continue }
    set kids {}
    foreach tf [glob $tr/t.*] {
        set pid [lindex [split [file tail $tf] .] end]
        set h [open $tf]; set lines [split [read $h] \n]; close $h
        set tx($pid) $lines
        foreach l $lines {
            if {[regexp {^(?:clone3?|v?fork)\(.*\)\s+=\s+(\d+)$} $l -> c]} { dict lappend kids $pid $c }
        }
    }
    set todo $pids; set mine {}
    while {[llength $todo]} {
        set todo [lassign $todo p]
        if {[dict exists $mine $p]} continue
        dict set mine $p 1
        if {[dict exists $kids $p]} { lappend todo {*}[dict get $kids $p] }
    }
    set reads {}; set writes {}
    foreach p [dict keys $mine] {
        if {![info exists tx($p)]} continue
        set cwd ""
        foreach l $tx($p) {
            # a file moved in place (a report written to <name>.tmp first) is written
            if {[regexp {^renameat2?\([^<]*<([^>]*)>, "[^"]*", [^<]*<([^>]*)>, "([^"]*)".*\)\s+=\s+0$} $l -> - d new]
                || ([regexp {^rename\("[^"]*", "([^"]*)"\)\s+=\s+0$} $l -> new] && [set d $cwd] ne "")} {
                dict set writes [file normalize [file join $d $new]] 1
                continue
            }
            regexp {^openat\(AT_FDCWD<([^>]*)>} $l -> cwd
            if {![regexp {^open(?:at)?\((?:.*, )?"[^"]*", ([A-Z_|]+)(?:, \d+)?\)\s+=\s+\d+<(.*)>$} $l -> flags path]} continue
            if {[string match *O_DIRECTORY* $flags]} continue
            if {[regexp {O_WRONLY|O_RDWR|O_CREAT|O_TRUNC} $flags]} { dict set writes $path 1 } else { dict set reads $path 1 }
        }
    }
    unset tx
    set ins {}
    foreach p [dict keys $reads] {
        if {[dict exists $writes $p]} continue
        # git's own files (Magic runs git rev-parse where it saves a layout)
        if {$p eq "$root/.git" || [under $p $root/.git]} continue
        if {[under $p $root]} {
            set r [string range $p [string length $root/] end]
            if {$r ni $st} { dict set ins $r 1 }
        } elseif {[regexp {/build/} $p] && ![under $p /opt] && ![under $p /usr]} {
            lappend errors "$tgt reads $p, outside the tree"
        }
    }
    set outs {}
    foreach p [dict keys $writes] {
        if {[under $p $root]} {
            set r [string range $p [string length $root/] end]
            if {$r ni $st && ![dict exists $written $r]} { dict set written $r $tgt; lappend outs $r }
        }
    }
    foreach s $st { dict set written $s $tgt }
    set ins [lsort [dict keys $ins]]
    set code [lsearch -all -inline -regexp [lmap i $ins {expr {[string match build/* $i] ? [continue] : $i}}] {\.(tcl|sh|py)$}]
    lappend out "step [join $st { }] code [expr {[llength $code] ? [srchash::hash $root $code] : "-"}]"
    foreach i $ins { lappend out "in $i" }
    foreach o [lsort $outs] { lappend out "out $o" }
}
if {[llength $errors]} {
    puts stderr [join $errors \n]
    exit 1
}
set h [open $listf.tmp w]
puts $h "# deps_inputs.txt -- the inputs each step of the block's and the bank's checks opened,"
puts $h "# traced by tests/deps_trace.tcl (make deps-trace): never edit by hand."
set ntraced [expr {[llength $only] ? [llength $only] : [llength $steps]}]
puts $h "# commit [exec git rev-parse --short HEAD] [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, [exec hostname], [expr {[clock seconds] - $t0}] s wall: $ntraced of [llength $steps] steps traced[expr {[llength $only] ? ", the others' lines kept" : ""}]"
puts $h {#   step <target> [<sibling>...] code <sha256 of its *.tcl/*.sh/*.py inputs, or ->}
puts $h "#   in <file it read>"
puts $h "#   out <file it wrote besides its targets: a reader of it names the step's target>"
puts $h [join $out \n]
close $h
file rename -force $listf.tmp $listf
puts "wrote $listf: [llength [lsearch -all $out {step *}]] steps"
