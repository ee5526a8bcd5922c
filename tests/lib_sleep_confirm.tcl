# lib_sleep_confirm.tcl -- check lib_sleep_confirm: the leakage of the
# Liberty at the sleep point (SPEC.md 8.8, item view.lib_sleep) against a
# bench of its own, within the leakage tolerance SPEC.md 8.9 gives an
# independent bench (10 %): every cell with a transistor, every state.
#
# Independent: it shares no code with char/liberty_sleep.tcl (nor with what
# that sources: char/, bias/leak.tcl, bias/wells.tcl, tcl/spec.tcl).  It
# reads each cell's own files with parsers of its own: the PEX netlist (the
# port order, whether it has a transistor), the Verilog (inputs, outputs, a
# combinational output's expression, a flop by its `always`), the LEF (the
# size, for the well diodes); the sleep point and the corner from
# spec/limits.txt; the Liberty.  It chooses the states itself (SPEC.md 8.8,
# lsc::states), writes two decks (every cell with no stored state in one
# op, every flop in one DC sweep in which the flop writes its bit itself:
# lsc::deck), runs ngspice, reads the printed values and reads every state's
# output back (SPEC.md 5.4 func.high_level/low_level).
#
#   tclsh tests/lib_sleep_confirm.tcl bench <root> <corner> <work> <out> ?<cell>...?
#       the cells (every cell of cells/ when none is named): writes <out>
#       (a line per cell with its transistor count, one per cell and state)
#       only when each deck ran, printed the sleep point's rails, and each
#       state read back its level
#   tclsh tests/lib_sleep_confirm.tcl check <root> <corner> <lib> <bench out>
#       the verdict: the bench looked at every cell of cells/; the Liberty's
#       voltage_map and nom_voltage are the sleep point; every state of every
#       cell with a transistor measured and in the Liberty (its `when`, as a
#       set of literals), within 10 % of the bench; each cell's
#       cell_leakage_power within 10 % of the mean of the bench's states; the
#       difference between two states of a cell within 10 % of the larger
#       (so states swapped in the Liberty fail whenever they differ by more
#       than 5 %: sedfxtp_1's Q = 0 and Q = 1 differ by ~7 %); a cell with
#       no transistor at 0
#   source tests/lib_sleep_confirm.tcl
#       the procs (tests/lib_sleep_unit.tcl)
# What 10 % catches: a factor 2; a Liberty measured at the nominal supply
# (x 2500) or without the sleep bias (sedfxtp_1 Q = 1 x 2.1, inv_1 A = 0 x 3.9);
# states swapped (a flop's Q = 0 and Q = 1: 7-50 % apart); a header not at
# the sleep point (exact).  Not: values measured at a VPWR 50 mV off (leakage
# +4..6 %: the body junctions, which a supply step hardly moves, carry most
# of it at the sleep point); the SCD = 0 and SCD = 1 states of a scan flop
# swapped (1-3 % apart).
namespace eval lsc {
    # libsleep.leakage_rel_tol (SPEC.md 8.8, as 8.9's leakage 10 %): set
    # from spec/limits.txt by the check (the unit test sets its own)
    variable tol 0.10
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
# the cell as the bench sees it, from its own files: ports (the PEX
# netlist's order), inputs and outputs and, for a combinational cell, each
# output's expression (cells/<cell>/<cell>.v), a flop (an `always` block),
# the count of transistors in the PEX netlist, the LEF size
proc lsc::cellinfo {root cell} {
    set pex $root/build/ext/$cell/pex.spice
    set net [regsub -all {\n\+} [lsc::slurp $pex] " "]
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $net -> ports]} { error "$pex: no .subckt $cell" }
    set ndev [regexp -all -line {^\s*X\S*\s.*\msky130_fd_pr__[np]fet_\w+\M} $net]
    set v [regsub -all {//[^\n]*} [lsc::slurp $root/cells/$cell/$cell.v] ""]
    set ins {}; set outs {}
    foreach {- kind names} [regexp -all -inline {\m(input|output)\M\s+([^;]*);} $v] {
        foreach n [split [string map {, " "} $names]] { if {$n ne ""} { lappend [expr {$kind eq "input" ? "ins" : "outs"}] $n } }
    }
    set assigns {}
    foreach {- o e} [regexp -all -inline {\massign\s+(\w+)\s*=\s*([^;]*);} $v] { dict set assigns $o [string trim $e] }
    set lef [lsc::slurp $root/cells/$cell/$cell.lef]
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $lef -> cw ch]} { error "cells/$cell/$cell.lef: no SIZE" }
    return [dict create ports [string trim $ports] ndev $ndev ins $ins outs $outs assigns $assigns \
                flop [regexp {\malways\M} $v] cw $cw ch $ch]
}
# a combinational output's level for input levels vals (dict pin -> 0/1):
# the Verilog expression (~ & | ?: and 1'b0/1'b1) evaluated by Tcl's expr
proc lsc::eval_out {expr vals} {
    set e [string map {"1'b1" 1 "1'b0" 0 ~ ! & && | ||} $expr]
    set e [regsub -all {\m([A-Za-z_]\w*)\M} $e {$v(\1)}]
    array set v $vals
    return [expr $e]
}
# a `when` in one spelling: its literals sorted ("" for a cell with one state)
proc lsc::norm {when} {
    return [join [lsort [lmap x [split $when &] {string trim $x}]] &]
}
# the states the bench measures (SPEC.md 8.8): a flop's Q = 0 and 1, clock
# stopped low, the other inputs at their isolation levels (CLK 0, SCE 0, DE 0,
# D 0, RESET_B and SET_B 1), SCD 0 and 1 when it has one; a combinational
# cell's every input state; a cell with no input one state.  A list of
# dicts: name, when (lsc::norm), in (pin -> level), out (pin -> level wanted)
proc lsc::states {info} {
    set ins [dict get $info ins]; set outs [dict get $info outs]
    set out {}
    if {[dict get $info flop]} {
        if {$outs ne "Q" || "CLK" ni $ins || "D" ni $ins} { error "a flop with outputs '$outs' and inputs '$ins': not CLK, D -> Q" }
        set iso {CLK 0 SCE 0 DE 0 D 0 RESET_B 1 SET_B 1 SCD 0}
        foreach i $ins { if {![dict exists $iso $i]} { error "flop input $i has no isolation level (SPEC.md 8.8)" } }
        foreach scd [expr {"SCD" in $ins ? {0 1} : {0}}] {
            foreach q {0 1} {
                set lv {}
                foreach i $ins { dict set lv $i [expr {$i eq "SCD" ? $scd : [dict get $iso $i]}] }
                set w [lmap i $ins {expr {[dict get $lv $i] ? $i : "!$i"}}]
                lappend w [expr {$q ? "Q" : "!Q"}]
                lappend out [dict create name q$q[expr {$scd ? "_scd1" : ""}] when [lsc::norm [join $w &]] in $lv out [dict create Q $q]]
            }
        }
        return $out
    }
    set n [llength $ins]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set lv {}; set nm {}
        set j 0
        foreach i $ins { dict set lv $i [expr {($k >> $j) & 1}]; lappend nm [string tolower $i][dict get $lv $i]; incr j }
        set ov {}
        foreach o $outs {
            if {![dict exists $info assigns $o]} { error "output $o has no assign in the Verilog" }
            dict set ov $o [lsc::eval_out [dict get $info assigns $o] $lv]
        }
        set w [lmap i $ins {expr {[dict get $lv $i] ? $i : "!$i"}}]
        lappend out [dict create name [expr {$n ? [join $nm _] : "s"}] when [lsc::norm [join $w &]] in $lv out $ov]
    }
    return $out
}

# Two decks: every cell with no stored state in one (an op), every flop in
# the other (a DC sweep); every state of every cell a copy of its own, with
# its own 0 V sources on VPWR, VNB and VPB (current into the copy) and the
# well diodes of the cell in an array: dnwell under the whole cell, no free
# edge (ps2dn, substrate to VPB); the isolated pwell from y = 1.03 to
# 3.40 um (SPEC.md 2.2), its two long edges against the nwell strips (pw2dn,
# VNB to VPB).  (Two sessions, not one a cell: reading the kit's model
# section costs ~3.8 CPU s a session, more than an op of every copy.)
#   The op: the rails at the sleep point.
#   The flops: the bit is written by the flop itself, not set by .nodeset,
#   at the corner's VDD, then the rails go to the sleep point, as the bank
#   enters sleep: one DC sweep of the variable s moves the inputs and rails
#   through the steps below; each point of a DC sweep starts from the one
#   before, so the latches keep what they took (writing at the sleep supply
#   itself left a latch on its balance point at 0.35 V):
#     s 0..1  DE = 1, D = the bit, CLK = 0 (the master takes it)
#     s 1..3  CLK rises (the slave takes it), falls (the slave holds)
#     s 3..5  the same clock pulse again.  The first op can find a latch
#             that holds (the slave, CLK low) on its balance point, and
#             from there the sweep followed a branch through the first
#             edge that took a 0 with D = 1 (edfxtp_1, Q at 0.79 V at the
#             first op); the second pulse starts from latches at a level
#     s 5..6  DE falls, then D falls: the isolation levels
#     s 6..7  VPWR (and VPB with it) from VDD to VPWR_sleep
#     s 7..8  VNB and VPB to the sleep bias
#   The last point is the leakage.
# Node 0 is the VPWR rail: the extracted VPWR net is a network of ~1 ohm
# resistors, whose currents at 0.35 V from node 0 are rounded to ~1e-16 A
# each, as much as a flop's whole VPWR leakage (with node 0 at VNB, buf_8's
# I(VPWR) came out 8.88e-15 A, 40 x 2^-52 A, against 1.3e-14 A); at 0 V
# nothing is lost.  An input held at 1 (a combinational cell's, RESET_B, SCD
# of the SCD = 1 states) is tied to the VPWR rail, one held at 0 to VGND.
# Each diode is read at its cathode through a 0 V source of its own: the
# kit's diodes have a ~1e-9 ohm anode resistance whose drop a double loses
# beside the anode's voltage.
# items: list of {cell info states}, all flops or none.  Returns {deck
# vectors}: per copy {cell state power-vector {level-vector pin want}...}.
proc lsc::deck {items {step 0.01}} {
    set flop [dict get [lindex $items 0 1] flop]
    set d "* [expr {$flop ? "the flops" : "the cells with no stored state"}] at the sleep point, every state a copy (tests/lib_sleep_confirm.tcl lsc::deck)\n"
    append d ".include head.spice\n.global VSUBS\n"
    if {!$flop} {
        append d ".option gmin=1e-18 abstol=1e-16 reltol=1e-4\n"
        append d "Vg   g 0 {-vs}\nVnb  nb 0 {vnb-vs}\nVb   b 0 {vpb-vs}\nVsub VSUBS g 0\n"
        set ix {}
    } else {
        append d ".option gmin=1e-18 abstol=1e-15\n"
        append d "Vsw s 0 0\n"
        append d "Bg   g 0 V = pwl(v(s), 0,{-vdd}, 6,{-vdd}, 7,{-vs}, 8,{-vs})\n"
        append d "Bnb  nb 0 V = pwl(v(s), 0,{-vdd}, 6,{-vdd}, 7,{-vs}, 8,{vnb-vs})\n"
        append d "Bb   b 0 V = pwl(v(s), 0,0, 7,0, 8,{vpb-vs})\nVsub VSUBS g 0\n"
        append d "Bclk clk g V = pwl(v(s), 0,0, 1,0, 1.5,vdd, 2,vdd, 2.5,0, 3,0, 3.5,vdd, 4,vdd, 4.5,0, 8,0)\n"
        append d "Bde  de g V = pwl(v(s), 0,vdd, 5,vdd, 5.4,0, 8,0)\n"
        append d "Bd1  d1 g V = pwl(v(s), 0,vdd, 5.5,vdd, 5.9,0, 8,0)\n"
        set ix {[n]}
    }
    set vecs {}
    set ctl ""
    set k 0
    foreach it $items {
        lassign $it cell info sts
        if {[dict get $info flop] != $flop} { error "$cell: a flop and a cell with no state in one deck" }
        set ports [dict get $info ports]
        set cw [dict get $info cw]; set ch [dict get $info ch]
        append d "* $cell, ports $ports\n"
        foreach st $sts {
            append d "* copy $k: $cell [dict get $st name] ([dict get $st when])\nVp$k 0 p$k 0\nVn$k nb n$k 0\nVb$k b b$k 0\n"
            set nodes {}
            foreach pt $ports {
                switch -- $pt {
                    VGND { lappend nodes g } VPWR { lappend nodes p$k } VNB { lappend nodes n$k } VPB { lappend nodes b$k }
                    default {
                        if {$flop && $pt eq "CLK"} { lappend nodes clk
                        } elseif {$flop && $pt eq "DE"} { lappend nodes de
                        } elseif {$flop && $pt eq "D"} { lappend nodes [expr {[dict get $st out Q] ? "d1" : "g"}]
                        } elseif {[dict exists $st in $pt]} { lappend nodes [expr {[dict get $st in $pt] ? "0" : "g"}]
                        } elseif {[dict exists $st out $pt]} { lappend nodes o${k}_[string tolower $pt]
                        } else { error "$cell: port $pt is neither a rail nor an input nor an output" }
                    }
                }
            }
            append d "X$k $nodes $cell\n"
            append d "Vdn$k b dn$k 0\nXdn$k VSUBS dn$k sky130_fd_pr__model__parasitic__diode_ps2dn area=[expr {$cw*$ch}] perim=0\n"
            append d "Vpw$k b pw$k 0\nXpw$k nb pw$k sky130_fd_pr__model__parasitic__diode_pw2dn area=[expr {$cw*(3.40-1.03)}] perim=[expr {2*$cw}]\n"
            append ctl "let p_$k = vpwr*i(vp$k)$ix + vnb*i(vn$k)$ix + vpb*i(vb$k)$ix + vpb*i(vdn$k)$ix + (vpb-vnb)*i(vpw$k)$ix\n"
            set lvs {}
            dict for {o want} [dict get $st out] {
                append ctl "let l_${k}_[string tolower $o] = v(o${k}_[string tolower $o])$ix - v(g)$ix\n"
                lappend lvs [list l_${k}_[string tolower $o] $o $want]
            }
            lappend vecs [list $cell [dict get $st name] p_$k $lvs]
            incr k
        }
    }
    append d ".control\nset num_threads=1\nset numdgt=10\n"
    if {$flop} { append d "dc Vsw 0 8 $step\nlet n = length(v(s)) - 1\n" } else { append d "op\n" }
    append d "let vpwr = - v(g)$ix\nlet vnb = v(nb)$ix - v(g)$ix\nlet vpb = v(b)$ix - v(g)$ix\n$ctl"
    append d "print vpwr vnb vpb\n"
    foreach v $vecs { append d "print [lindex $v 2] [join [lmap l [lindex $v 3] {lindex $l 0}]]\n" }
    append d ".endc\n.end\n"
    return [list $d $vecs]
}

# run a deck (name.spice in dir) over the cells' PEX netlists; returns dict
# vector -> value of its prints
proc lsc::run_deck {root corner name deck dir cells} {
    lassign [lsc::sleep_point $root $corner] vs vnb vpb
    lassign [lsc::corner $root $corner] sec temp vdd
    set kit $::env(PDK_ROOT)/$::env(PDK)/libs.tech/combined/sky130.lib.spice
    if {![file exists $kit]} { error "no model library $kit" }
    file mkdir $dir
    set h [open $dir/head.spice w]
    puts $h "* written by tests/lib_sleep_confirm.tcl: sleep.$corner and corner.$corner (spec/limits.txt); the cells' PEX netlists"
    puts $h ".param vdd=$vdd vs=$vs vnb=$vnb vpb=$vpb"
    puts $h ".lib $kit $sec\n.temp $temp"
    foreach c $cells { puts $h ".include $root/build/ext/$c/pex.spice" }
    close $h
    set h [open $dir/$name.spice w]; puts -nonewline $h $deck; close $h
    set here [pwd]
    cd $dir
    set st [catch {exec ngspice -n -b $name.spice > $name.log 2> $name.err} err opts]
    cd $here
    if {$st && [lindex [dict get $opts -errorcode] 0] eq "CHILDKILLED"} {
        error "ngspice on $dir/$name.spice was killed: [lindex [dict get $opts -errorcode] 2] (see $dir/$name.err)"
    }
    set e [lsc::slurp $dir/$name.err]
    set bad [lsearch -all -inline -regexp [split $e \n] {(?i)error|abort|singular|not found|unknown|failed}]
    # ngspice notes gmin stepping where the sweep passes a latch's fold; a
    # stepping that failed and found nothing is an error line above (in the
    # flops' sweep only: the op deck's stepping that failed left no
    # converged point)
    if {[regexp {\ndc Vsw } $deck]} { set bad [lsearch -all -inline -not -regexp $bad {stepping failed}] }
    if {$st || [llength $bad]} { error "ngspice on $dir/$name.spice: [expr {[llength $bad] ? [lindex $bad 0] : [lindex [split $err \n] 0]}] (see $dir/$name.err)" }
    set out {}
    foreach l [split [lsc::slurp $dir/$name.log] \n] {
        if {[regexp {^(\w+) = (\S+)$} $l -> n v]} { dict set out $n $v }
    }
    return $out
}

# The bench over cells: {devices records}: devices, cell -> its transistor
# count (0: nothing run, no record); records, a list of dicts cell state when
# power_W level_V want
proc lsc::bench {root corner work cells {step 0.01}} {
    lassign [lsc::sleep_point $root $corner] vs vnb vpb
    set hi [lsc::limit $root func.high_level]; set lo [lsc::limit $root func.low_level]
    set devs {}; set groups {comb {} flop {}}
    foreach c $cells {
        set info [lsc::cellinfo $root $c]
        dict set devs $c [dict get $info ndev]
        if {[dict get $info ndev] == 0} continue
        dict lappend groups [expr {[dict get $info flop] ? "flop" : "comb"}] [list $c $info [lsc::states $info]]
    }
    set recs {}
    dict for {g items} $groups {
        if {![llength $items]} continue
        lassign [lsc::deck $items $step] deck vecs
        set v [lsc::run_deck $root $corner $g $deck $work [lmap it $items {lindex $it 0}]]
        foreach {k want} [list vpwr $vs vnb $vnb vpb $vpb] {
            if {![dict exists $v $k]} { error "$g deck: it printed no $k" }
            if {abs([dict get $v $k] - $want) > 1e-9} { error "$g deck: its $k is [dict get $v $k] V, not $want V (sleep.$corner)" }
        }
        foreach vec $vecs {
            lassign $vec cell nm pv lvs
            if {![dict exists $v $pv] || ![string is double -strict [dict get $v $pv]]} { error "$cell state $nm: no value of $pv" }
            set p [dict get $v $pv]
            set lq ""; set lw ""
            foreach l $lvs {
                lassign $l vn o want
                if {![dict exists $v $vn] || ![string is double -strict [dict get $v $vn]]} { error "$cell state $nm: no value of $vn" }
                set q [dict get $v $vn]
                if {($want && $q < $hi*$vs) || (!$want && $q > $lo*$vs)} {
                    error [format "%s state %s: %s is %.4g V, not a %d (SPEC.md 5.4: a 1 >= %s VPWR, a 0 <= %s VPWR)" $cell $nm $o $q $want $hi $lo]
                }
                if {$lq eq ""} { set lq $q; set lw $want }
            }
            if {!($p > 0)} { error "$cell state $nm: power $p W is not positive" }
            if {$lq eq ""} { set lq 0; set lw 0 }
            set when [lindex [lmap it $items {expr {[lindex $it 0] eq $cell ? [lmap st [lindex $it 2] {expr {[dict get $st name] eq $nm ? [dict get $st when] : [continue]}}] : [continue]}}] 0 0]
            lappend recs [dict create cell $cell state $nm when $when power_W $p level_V $lq want $lw]
        }
    }
    return [list $devs $recs]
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
# recs: the bench's records; lib: lsc::read_lib's dict; point {vs vnb vpb};
# cells: the cells the bench looked at (cell -> its transistor count; {}: the
# cells of recs only).  Every state of a cell the bench measured is in the
# Liberty and every Liberty state of it was measured (a `when` compared as
# its set of literals); a cell with no transistor leaks 0 in the Liberty; a
# Liberty cell the bench did not look at fails.  Returns {PASS|FAIL lines},
# the last line the reason.
proc lsc::judge {recs lib point {cells {}}} {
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
    set seen {}
    foreach r $recs {
        dict with r {}
        set b $power_W
        dict set seen $cell [lsc::norm $when] 1
        if {![dict exists $lib cells $cell]} { lappend fails "no cell $cell in the Liberty"; continue }
        # the Liberty's states of the cell by their literals ("" for
        # cell_leakage_power: a cell of one state)
        set lk {}
        dict for {w vl} [dict get $lib cells $cell] { foreach x $vl { dict lappend lk [lsc::norm $w] $x } }
        set key [lsc::norm $when]
        if {$key eq "" && [dict size [dict get $lib cells $cell]] > 1} { lappend fails "$cell: the bench measured one state, the Liberty has leakage_power groups"; continue }
        if {![dict exists $lk $key]} { lappend fails "$cell has no leakage_power when \"$when\" (state $state)"; continue }
        set vs_ [dict get $lk $key]
        if {[llength $vs_] != 1} { lappend fails "$cell has [llength $vs_] leakage_power groups when \"$when\""; continue }
        set l [expr {[lindex $vs_ 0] * [dict get $lib unit]}]
        incr n
        set rel [expr {$l/$b - 1}]
        set line [format "%s %s (%s): Liberty %.5g W, bench %.5g W, %+.2f %%" $cell $state [expr {$when eq "" ? "-" : $when}] $l $b [expr {100*$rel}]]
        if {abs($rel) > $tol} { lappend fails "$line: off by more than [expr {100*$tol}] %" }
        lappend lines $line
        dict lappend bycell $cell [list $state $l $b]
    }
    # every Liberty state of a measured cell measured; cells not measured
    dict for {cell lk} [dict get $lib cells] {
        if {[dict exists $seen $cell]} {
            dict for {w vl} $lk {
                if {$w eq "" && [dict size $lk] > 1} continue
                if {![dict exists $seen $cell [lsc::norm $w]]} { lappend fails "$cell: the Liberty's state when \"$w\" was not measured by the bench" }
            }
        } elseif {[dict exists $cells $cell] && [dict get $cells $cell] == 0} {
            # no transistor: no state, nothing leaks
            if {[dict size $lk] != 1 || ![dict exists $lk ""] || [lindex [dict get $lk ""] 0] != 0} {
                lappend fails "$cell has no transistor, the Liberty gives it leakage [join [dict values $lk] {, }]"
            }
        } elseif {[dict size $cells]} {
            lappend fails "$cell is in the Liberty, the bench did not look at it"
        }
    }
    dict for {cell nd} $cells {
        if {![dict exists $lib cells $cell]} { lappend fails "no cell $cell in the Liberty" }
        if {$nd > 0 && ![dict exists $seen $cell]} { lappend fails "$cell has $nd transistors, the bench measured no state of it" }
    }
    # the states of a cell against each other: the difference too; and the
    # cell's cell_leakage_power against the mean of the bench's states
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
        if {[llength $sts] > 1 && [dict exists $lib cells $cell ""]} {
            set c [expr {[lindex [dict get $lib cells $cell ""] 0] * [dict get $lib unit]}]
            set mb 0.0; foreach x $sts { set mb [expr {$mb + [lindex $x 2]}] }
            set mb [expr {$mb/[llength $sts]}]
            set rel [expr {$c/$mb - 1}]
            set line [format "%s cell_leakage_power: Liberty %.5g W, mean of the bench's %d states %.5g W, %+.2f %%" $cell $c [llength $sts] $mb [expr {100*$rel}]]
            if {abs($rel) > $tol} { lappend fails "$line: off by more than [expr {100*$tol}] %" }
            lappend lines $line
        }
    }
    if {$n == 0 && ![llength $fails]} { lappend fails "compared nothing" }
    if {[llength $fails]} { return [list FAIL [concat $lines [list "[llength $fails] failed: [join $fails {; }]"]]] }
    set none [llength [lmap {c nd} $cells {expr {$nd == 0 ? $c : [continue]}}]]
    return [list PASS [concat $lines [list "$n leakage states of [dict size $bycell] cells within [expr {100*$tol}] % of the bench (SPEC.md 8.9), their differences and each cell's mean too[expr {$none ? "; $none cells with no transistor at 0" : ""}]; the Liberty's voltage_map is the sleep point $vs, $vnb, $vpb V"]]]
}

# bench records to and from their file: "cell <name> devices <n>" for every
# cell the bench looked at, "state ..." for every state measured (when "-":
# a cell of one state)
proc lsc::format_recs {recs {cells {}}} {
    set t ""
    dict for {c nd} $cells { append t "cell $c devices $nd\n" }
    foreach r $recs {
        dict with r {}
        append t [format "state %s %s when %s power_W %.10g level_V %.6g want %d\n" $cell $state [expr {$when eq "" ? "-" : $when}] $power_W $level_V $want]
    }
    return $t
}
proc lsc::parse_recs {text} {
    set recs {}
    foreach l [split $text \n] {
        if {![string match "state *" $l]} continue
        if {![regexp {^state (\S+) (\S+) when (\S+) power_W (\S+) level_V (\S+) want ([01])$} $l -> c s w p q want]
            || ![string is double -strict $p] || ![string is double -strict $q]} { error "not a state line: $l" }
        lappend recs [dict create cell $c state $s when [expr {$w eq "-" ? "" : $w}] power_W $p level_V $q want $want]
    }
    return $recs
}
proc lsc::parse_cells {text} {
    set cells {}
    foreach l [split $text \n] {
        if {![string match "cell *" $l]} continue
        if {![regexp {^cell (\S+) devices (\d+)$} $l -> c nd]} { error "not a cell line: $l" }
        dict set cells $c $nd
    }
    return $cells
}

# ---------------------------------------------------------------- main
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $argv mode root corner a b
    set root [file normalize $root]
    if {$mode eq "bench" && [llength $argv] >= 5} {
        set work [file normalize $a]
        set only [lrange $argv 5 end]
        if {[catch {
            set t0 [clock milliseconds]
            set cells [expr {[llength $only] ? $only : [lsort [glob -tails -directory $root/cells -type d oxb__*]]}]
            lassign [lsc::bench $root $corner $work $cells] cd recs
            set secs [expr {([clock milliseconds]-$t0)/1000.0}]
        } err]} { puts "FAIL bench: $err"; exit 1 }
        set h [open $b.tmp w]
        puts $h "# tests/lib_sleep_confirm.tcl bench at the sleep point of $corner: [join [lsc::sleep_point $root $corner] ,] V (VPWR_sleep, VNB, VPB)"
        puts -nonewline $h [lsc::format_recs $recs $cd]
        close $h
        file rename -force $b.tmp $b
        puts "PASS bench: [llength $recs] states of [llength $cells] cells ([format %.1f $secs] s)"
        exit 0
    }
    if {$mode eq "merge" && [llength $argv] >= 4} {
        # tclsh tests/lib_sleep_confirm.tcl merge <root> <corner> <out> <cell bench files>...
        set out $a
        if {[catch {
            set pt [join [lsc::sleep_point $root $corner] ,]
            set t "# tests/lib_sleep_confirm.tcl bench at the sleep point of $corner: $pt V (VPWR_sleep, VNB, VPB)\n"
            foreach f [lrange $argv 4 end] {
                set x [lsc::slurp $f]
                if {![regexp -line {^# .* at the sleep point of (\S+): (\S+) V } $x -> bc bp] || $bc ne $corner || $bp ne $pt} {
                    error "[file tail $f] was not measured at the sleep point of $corner ($pt V)"
                }
                if {![llength [lsc::parse_cells $x]]} { error "[file tail $f] names no cell" }
                append t [join [lsearch -all -inline -regexp [split $x \n] {^(cell|state) }] \n] \n
            }
        } err]} { puts "FAIL merge: $err"; exit 1 }
        set h [open $out.tmp w]; puts -nonewline $h $t; close $h
        file rename -force $out.tmp $out
        puts "PASS merge: [llength [lrange $argv 4 end]] cells"
        exit 0
    }
    if {$mode eq "check" && [llength $argv] == 5} {
        if {[catch {
            set bt [lsc::slurp $b]
            set recs [lsc::parse_recs $bt]
            set cells [lsc::parse_cells $bt]
            if {![llength $recs]} { error "[file tail $b] holds no state: the bench measured nothing" }
            # the bench looked at every cell of the library
            foreach d [glob -tails -directory $root/cells -type d oxb__*] {
                if {![dict exists $cells $d]} { error "[file tail $b] has no line of cell $d: the bench did not look at it" }
            }
            # the bench was run at this corner's sleep point as it is now
            set pt [join [lsc::sleep_point $root $corner] ,]
            if {![regexp -line {^# .* at the sleep point of (\S+): (\S+) V } $bt -> bc bp]} { error "[file tail $b] does not say where it was measured" }
            if {$bc ne $corner || $bp ne $pt} { error "[file tail $b] was measured at the sleep point of $bc, $bp V; sleep.$corner is $pt V" }
            set lib [lsc::read_lib [lsc::slurp $a]]
            set lsc::tol [lsc::limit $root libsleep.leakage_rel_tol]
            lassign [lsc::judge $recs $lib [lsc::sleep_point $root $corner] $cells] v lines
        } err]} { puts "FAIL $err"; exit 1 }
        foreach l [lrange $lines 0 end-1] { puts $l }
        puts "$v [lindex $lines end]"
        exit [expr {$v eq "PASS" ? 0 : 1}]
    }
    puts stderr "usage: tclsh tests/lib_sleep_confirm.tcl bench <root> <corner> <work> <out> ?<cell>...? | merge <root> <corner> <out> <cell bench files>... | check <root> <corner> <lib> <bench out>"
    exit 2
}
