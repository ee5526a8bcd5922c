# figures.tcl -- the unmet list (SPEC.md 10.2).  FIGURES.md holds every
# figure of the specification (id | figure | goal | spec | how measured); the
# goal is the limit figure.<id> of spec/limits.txt (tcl/spec.tcl), and each
# id is measured here by the proc fig::m_<id> from this run's results.  A
# figure with no proc, or whose inputs are missing or unparsable, is unmet
# with measured "missing: <why>"; one whose bench is not built yet, "not
# built: <why>".  A figure measured from an estimate says so and is listed.
# Every item of spec/items.txt (SPEC.md 11) whose checks did not all pass in
# this run is a "not built" row.
#
#   tclsh figures.tcl run <root> <build> <figures.md> <kit pairs> <flop kit pairs> <stages>
#       writes <build>/results/figures.txt (every figure: goal, measured,
#       met; every item: built or not) and the check release.res (FAIL while a
#       git tag exists and the list is not empty), and prints at the end
#       "unmet: N (...)" and one row per unmet figure and item not built (kept
#       in figures_unmet.txt too).  Exit 0 whether or not all is met; 2 when
#       FIGURES.md or spec/ cannot be parsed or FIGURES.md has no row.
#   tclsh figures.tcl inputs <root> <build> <figures.md> <kit pairs> <flop kit pairs>
#       prints the build files the procs read (for make's FIGURE_INPUTS).
#
# Pairs are cell:kit as in mk/views.mk (KIT_PAIRS, KIT_SEQ_PAIRS); stages are
# the stages of `make test` (each must have build/results/stage-<s>.time for
# the CI time figure, unless .ci/run's OXB_CI_START gives it on 2 cores), or
# "-" for a run that is not the CI run (`make`).  The number of cores is
# `nproc`'s (it follows the process's CPU affinity: `taskset -c 0,1` is 2).
lassign $argv mode root b figmd pairs seqpairs stages
if {$mode ni {run inputs} || [llength $argv] < 6} {
    puts stderr "usage: tclsh figures.tcl run|inputs <root> <build> <figures.md> <kit pairs> <flop kit pairs> ?<stages>?"
    exit 2
}
source [file join [file dirname [info script]] compare_parse.tcl]
source [file join [file dirname [info script]] spec.tcl]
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
    set head {id figure goal spec {how measured}}
    set i [lsearch -exact [lmap l $lines {string tolower [join [cells_of $l] |]}] [join $head |]]
    if {$i < 0} { error "no table with the columns [join $head { | }]" }
    if {![regexp {^\s*\|(\s*:?-+:?\s*\|){5}\s*$} [lindex $lines [expr {$i+1}]]]} { error "the table's header is not followed by its |---| line" }
    set rows {}; set ids {}
    foreach l [lrange $lines [expr {$i+2}] end] {
        if {![string match |* [string trim $l]]} break
        set c [cells_of $l]
        if {[llength $c] != 5} { error "row with [llength $c] cells, not 5: [string trim $l]" }
        lassign $c id fig goal sec how
        if {![regexp {^[a-z][a-z0-9_]*$} $id]} { error "bad id '$id' (lower case, digits, _)" }
        if {$id in $ids} { error "duplicate id '$id'" }
        foreach {k v} [list id $id figure $fig goal $goal spec $sec how $how] { if {$v eq ""} { error "$id: empty $k" } }
        # the goal is the specification's (spec/limits.txt figure.<id>)
        if {[catch {spec::limit figure.$id} L]} { error "$id: $L" }
        set op [dict get $L op]; set limit [dict get $L value]; set unit [dict get $L unit]
        if {$op ni {<= < >= >} || ![string is double -strict $limit]} { error "$id: limit figure.$id is '$op $limit', not <op> <number>" }
        set goal "$op $limit $unit"
        lappend ids $id
        lappend rows [dict create id $id figure $fig goal $goal spec $sec how $how op $op limit $limit unit $unit]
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

# the worst so far of a figure that is a ratio ours / kit (the greatest: a
# goal is "at most"): worst is {ratio text} or "" before the first item; the
# first of equal ratios stays
proc fig::worst {worst r text} {
    if {$worst eq "" || $r > [lindex $worst 0]} { return [list $r $text] }
    return $worst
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
            set worst [fig::worst $worst $r "$c $e: $x / $y ns"]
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
        set worst [fig::worst $worst $r "$c: $x / $y pW"]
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
        set worst [fig::worst $worst $r [format "%s: %.4f / %.4f ns" $c $x $y]]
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
proc fig::nproc {} {
    if {[catch {exec nproc} n]} { fig::miss "nproc failed: $n" }
    if {![string is integer -strict $n] || $n < 1} { fig::miss "nproc gave '$n'" }
    return $n
}
# a measurement on 2 cores returns {value unit text}; anywhere else the CPU
# time / 2 is an estimate, no bound either way (CPU seconds here move with
# the core count and the load: reports/cost.md, runs): {value unit
# text estimate}, listed whatever its value
proc fig::i_ci_time {row} { return {} }
proc fig::m_ci_time {row} {
    set n [fig::nproc]
    if {$::stages eq "-"} { fig::miss "not measured by this run: `make test` (.ci/run) measures it" }
    set now [clock seconds]
    if {$n == 2 && [info exists ::env(OXB_CI_START)] && $::env(OXB_CI_START) ne ""} {
        set s $::env(OXB_CI_START)
        if {![string is integer -strict $s] || $s > $now} { fig::miss "OXB_CI_START '$s' is not a past epoch second" }
        return [list [expr {($now - $s)/60.0}] min "wall time on 2 cores since .ci/run started (OXB_CI_START)"]
    }
    lassign [fig::stage_times] t newest
    set when [clock format $newest -format {%Y-%m-%d %H:%M}]
    if {$n == 2} {
        set w 0.0; foreach x $t { set w [expr {$w + [lindex $x 0]}] }
        return [list [expr {$w/60.0}] min "wall time on 2 cores, sum of [llength $t] stages' wall (OXB_CI_START unset; stage times of $when)"]
    }
    set c 0.0; foreach x $t { set c [expr {$c + [lindex $x 1] + [lindex $x 2]}] }
    return [list [expr {$c/2.0/60.0}] min [format "estimate: CPU time / 2 (%d cores here; no bound of the 2-core wall time: CPU seconds move with the core count and the load): %.0f CPU s of %d stages; stage times of %s" $n $c [llength $t] $when] estimate]
}

# `make test`'s CPU against the baseline run of tests/cases/cost_baseline.txt
# (`stage <name> <cpu s>` lines, its commit, date and cores in `#` lines):
# the sum of user + sys of this run's stages over the baseline's, measured
# only between two runs on 2 cores (SPEC.md 10.1: the budget's core count);
# anything else is an estimate: CPU seconds of runs on 8 cores here move by
# up to 2x with the machine's load, so runs on more cores, or on another
# count, do not compare
proc fig::i_ci_cpu_ratio {row} { return {} }
proc fig::m_ci_cpu_ratio {row} {
    if {$::stages eq "-"} { fig::miss "not measured by this run: `make test` (.ci/run) measures it" }
    set f $::root/tests/cases/cost_baseline.txt
    set base 0.0; set bn ""
    foreach l [split [fig::need $f] \n] {
        if {[regexp {^stage (\S+) (\S+)$} $l -> - c]} { fig::num $c "CPU seconds" $f; set base [expr {$base + $c}] }
        regexp {^# cores (\d+)} $l -> bn
    }
    if {$base <= 0} { fig::miss "[fig::rel $f] holds no stage CPU" }
    lassign [fig::stage_times] t newest
    set c 0.0; foreach x $t { set c [expr {$c + [lindex $x 1] + [lindex $x 2]}] }
    set n [fig::nproc]
    set txt [format "%.0f CPU s of %d stages / %.0f of the baseline (tests/cases/cost_baseline.txt, %s cores; here %d)" $c [llength $t] $base $bn $n]
    if {$bn ne $n} { return [list [expr {$c/$base}] x "$txt; estimate: another core count" estimate] }
    if {$n != 2} { return [list [expr {$c/$base}] x "$txt; estimate: only runs on 2 cores compare" estimate] }
    return [list [expr {$c/$base}] x $txt]
}
# the characterization session of each flop and corner (char/liberty_seq.tcl
# prints its seconds in build/char/<flop>/liberty_<corner>.log): the median
proc fig::i_char_flop_median {row} {
    set fs {}
    foreach c [fig::flops] { foreach k [spec::ids corner.*] { lappend fs $::b/char/$c/liberty_[string range $k 7 end].log } }
    return $fs
}
proc fig::m_char_flop_median {row} {
    set v {}
    foreach f [fig::i_char_flop_median $row] {
        if {![regexp {ngspice: ([0-9.eE+-]+) s} [fig::need $f] -> x]} { fig::miss "no session seconds in [fig::rel $f]" }
        fig::num $x "seconds" $f
        lappend v $x
    }
    set v [lsort -real $v]; set n [llength $v]
    set m [expr {$n % 2 ? [lindex $v [expr {$n/2}]] : ([lindex $v [expr {$n/2-1}]] + [lindex $v [expr {$n/2}]])/2.0}]
    return [list $m s [format "median of %d flop-corner sessions (%.0f .. %.0f s; wall seconds of one ngspice thread under this run's load)" $n [lindex $v 0] [lindex $v end]]]
}

# the damage stage on 2 cores: its wall time where nproc is 2, else an
# estimate, its CPU time / 2 (as for ci_time)
proc fig::i_damage_time {row} { return {} }
proc fig::m_damage_time {row} {
    if {$::stages eq "-"} { fig::miss "not measured by this run: `make test` (.ci/run) measures it" }
    if {"damage" ni $::stages} { fig::miss "stage damage is not one of this run's stages ($::stages)" }
    set n [fig::nproc]
    set f $::R/stage-damage.time
    set l [string trim [fig::need $f]]
    if {![regexp {^wall (\S+) user (\S+) sys (\S+)$} $l -> w u s]} { fig::miss "unparsable [fig::rel $f]: '$l'" }
    foreach x [list $w $u $s] { fig::num $x "seconds" $f }
    if {$n == 2} { return [list [expr {$w/60.0}] min "stage damage, wall time on 2 cores"] }
    return [list [expr {($u+$s)/2.0/60.0}] min [format "stage damage, estimate: CPU time / 2 (%d cores here; no bound of the 2-core wall time: CPU seconds move with the core count and the load): %.0f CPU s" $n [expr {$u+$s}]] estimate]
}

# figures whose bench is not built yet (SPEC.md 8.5, 8.8): "not built" until
# a proc measures them from the bench's results
proc fig::notbuilt {why} { return -code error -errorcode FIGNOTBUILT $why }
proc fig::i_standby_monotonic {row} {
    set fs {}
    foreach id [spec::ids corner.*] {
        set c [string range $id 7 end]
        lappend fs $::R/bias_leak_$c.res $::b/bias/leak_$c.txt
    }
    return $fs
}
# Steps of bias.gate_offsets where the total standby (well diodes included)
# does not fall, every flop of ours and the slice, each state, at the corners
# of SPEC.md 4.1, from bias/leak.tcl's files (check bias_leak_<corner>, which
# must have passed and written its file: else "not built"); the series with a
# rise are named.
proc fig::m_standby_monotonic {row} {
    set corners [lmap id [spec::ids corner.*] {string range $id 7 end}]
    foreach c $corners {
        set f $::R/bias_leak_$c.res
        if {![file exists $f]} { fig::notbuilt "bias_leak_$c has no result in this run" }
        set l [string trim [slurp $f]]
        if {![string match "PASS *" $l]} { fig::notbuilt "bias_leak_$c did not pass: [string range $l 0 120]" }
        if {![file exists $::b/bias/leak_$c.txt]} { fig::notbuilt "no build/bias/leak_$c.txt (bias/leak.tcl)" }
    }
    uplevel #0 [list source [file join [file dirname [file normalize [info script]]] .. bias leak.tcl]]
    set offs [split [spec::value bias.gate_offsets] ,]
    set want {}
    foreach d [concat [oxb::leak::our_flops $::root] oxb_cfg_tile_flat] {
        foreach q [expr {$d eq "oxb_cfg_tile_flat" ? {all0 all1} : {0 1}}] { lappend want [list $d $q] }
    }
    set n 0; set steps 0; set per {}; set named {}
    foreach c $corners {
        set f $::b/bias/leak_$c.txt
        set t [fig::need $f]
        if {[catch {oxb::leak::parse $t} recs]} { fig::miss "unparsable [fig::rel $f] ($recs)" }
        set ser [oxb::leak::series $recs standby_pW {expr {[dict get $r model] eq "oxb_pex"}}]
        set nc 0; set byd {}
        foreach w $want {
            lassign $w d q
            set k "$d oxb_pex $c $q"
            if {![dict exists $ser $k]} { fig::miss "no series of $d state $q in [fig::rel $f]" }
            if {[catch {oxb::leak::at [dict get $ser $k] $offs} v]} { fig::miss "$d state $q in [fig::rel $f]: $v" }
            foreach x $v { fig::num $x "standby of $d state $q" $f }
            set r [llength [oxb::leak::rises $v]]
            incr steps [expr {[llength $v]-1}]
            if {$r} { incr nc $r; dict lappend byd $d "$q x$r" }
        }
        incr n $nc
        lappend per "$c $nc"
        if {[dict size $byd]} {
            lappend named "$c: [join [lmap {d qs} $byd {string cat $d " (" [join $qs {, }] ")"}] {; }]"
        }
    }
    set text "$n of $steps steps of [join $offs /] V rise ([join $per {, }]; [llength $want] series: every flop of ours and the slice, each state)"
    if {[llength $named]} { append text "; rising: [join $named { | }]" }
    return [list $n count $text]
}
# the bank's sleep figures (SPEC.md 8.8) from bias/sleep.tcl's bank file,
# written by check bank_sleep only when it passed: else "not built"
proc fig::i_sleep_vs_nominal {row} { return [list $::R/bank_sleep.res $::b/sleep/bank.txt] }
proc fig::i_sleep_vs_kit_sleep {row} { return [list $::R/bank_sleep.res $::b/sleep/bank.txt] }
proc fig::bank {key} {
    set f $::R/bank_sleep.res
    if {![file exists $f]} { fig::notbuilt "bank_sleep has no result in this run" }
    set l [string trim [slurp $f]]
    if {![string match "PASS *" $l]} { fig::notbuilt "bank_sleep did not pass: [string range $l 0 120]" }
    if {![file exists $::b/sleep/bank.txt]} { fig::notbuilt "no build/sleep/bank.txt (bias/sleep.tcl bank)" }
    set t [fig::need $::b/sleep/bank.txt]
    foreach x [split $t \n] {
        if {[lindex $x 0] eq "figure" && [lindex $x 1] eq $key} { return [lrange $x 2 end] }
    }
    fig::miss "no figure $key in build/sleep/bank.txt"
}
proc fig::m_sleep_vs_nominal {row} {
    set v [lindex [fig::bank sleep_vs_nominal] 0]
    fig::pos $v "sleep_vs_nominal" $::b/sleep/bank.txt
    return [list $v x "the bank at its tt_025C_1v80 sleep point, per bit, over kit sdfxtp_1 (kit PEX) at 1.80 V, zero bias (build/sleep/bank.txt)"]
}
proc fig::m_sleep_vs_kit_sleep {row} {
    lassign [fig::bank sleep_vs_kit_sleep] v - c
    fig::pos $v "sleep_vs_kit_sleep" $::b/sleep/bank.txt
    return [list $v x "greatest over the sleep corners of the bank per bit / kit sdfxtp_1 at its own sleep point: at $c (build/sleep/bank.txt)"]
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
proc fail_parse {what why} {
    global mode R
    puts stderr "figures: cannot parse $what: $why"
    if {$mode eq "run"} {
        file mkdir $R
        wfile $R/release.res "FAIL release: $what cannot be parsed ($why)\n"
        file delete $R/figures.txt
        wfile $R/figures_unmet.txt "unmet: unknown, $what cannot be parsed ($why)\n"
    }
    exit 2
}
if {[catch {spec::load $root/spec} e]} { fail_parse spec/ $e }
if {[catch {parse_figures $figmd} rows]} { fail_parse $figmd $rows }
if {$mode eq "inputs"} {
    set fs {}
    foreach row $rows {
        set id [dict get $row id]
        if {[info procs fig::i_$id] ne "" && ![catch {fig::i_$id $row} l]} { lappend fs {*}$l }
    }
    puts [join [lsort -unique $fs] \n]
    exit 0
}

# ---- figures
set out "| id | figure | goal | measured | met |\n|---|---|---|---|---|\n"
set unmet {}
set measured {}
set nfig 0; set nest 0; set nitem 0
foreach row $rows {
    dict with row {}
    set est 0
    if {[info procs fig::m_$id] eq ""} {
        set m "missing: no measurement proc fig::m_$id in tcl/figures.tcl"; set met 0
    } elseif {[catch {fig::m_$id $row} res opts]} {
        switch -- [dict get $opts -errorcode] {
            FIGMISS     { set m "missing: $res" }
            FIGNOTBUILT { set m "not built: $res" }
            default     { set m "missing: error in fig::m_$id: $res" }
        }
        set met 0
    } else {
        lassign $res v u text est
        set est [expr {$est eq "estimate"}]
        if {$u ne [lindex $unit 0]} {
            set m "missing: fig::m_$id measures in '$u', the goal is in '[lindex $unit 0]'"; set met 0; set est 0
        } else {
            set m "[fmt $v $op $limit] $u ($text)"
            set met [expr "$v $op $limit"]
            lappend measured $id
        }
    }
    set verdict [expr {$est ? "estimate ([expr {$met ? "within" : "over"}] the goal; not a measurement)" : ($met ? "yes" : "no")}]
    append out "| $id | $figure | $goal | $m | $verdict |\n"
    if {$est} { incr nest; lappend unmet [list "$figure ($spec)" $goal "$m; estimate"]
    } elseif {!$met} { incr nfig; lappend unmet [list "$figure ($spec)" $goal $m] }
}

# ---- items of SPEC.md 11: built when every check passed (or is N/A) here
append out "\n| item | kind | spec | built | why |\n|---|---|---|---|---|\n"
dict for {id it} [spec::items] {
    set why {}
    foreach c [dict get $it checks] {
        if {[string match fig:* $c]} {
            if {[string range $c 4 end] ni $measured} { lappend why "figure [string range $c 4 end] not measured" }
            continue
        }
        set f $R/$c.res
        if {![file exists $f]} { lappend why "$c: no result"; continue }
        set l [string trim [slurp $f]]
        if {![string match "PASS *" $l] && ![string match "N/A *" $l]} { lappend why "$c: [string range $l 0 80]" }
    }
    if {![llength [dict get $it checks]]} { lappend why "no check builds it" }
    set sec "SPEC.md [dict get $it section]"
    if {[llength $why]} {
        set w [lindex $why 0]
        if {[llength $why] > 1} { append w " (+[expr {[llength $why]-1}] more)" }
        append out "| $id | [dict get $it kind] | $sec | no | [join $why {; }] |\n"
        incr nitem
        lappend unmet [list "[dict get $it kind] $id ($sec): [dict get $it what]" "built" "not built: $w"]
    } else {
        append out "| $id | [dict get $it kind] | $sec | yes | |\n"
    }
}
file mkdir $R
wfile $R/figures.txt $out

# release: no git tag while the list holds a row
if {[catch {exec git -C $root tag} tags]} {
    set rel "FAIL release: cannot list the git tags of $root ([lindex [split $tags \n] 0])"
} else {
    set tags [lsearch -all -inline -not [split [string trim $tags] \n] ""]
    set nt [llength $tags]; set nu [llength $unmet]
    if {$nt && $nu} {
        set rel "FAIL release: git tag(s) [join $tags {, }] exist while the unmet list holds $nu row(s) (build/results/figures.txt)"
    } else {
        set rel "PASS release: $nt git tag(s), $nu row(s) in the unmet list (a tag needs 0)"
    }
}
wfile $R/release.res "$rel\n"

# the list, printed and kept in figures_unmet.txt (for printing again last)
set l "figures: [llength $rows] in FIGURES.md, items: [dict size [spec::items]] in spec/items.txt; all rows in build/results/figures.txt; [string trim $rel]\n"
append l "unmet: [llength $unmet] ($nfig figures not met, $nest estimated, $nitem items not built)\n"
foreach u $unmet { lassign $u f g m; append l "| $f | $g | $m |\n" }
wfile $R/figures_unmet.txt $l
puts -nonewline $l
exit 0
