# lib_sleep_confirm.tcl -- check lib_sleep_confirm: the leakage of the
# Liberty at the sleep point (SPEC.md 8.8, item view.lib_sleep) against a
# bench of its own, within the leakage tolerance SPEC.md 8.9 gives an
# independent bench (10 %).
#
# Independent: it shares no code with char/liberty_sleep.tcl (nor with what
# that sources: char/spice.tcl, bias/leak.tcl, bias/wells.tcl, tcl/spec.tcl).
# The decks are written by hand, tests/cases/lib_sleep/<cell>.spice, one per
# cell holding each state as a copy of its own; a flop's bit is written by
# the flop itself in a DC sweep, not set by .nodeset.  This script only
# writes their head.spice (the sleep point and the corner, read from
# spec/limits.txt by its own parser; the kit's models; the cell's size from
# its LEF; its PEX netlist), runs ngspice and reads the printed values; the
# Liberty is read by its own parser too.
#
#   tclsh tests/lib_sleep_confirm.tcl bench <root> <corner> <work> <out>
#       every deck: writes <out> (one line per cell and state) only when each
#       ran, printed the sleep point's rails, and each state read back its
#       level (SPEC.md 5.4 func.high_level/low_level)
#   tclsh tests/lib_sleep_confirm.tcl check <root> <corner> <lib> <bench out>
#       the verdict: the Liberty's voltage_map and nom_voltage are the sleep
#       point; every state's leakage_power (its `when`) within 10 % of the
#       bench; and the difference between a cell's two states within 10 % of
#       the larger (so states swapped in the Liberty fail whenever they differ
#       by more than 5 %: sedfxtp_1's Q = 0 and Q = 1 differ by ~7 %)
#   source tests/lib_sleep_confirm.tcl
#       the procs (tests/lib_sleep_unit.tcl)
# What 10 % catches: a factor 2; a Liberty measured at the nominal supply
# (x 2500) or without the sleep bias (sedfxtp_1 Q = 1 x 2.1, inv_1 A = 0 x 3.9);
# states swapped; a header not at the sleep point (exact).  Not values
# measured at a VPWR 50 mV off (leakage +4..6 %: the body junctions, which a
# supply step hardly moves, carry most of it at the sleep point).
namespace eval lsc {
    # libsleep.leakage_rel_tol (SPEC.md 8.8, as 8.9's leakage 10 %): set
    # from spec/limits.txt by the check (the unit test sets its own)
    variable tol 0.10
    # cell -> states: name, `when` in the Liberty, the vector the deck
    # prints for the state's level (against VGND), the logic level it must be
    variable cases {
        oxb__sedfxtp_1 {
            q0 {!CLK&!D&!DE&!SCD&!SCE&!Q} q_q0 0
            q1 {!CLK&!D&!DE&!SCD&!SCE&Q}  q_q1 1
        }
        oxb__inv_1 {
            a0 {!A} y_a0 1
            a1 {A}  y_a1 0
        }
    }
}

proc lsc::slurp {f} {
    if {![file exists $f]} { error "missing $f" }
    set h [open $f]; set t [read $h]; close $h; return $t
}

# a value of spec/limits.txt (line: id op value unit section what)
proc lsc::limit {root id} {
    set t [lsc::slurp $root/spec/limits.txt]
    set n [regexp -all -line "^[string map {. \\.} $id]\\s" $t]
    if {$n != 1} { error "spec/limits.txt holds $n lines of $id, want 1" }
    regexp -line "^[string map {. \\.} $id]\\s+\\S+\\s+(\\S+)\\s" $t -> v
    return $v
}
# the sleep point: {vs vnb vpb}; the corner: {section temp}
proc lsc::sleep_point {root corner} {
    set l [split [lsc::limit $root sleep.$corner] ,]
    if {[llength $l] != 3} { error "sleep.$corner is not VPWR_sleep,VNB,VPB: [join $l ,]" }
    foreach x $l { if {![string is double -strict $x]} { error "sleep.$corner: '$x' is not a number" } }
    return $l
}
proc lsc::corner {root corner} {
    set l [split [lsc::limit $root corner.$corner] ,]
    if {[llength $l] != 3} { error "corner.$corner is not section,temperature,VDD" }
    return $l
}

# ---------------------------------------------------------------- the bench
# run one cell's deck in dir; returns dict vector -> value of its prints
proc lsc::run_deck {root corner cell dir} {
    lassign [lsc::sleep_point $root $corner] vs vnb vpb
    lassign [lsc::corner $root $corner] sec temp vdd
    set deck [lsc::slurp $root/tests/cases/lib_sleep/$cell.spice]
    set pex $root/build/ext/$cell/pex.spice
    set net [lsc::slurp $pex]
    regsub -all {\n\+} $net " " net
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $net -> ports]} { error "$pex: no .subckt $cell" }
    if {![regexp -line {^\* ports: (.*)$} $deck -> want]} { error "tests/cases/lib_sleep/$cell.spice: no '* ports:' line" }
    if {[string trim $ports] ne [string trim $want]} {
        error "$cell: the PEX netlist's ports are '[string trim $ports]', the deck's instances follow '[string trim $want]'"
    }
    set lef [lsc::slurp $root/cells/$cell/$cell.lef]
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $lef -> cw ch]} { error "cells/$cell/$cell.lef: no SIZE" }
    set kit $::env(PDK_ROOT)/$::env(PDK)/libs.tech/combined/sky130.lib.spice
    if {![file exists $kit]} { error "no model library $kit" }
    file mkdir $dir
    set h [open $dir/head.spice w]
    puts $h "* written by tests/lib_sleep_confirm.tcl: sleep.$corner and corner.$corner (spec/limits.txt), LEF size"
    puts $h ".param vdd=$vdd vs=$vs vnb=$vnb vpb=$vpb cw=$cw ch=$ch"
    puts $h ".lib $kit $sec\n.temp $temp\n.include $pex"
    close $h
    set h [open $dir/$cell.spice w]; puts -nonewline $h $deck; close $h
    set here [pwd]
    cd $dir
    set st [catch {exec ngspice -n -b $cell.spice > $cell.log 2> $cell.err} err]
    cd $here
    set e [lsc::slurp $dir/$cell.err]
    set bad [lsearch -all -inline -regexp [split $e \n] {(?i)error|abort|singular|not found|unknown|failed}]
    # ngspice notes gmin stepping where the sweep passes a latch's fold; a
    # stepping that failed and found nothing is an error line above
    set bad [lsearch -all -inline -not -regexp $bad {stepping failed}]
    if {$st || [llength $bad]} { error "ngspice on $cell: [expr {[llength $bad] ? [lindex $bad 0] : [lindex [split $err \n] 0]}] (see $dir/$cell.err)" }
    set out {}
    foreach l [split [lsc::slurp $dir/$cell.log] \n] {
        if {[regexp {^(\w+) = (\S+)$} $l -> n v]} { dict set out $n $v }
    }
    return $out
}

# the bench: list of dicts cell state when power_W level_V want
proc lsc::bench {root corner work} {
    variable cases
    lassign [lsc::sleep_point $root $corner] vs vnb vpb
    set hi [lsc::limit $root func.high_level]; set lo [lsc::limit $root func.low_level]
    set recs {}
    dict for {cell sts} $cases {
        set v [lsc::run_deck $root $corner $cell $work/$cell]
        foreach {k want} [list vpwr $vs vnb $vnb vpb $vpb] {
            if {![dict exists $v $k]} { error "$cell: the deck printed no $k" }
            if {abs([dict get $v $k] - $want) > 1e-9} { error "$cell: the deck's $k is [dict get $v $k] V, not $want V (sleep.$corner)" }
        }
        foreach {st when lv want} $sts {
            foreach n [list p_$st $lv] { if {![dict exists $v $n] || ![string is double -strict [dict get $v $n]]} { error "$cell state $st: no value of $n" } }
            set p [dict get $v p_$st]; set q [dict get $v $lv]
            if {($want && $q < $hi*$vs) || (!$want && $q > $lo*$vs)} {
                error [format "%s state %s: %s is %.4g V, not a %d (SPEC.md 5.4: a 1 >= %s VPWR, a 0 <= %s VPWR)" $cell $st $lv $q $want $hi $lo]
            }
            if {!($p > 0)} { error "$cell state $st: power $p W is not positive" }
            lappend recs [dict create cell $cell state $st when $when power_W $p level_V $q want $want]
        }
    }
    return $recs
}

# ---------------------------------------------------------------- the Liberty
# dict: unit (W per leakage unit), nom_voltage, vmap (name -> V), cells
# (cell -> {when value ...}, the cell_leakage_power under "")
proc lsc::read_lib {text} {
    regsub -all {/\*.*?\*/} $text "" text
    set r [dict create vmap {} cells {}]
    if {![regexp {leakage_power_unit\s*:\s*"?1\s*(\w+)"?\s*;} $text -> u]} { error "no leakage_power_unit" }
    set scale [dict create W 1.0 mW 1e-3 uW 1e-6 nW 1e-9 pW 1e-12 fW 1e-15]
    if {![dict exists $scale $u]} { error "leakage_power_unit 1$u: unknown unit" }
    dict set r unit [dict get $scale $u]
    if {![regexp {\mnom_voltage\s*:\s*(\S+?)\s*;} $text -> nv]} { error "no nom_voltage" }
    dict set r nom_voltage $nv
    foreach {m n v} [regexp -all -inline {voltage_map\s*\(\s*"?(\w+)"?\s*,\s*([^)\s]+)\s*\)} $text] { dict set r vmap $n $v }
    # cell groups by brace depth
    set i 0
    while {[regexp -indices -start $i {cell\s*\(\s*"?(\w+)"?\s*\)\s*\{} $text m nm]} {
        set cell [string range $text {*}$nm]
        set depth 0
        for {set j [lindex $m 1]} {$j < [string length $text]} {incr j} {
            set ch [string index $text $j]
            if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { if {[incr depth -1] == 0} break }
        }
        set g [string range $text [lindex $m 1] $j]
        set lk {}
        foreach {x w v} [regexp -all -inline {leakage_power\s*\(\s*\)\s*\{\s*when\s*:\s*"([^"]*)"\s*;\s*value\s*:\s*(\S+?)\s*;\s*\}} $g] {
            dict lappend lk $w $v
        }
        if {[regexp {cell_leakage_power\s*:\s*(\S+?)\s*;} $g -> c]} { dict lappend lk "" $c }
        dict set r cells $cell $lk
        set i $j
    }
    return $r
}

# ---------------------------------------------------------------- the verdict
# recs: the bench's records; lib: lsc::read_lib's dict; point {vs vnb vpb}.
# Returns {PASS|FAIL lines}, the last line the reason.
proc lsc::judge {recs lib point} {
    variable tol
    lassign $point vs vnb vpb
    set lines {}; set fails {}
    foreach {what got want} [list nom_voltage [dict get $lib nom_voltage] $vs \
            "voltage_map VPWR" [expr {[dict exists $lib vmap VPWR] ? [dict get $lib vmap VPWR] : "none"}] $vs \
            "voltage_map VGND" [expr {[dict exists $lib vmap VGND] ? [dict get $lib vmap VGND] : "none"}] 0 \
            "voltage_map VNB"  [expr {[dict exists $lib vmap VNB] ? [dict get $lib vmap VNB] : "none"}] $vnb \
            "voltage_map VPB"  [expr {[dict exists $lib vmap VPB] ? [dict get $lib vmap VPB] : "none"}] $vpb] {
        if {![string is double -strict $got] || abs($got - $want) > 1e-9} { lappend fails "$what is $got, not $want V (the sleep point)" }
    }
    set n 0
    set bycell {}
    foreach r $recs {
        dict with r {}
        set b $power_W
        if {![dict exists $lib cells $cell]} { lappend fails "no cell $cell in the Liberty"; continue }
        set lk [dict get $lib cells $cell]
        if {![dict exists $lk $when]} { lappend fails "$cell has no leakage_power when \"$when\" (state $state)"; continue }
        set vs_ [dict get $lk $when]
        if {[llength $vs_] != 1} { lappend fails "$cell has [llength $vs_] leakage_power groups when \"$when\""; continue }
        set l [expr {[lindex $vs_ 0] * [dict get $lib unit]}]
        incr n
        set rel [expr {$l/$b - 1}]
        set line [format "%s %s (%s): Liberty %.5g W, bench %.5g W, %+.2f %%" $cell $state $when $l $b [expr {100*$rel}]]
        if {abs($rel) > $tol} { lappend fails "$line: off by more than [expr {100*$tol}] %" }
        lappend lines $line
        dict lappend bycell $cell [list $state $l $b]
    }
    # the states of a cell against each other: the difference too
    dict for {cell sts} $bycell {
        for {set i 0} {$i < [llength $sts]} {incr i} {
            for {set j [expr {$i+1}]} {$j < [llength $sts]} {incr j} {
                lassign [lindex $sts $i] si li bi; lassign [lindex $sts $j] sj lj bj
                set dl [expr {$lj - $li}]; set db [expr {$bj - $bi}]
                set m [expr {max($bi, $bj)}]
                set line [format "%s %s - %s: Liberty %+.4g W, bench %+.4g W (%.2f %% of the larger state apart)" $cell $sj $si $dl $db [expr {100*abs($dl-$db)/$m}]]
                if {abs($dl - $db) > $tol*$m} { lappend fails "$line: the states' difference off by more than [expr {100*$tol}] % of the larger (states swapped?)" }
                lappend lines $line
            }
        }
    }
    if {$n == 0 && ![llength $fails]} { lappend fails "compared nothing" }
    if {[llength $fails]} { return [list FAIL [concat $lines [list "[llength $fails] failed: [join $fails {; }]"]]] }
    return [list PASS [concat $lines [list "$n leakage states of [dict size $bycell] cells within [expr {100*$tol}] % of the bench (SPEC.md 8.9), their differences too; the Liberty's voltage_map is the sleep point $vs, $vnb, $vpb V"]]]
}

# bench records to and from their file
proc lsc::format_recs {recs} {
    set t ""
    foreach r $recs {
        dict with r {}
        append t [format "state %s %s when %s power_W %.10g level_V %.6g want %d\n" $cell $state $when $power_W $level_V $want]
    }
    return $t
}
proc lsc::parse_recs {text} {
    set recs {}
    foreach l [split $text \n] {
        if {![string match "state *" $l]} continue
        if {![regexp {^state (\S+) (\S+) when (\S+) power_W (\S+) level_V (\S+) want ([01])$} $l -> c s w p q want]
            || ![string is double -strict $p] || ![string is double -strict $q]} { error "not a state line: $l" }
        lappend recs [dict create cell $c state $s when $w power_W $p level_V $q want $want]
    }
    return $recs
}

# ---------------------------------------------------------------- main
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $argv mode root corner a b
    set root [file normalize $root]
    if {$mode eq "bench" && [llength $argv] == 5} {
        if {[catch {
            set t0 [clock milliseconds]
            set recs [lsc::bench $root $corner [file normalize $a]]
            set secs [expr {([clock milliseconds]-$t0)/1000.0}]
        } err]} { puts "FAIL bench: $err"; exit 1 }
        set h [open $b.tmp w]
        puts $h "# tests/lib_sleep_confirm.tcl bench at the sleep point of $corner: [join [lsc::sleep_point $root $corner] ,] V (VPWR_sleep, VNB, VPB)"
        puts -nonewline $h [lsc::format_recs $recs]
        close $h
        file rename -force $b.tmp $b
        puts "PASS bench: [llength $recs] states ([format %.1f $secs] s)"
        exit 0
    }
    if {$mode eq "check" && [llength $argv] == 5} {
        if {[catch {
            set bt [lsc::slurp $b]
            set recs [lsc::parse_recs $bt]
            if {![llength $recs]} { error "[file tail $b] holds no state: the bench measured nothing" }
            # the bench was run at this corner's sleep point as it is now
            set pt [join [lsc::sleep_point $root $corner] ,]
            if {![regexp -line {^# .* at the sleep point of (\S+): (\S+) V } $bt -> bc bp]} { error "[file tail $b] does not say where it was measured" }
            if {$bc ne $corner || $bp ne $pt} { error "[file tail $b] was measured at the sleep point of $bc, $bp V; sleep.$corner is $pt V" }
            set lib [lsc::read_lib [lsc::slurp $a]]
            set lsc::tol [lsc::limit $root libsleep.leakage_rel_tol]
            lassign [lsc::judge $recs $lib [lsc::sleep_point $root $corner]] v lines
        } err]} { puts "FAIL $err"; exit 1 }
        foreach l [lrange $lines 0 end-1] { puts $l }
        puts "$v [lindex $lines end]"
        exit [expr {$v eq "PASS" ? 0 : 1}]
    }
    puts stderr "usage: tclsh tests/lib_sleep_confirm.tcl bench <root> <corner> <work> <out> | check <root> <corner> <lib> <bench out>"
    exit 2
}
