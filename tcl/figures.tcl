# figures.tcl -- the list of unmet figures.  FIGURES.md holds every figure an
# issue has set (id | figure | goal | set by | how measured); each id is
# measured here by the proc fig::m_<id> from this run's results.  A figure
# with no proc, or whose inputs are missing or unparsable, is unmet with
# measured "missing: <why>".
#
#   tclsh figures.tcl run <root> <build> <figures.md> <kit pairs> <flop kit pairs> <stages>
#       writes <build>/results/figures.txt (every row: figure, goal, measured,
#       met) and the check release.res (FAIL while a git tag exists and a
#       figure is unmet), and prints at the end "unmet figures: N" and one row per
#       unmet figure (kept in figures_unmet.txt too).  Exit 0 whether or not
#       figures are met; 2 when FIGURES.md cannot be parsed or has no row.
#   tclsh figures.tcl inputs <root> <build> <figures.md> <kit pairs> <flop kit pairs>
#       prints the build files the procs read (for make's FIGURE_INPUTS).
#
# Pairs are cell:kit as in mk/views.mk (KIT_PAIRS, KIT_SEQ_PAIRS); stages are
# the stages of `make test` (each must have build/results/stage-<s>.time for
# the CI time figure, unless .ci/run's OXB_CI_START gives it on 2 cores), or
# "-" for a run that is not the CI run (`make`).
# OXB_FIGURES_TEST_NPROC replaces `nproc` (tests/figures_selftest.sh only;
# the measured text then says so).
lassign $argv mode root b figmd pairs seqpairs stages
if {$mode ni {run inputs} || [llength $argv] < 6} {
    puts stderr "usage: tclsh figures.tcl run|inputs <root> <build> <figures.md> <kit pairs> <flop kit pairs> ?<stages>?"
    exit 2
}
source [file join [file dirname [info script]] compare_parse.tcl]
set R $b/results
set CORNER tt_025C_1v80
set LIGHT 0.005

# ---------------------------------------------------------------- FIGURES.md
# -> list of row dicts (id figure goal setby how op limit unit); error when the
# table is absent, malformed, has no row, a duplicate id or an unreadable goal
proc cells_of {line} {
    set l [string trim $line]
    if {![string match |*| $l]} { return "" }
    return [lmap c [split [string range $l 1 end-1] |] {string trim $c}]
}
proc parse_figures {file} {
    if {![file exists $file]} { error "$file does not exist" }
    set lines [split [slurp $file] \n]
    set head {id figure goal {set by} {how measured}}
    set i [lsearch -exact [lmap l $lines {string tolower [join [cells_of $l] |]}] [join $head |]]
    if {$i < 0} { error "no table with the columns [join $head { | }]" }
    if {![regexp {^\s*\|(\s*:?-+:?\s*\|){5}\s*$} [lindex $lines [expr {$i+1}]]]} { error "the table's header is not followed by its |---| line" }
    set rows {}; set ids {}
    foreach l [lrange $lines [expr {$i+2}] end] {
        if {![string match |* [string trim $l]]} break
        set c [cells_of $l]
        if {[llength $c] != 5} { error "row with [llength $c] cells, not 5: [string trim $l]" }
        lassign $c id fig goal setby how
        if {![regexp {^[a-z][a-z0-9_]*$} $id]} { error "bad id '$id' (lower case, digits, _)" }
        if {$id in $ids} { error "duplicate id '$id'" }
        if {![regexp {^(<=|<|>=|>)\s*([0-9]*\.?[0-9]+)\s*(\S.*)$} $goal -> op limit unit]} {
            error "$id: goal '$goal' is not <op> <number> <unit> (op <=, <, >=, >)"
        }
        foreach {k v} [list id $id figure $fig goal $goal setby $setby how $how] { if {$v eq ""} { error "$id: empty $k" } }
        lappend ids $id
        lappend rows [dict create id $id figure $fig goal $goal setby $setby how $how op $op limit $limit unit $unit]
    }
    if {![llength $rows]} { error "the table has no row" }
    return $rows
}

# ---------------------------------------------------------------- helpers
namespace eval fig {}
proc fig::miss {why} { return -code error -errorcode FIGMISS $why }
proc fig::rel {f} { return [string map [list $::b/ build/] $f] }
proc fig::need {f} { if {![file exists $f]} { fig::miss "no [fig::rel $f]" }; return [slurp $f] }
proc fig::num {x what f} {
    if {![string is double -strict $x]} { fig::miss "unparsable $what in [fig::rel $f]" }
    return $x
}
proc fig::pos {x what f} {
    fig::num $x $what $f
    if {$x <= 0} { fig::miss "$what $x <= 0 in [fig::rel $f]" }
    return $x
}
proc fig::kitof {pairs c what} {
    foreach p $pairs { lassign [split $p :] a k; if {$a eq $c} { return $k } }
    fig::miss "$c is not in $what"
}
# parse (seqparse or combparse) of a file that must exist
proc fig::parse {how f} {
    set t [fig::need $f]
    if {[catch {$how $t} r]} { fig::miss "unparsable [fig::rel $f] ($r)" }
    return $r
}
proc fig::cmp {cell who} { return $::b/compare/$cell/$::CORNER.$who.txt }
proc fig::isload {l f} {
    if {![string is double -strict $l] || abs($l - $::LIGHT) > 1e-9} { fig::miss "first load of [fig::rel $f] is '$l' pF, not the light load $::LIGHT" }
}
# drive cells: the names in backticks in the row's "how measured"
proc fig::drive_cells {row} {
    set cs [lsort -unique [lmap {m c} [regexp -all -inline {`(oxb__[A-Za-z0-9_]+)`} [dict get $row how]] {set c}]]
    if {![llength $cs]} { fig::miss "FIGURES.md names no `oxb__...` cell for $::id" }
    return $cs
}
proc fig::flops {} {
    if {![llength $::seqpairs]} { fig::miss "no flop pairs (KIT_SEQ_PAIRS is empty)" }
    return [lmap p $::seqpairs {lindex [split $p :] 0}]
}
# the two texts (ours PEX, kit PEX) of each cell; flops: compare_seq.tcl light
proc fig::pairfiles {cells {light ""}} {
    set fs {}
    foreach c $cells { lappend fs [fig::cmp $c oxb$light] [fig::cmp $c kpex$light] }
    return $fs
}

# ---------------------------------------------------------------- measurements
# fig::i_<id> {row}: build files read (FIGURE_INPUTS); fig::m_<id> {row}:
# {value unit text}, or error FIGMISS with the reason.  Unit as in the goal.

# oxb__sdfxtp_1 area / kit area
proc fig::i_area_sdfxtp_1 {row} { return [list $::b/mag/oxb__sdfxtp_1.mag] }
proc fig::m_area_sdfxtp_1 {row} {
    set c oxb__sdfxtp_1
    set kc sky130_fd_sc_hd__[fig::kitof $::seqpairs $c KIT_SEQ_PAIRS]
    fig::need $::b/mag/$c.mag
    set a [magarea $::b $c]
    if {$a eq ""} { fig::miss "no FIXED_BBOX in build/mag/$c.mag" }
    fig::pos $a "area" $::b/mag/$c.mag
    if {![info exists ::env(PDK_ROOT)] || ![info exists ::env(PDK)]} { fig::miss "PDK_ROOT/PDK not set (kit LEF)" }
    set lef $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    if {![file exists $lef]} { fig::miss "no kit LEF $lef" }
    set k [kitarea [slurp $lef] $kc]
    if {$k eq "" || ![string is double -strict $k] || $k <= 0} { fig::miss "no SIZE of $kc in $lef" }
    return [list [expr {$a/$k}] x [format "%.2f um2 / %.2f um2 of %s" $a $k $kc]]
}

# flops: clock-to-Q at the light load, worst of rise and fall over the flops
proc fig::i_flop_clkq {row} { return [fig::pairfiles [fig::flops] .light] }
proc fig::m_flop_clkq {row} {
    set worst ""
    foreach c [fig::flops] {
        set f1 [fig::cmp $c oxb.light]; set f2 [fig::cmp $c kpex.light]
        set a [fig::parse seqparse $f1]; set z [fig::parse seqparse $f2]
        fig::isload [dict get $a cq0load] $f1; fig::isload [dict get $z cq0load] $f2
        foreach e {rise fall} x [dict get $a cq0] y [dict get $z cq0] {
            fig::pos $x "clock-to-Q $e" $f1; fig::pos $y "clock-to-Q $e" $f2
            set r [expr {double($x)/$y}]
            if {$worst eq "" || $r > [lindex $worst 0]} { set worst [list $r "$c $e: $x / $y ns"] }
        }
    }
    return [list [lindex $worst 0] x "[lindex $worst 1], worst of [llength [fig::flops]] flops x 2 edges at $::CORNER"]
}

# flops: standby at zero bias, worst over the flops
proc fig::i_flop_standby {row} { return [fig::pairfiles [fig::flops] .light] }
proc fig::m_flop_standby {row} {
    set worst ""
    foreach c [fig::flops] {
        set f1 [fig::cmp $c oxb.light]; set f2 [fig::cmp $c kpex.light]
        set x [dict get [fig::parse seqparse $f1] st0]; set y [dict get [fig::parse seqparse $f2] st0]
        fig::pos $x "standby at 0 V" $f1; fig::pos $y "standby at 0 V" $f2
        set r [expr {double($x)/$y}]
        if {$worst eq "" || $r > [lindex $worst 0]} { set worst [list $r "$c: $x / $y pW"] }
    }
    return [list [lindex $worst 0] x "[lindex $worst 1], worst of [llength [fig::flops]] flops at $::CORNER"]
}

# drive cells: mean of rise and fall at the light load, worst over the cells
proc fig::i_drive_delay {row} { return [fig::pairfiles [fig::drive_cells $row]] }
proc fig::m_drive_delay {row} {
    set worst ""
    set cs [fig::drive_cells $row]
    foreach c $cs {
        fig::kitof $::pairs $c KIT_PAIRS
        set f1 [fig::cmp $c oxb]; set f2 [fig::cmp $c kpex]
        set a [fig::parse combparse $f1]; set z [fig::parse combparse $f2]
        fig::isload [dict get $a d0load] $f1; fig::isload [dict get $z d0load] $f2
        set x [dict get $a d0]; set y [dict get $z d0]
        fig::pos $x "mean delay" $f1; fig::pos $y "mean delay" $f2
        set r [expr {double($x)/$y}]
        if {$worst eq "" || $r > [lindex $worst 0]} { set worst [list $r [format "%s: %.4f / %.4f ns" $c $x $y]] }
    }
    return [list [lindex $worst 0] x "[lindex $worst 1], worst of [llength $cs] cells at $::CORNER"]
}

# CI time on 2 cores
proc fig::stage_times {} {
    set fs {}
    if {[llength $::stages]} {
        foreach s $::stages { lappend fs $::R/stage-$s.time }
    } else {
        set fs [lsort [glob -nocomplain $::R/stage-*.time]]
        if {![llength $fs]} { fig::miss "no build/results/stage-*.time" }
    }
    set t {}; set newest 0
    foreach f $fs {
        set l [string trim [fig::need $f]]
        if {![regexp {^wall (\S+) user (\S+) sys (\S+)$} $l -> w u s]} { fig::miss "unparsable [fig::rel $f]: '$l'" }
        foreach x [list $w $u $s] { fig::num $x "seconds" $f; if {$x < 0} { fig::miss "negative seconds in [fig::rel $f]" } }
        lappend t [list $w $u $s]
        set newest [expr {max($newest, [file mtime $f])}]
    }
    return [list $t $newest]
}
proc fig::i_ci_time {row} { return {} }
proc fig::m_ci_time {row} {
    if {[info exists ::env(OXB_FIGURES_TEST_NPROC)]} {
        set n $::env(OXB_FIGURES_TEST_NPROC); set how " (nproc overridden by OXB_FIGURES_TEST_NPROC)"
    } else {
        if {[catch {exec nproc} n]} { fig::miss "nproc failed: $n" }
        set how ""
    }
    if {![string is integer -strict $n] || $n < 1} { fig::miss "nproc gave '$n'" }
    if {$::stages eq "-"} { fig::miss "not measured by this run: `make test` (.ci/run) measures it" }
    set now [clock seconds]
    if {$n == 2 && [info exists ::env(OXB_CI_START)] && $::env(OXB_CI_START) ne ""} {
        set s $::env(OXB_CI_START)
        if {![string is integer -strict $s] || $s > $now} { fig::miss "OXB_CI_START '$s' is not a past epoch second" }
        return [list [expr {($now - $s)/60.0}] min "wall time on 2 cores since .ci/run started (OXB_CI_START)$how"]
    }
    lassign [fig::stage_times] t newest
    set when [clock format $newest -format {%Y-%m-%d %H:%M}]
    if {$n == 2} {
        set w 0.0; foreach x $t { set w [expr {$w + [lindex $x 0]}] }
        return [list [expr {$w/60.0}] min "wall time on 2 cores, sum of [llength $t] stages' wall (OXB_CI_START unset; stage times of $when)$how"]
    }
    set c 0.0; foreach x $t { set c [expr {$c + [lindex $x 1] + [lindex $x 2]}] }
    return [list [expr {$c/2.0/60.0}] min [format "CPU time / 2 (%d cores here): %.0f CPU s of %d stages; stage times of %s%s" $n $c [llength $t] $when $how]]
}

# the damage stage on 2 cores: its wall time where nproc is 2, else its CPU
# time / 2 (a lower bound, as for ci_time)
proc fig::i_damage_time {row} { return {} }
proc fig::m_damage_time {row} {
    if {$::stages eq "-"} { fig::miss "not measured by this run: `make test` (.ci/run) measures it" }
    if {"damage" ni $::stages} { fig::miss "stage damage is not one of this run's stages ($::stages)" }
    if {[info exists ::env(OXB_FIGURES_TEST_NPROC)]} { set n $::env(OXB_FIGURES_TEST_NPROC) } elseif {[catch {exec nproc} n]} { fig::miss "nproc failed: $n" }
    if {![string is integer -strict $n] || $n < 1} { fig::miss "nproc gave '$n'" }
    set f $::R/stage-damage.time
    set l [string trim [fig::need $f]]
    if {![regexp {^wall (\S+) user (\S+) sys (\S+)$} $l -> w u s]} { fig::miss "unparsable [fig::rel $f]: '$l'" }
    foreach x [list $w $u $s] { fig::num $x "seconds" $f }
    if {$n == 2} { return [list [expr {$w/60.0}] min "stage damage, wall time on 2 cores"] }
    return [list [expr {($u+$s)/2.0/60.0}] min [format "stage damage, CPU time / 2 (%d cores here): %.0f CPU s" $n [expr {$u+$s}]]]
}

# ---------------------------------------------------------------- run
# the value to 3 decimals, or more where 3 would put it on the other side of
# its goal (1.1002 against <= 1.10 is printed 1.1002, not 1.100)
proc fmt {v op limit} {
    set met [expr "$v $op $limit"]
    for {set p 3} {$p < 15} {incr p} {
        set t [format %.${p}f $v]
        if {[expr "$t $op $limit"] == $met} { return $t }
    }
    return $v
}
proc wfile {f text} { set h [open $f.tmp w]; puts -nonewline $h $text; close $h; file rename -force $f.tmp $f }
if {[catch {parse_figures $figmd} rows]} {
    puts stderr "figures: cannot parse $figmd: $rows"
    if {$mode eq "run"} {
        file mkdir $R
        wfile $R/release.res "FAIL release: $figmd cannot be parsed ($rows)\n"
        file delete $R/figures.txt
        wfile $R/figures_unmet.txt "unmet figures: unknown, $figmd cannot be parsed ($rows)\n"
    }
    exit 2
}
if {$mode eq "inputs"} {
    set fs {}
    foreach row $rows {
        set id [dict get $row id]
        if {[info procs fig::i_$id] ne "" && ![catch {fig::i_$id $row} l]} { lappend fs {*}$l }
    }
    puts [join [lsort -unique $fs] \n]
    exit 0
}

set out "| id | figure | goal | measured | met |\n|---|---|---|---|---|\n"
set unmet {}
foreach row $rows {
    dict with row {}
    if {[info procs fig::m_$id] eq ""} {
        set m "missing: no measurement proc fig::m_$id in tcl/figures.tcl"; set met 0
    } elseif {[catch {fig::m_$id $row} res opts]} {
        if {[dict get $opts -errorcode] eq "FIGMISS"} { set m "missing: $res" } else { set m "missing: error in fig::m_$id: $res" }
        set met 0
    } else {
        lassign $res v u text
        if {$u ne [lindex $unit 0]} {
            set m "missing: fig::m_$id measures in '$u', the goal is in '[lindex $unit 0]'"; set met 0
        } else {
            set m "[fmt $v $op $limit] $u ($text)"
            set met [expr "$v $op $limit"]
        }
    }
    append out "| $id | $figure | $goal | $m | [expr {$met ? "yes" : "no"}] |\n"
    if {!$met} { lappend unmet [list $figure $goal $m] }
}
file mkdir $R
wfile $R/figures.txt $out

# release: no git tag while a figure is unmet
if {[catch {exec git -C $root tag} tags]} {
    set rel "FAIL release: cannot list the git tags of $root ([lindex [split $tags \n] 0])"
} else {
    set tags [lsearch -all -inline -not [split [string trim $tags] \n] ""]
    set nt [llength $tags]; set nu [llength $unmet]
    if {$nt && $nu} {
        set rel "FAIL release: git tag(s) [join $tags {, }] exist while $nu figure(s) of FIGURES.md are unmet (build/results/figures.txt)"
    } else {
        set rel "PASS release: $nt git tag(s), $nu unmet figure(s) of FIGURES.md (a tag needs 0 unmet)"
    }
}
wfile $R/release.res "$rel\n"

# the list, printed and kept in figures_unmet.txt (for printing again last)
set l "figures: [llength $rows] in FIGURES.md, all rows in build/results/figures.txt; [string trim $rel]\n"
append l "unmet figures: [llength $unmet]\n"
foreach u $unmet { lassign $u f g m; append l "| $f | $g | $m |\n" }
wfile $R/figures_unmet.txt $l
puts -nonewline $l
exit 0
