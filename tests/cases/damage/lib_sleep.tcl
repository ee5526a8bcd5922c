# lib_sleep.tcl -- damage cases of the Liberty at the tt sleep point (SPEC.md
# 8.8, mk/lib_sleep.mk): each edits the committed lib/oxbiasscan__tt_025C_sleep.lib
# in the copy; the regenerated library and the independent bench's results
# are this run's, seeded (no ngspice runs in the copy).  Every case first
# makes the copy's committed file the regenerated one (damage::ls::base), so
# that a run whose sleep Liberty changed (`make`, the sleep point moved)
# edits what it is about to commit, not an older file.
#   lib_sleep_equal    regenerated = committed, leakage 0.5 % (tcl/viewcmp.tcl,
#                      SPEC.md 5.6): the committed sedfxtp_1 Q = 0 leakage set
#                      to the regenerated one x 1.004 / 1.006, and x 0.996 / 0.994;
#                      the reason names the cell and the `when` state
#   lib_sleep_confirm  every state within 10 % of the bench (SPEC.md 8.9): the
#                      committed sedfxtp_1 Q = 1 leakage set to the bench's x
#                      1.09 / 1.11 and x 0.91 / 0.89; its Q = 0 and Q = 1
#                      swapped (they differ by ~7 %: each value stays within
#                      10 %, the difference of the states catches it); VPWR of
#                      the voltage_map 0.01 V off the sleep point
#                      every cell is confirmed: sdfxtp_1's Q = 0 and Q = 1
#                      swapped; its Q = 1 at the bench's x 1.09 / 1.11 and
#                      x 0.91 / 0.89
#   sta_read_sleep     every cell found: the tielo_1 group removed
source [file join [file dirname [file normalize [info script]]] .. .. .. tcl spec.tcl]
damage::group lib_sleep {
    what "the committed sleep Liberty edited; the regenerated one and the confirm bench's results seeded from this run"
    seed {build/lib/oxbiasscan__tt_025C_sleep.lib build/lib_sleep/confirm.txt}
}
namespace eval damage::ls {
    variable lib lib/oxbiasscan__tt_025C_sleep.lib
    variable flop oxb__sedfxtp_1
    # the isolation states the bench measures (tests/lib_sleep_confirm.tcl)
    variable w0 {!CLK&!D&!DE&!SCD&!SCE&!Q}
    variable w1 {!CLK&!D&!DE&!SCD&!SCE&Q}
}
# the copy's committed sleep Liberty = the regenerated one (seeded)
proc damage::ls::base {} {
    variable lib
    damage::keep $lib
    damage::spit [damage::path $lib] [damage::slurp [damage::path build/lib/oxbiasscan__tt_025C_sleep.lib]]
}
# the span and text of the leakage value of state WHEN of CELL in text t
proc damage::ls::value_at {t cell when} {
    lassign [damage::lib_cell $t $cell] i j
    set k [string first "when : \"$when\"; value : " $t $i]
    if {$k < 0 || $k > $j} { error "no leakage_power when \"$when\" in the group of $cell" }
    set from [expr {$k + [string length "when : \"$when\"; value : "]}]
    if {![regexp -start $from -indices $::damage::num $t idx]} { error "no value after when \"$when\"" }
    lassign $idx a b
    return [list $a $b [string range $t $a $b]]
}
# the committed leakage of state WHEN (the Liberty's spelling) of CELL set to
# the bench's (seeded results) state STATE x FACTOR, in nW
proc damage::ls::bench_set {cell state when factor} {
    variable lib
    set b [damage::slurp [damage::path build/lib_sleep/confirm.txt]]
    if {![regexp -line "^state $cell $state when \\S+ power_W (\\S+) " $b -> p]} { error "no state $state of $cell in build/lib_sleep/confirm.txt" }
    damage::keep $lib
    set t [damage::slurp [damage::path $lib]]
    lassign [damage::ls::value_at $t $cell $when] a c old
    set new [format %.6g [expr {$p * 1e9 * $factor}]]
    damage::spit [damage::path $lib] [string replace $t $a $c $new]
    damage::say "ls::bench_set $cell $state: bench $p W, committed $old -> $new nW (x $factor)"
}
# the committed values of CELL's states WA and WB exchanged (swap 1) or
# written again as they are (swap 0)
proc damage::ls::swap {cell wa wb swap} {
    variable lib
    damage::keep $lib
    set t [damage::slurp [damage::path $lib]]
    lassign [damage::ls::value_at $t $cell $wa] a0 c0 v0
    lassign [damage::ls::value_at $t $cell $wb] a1 c1 v1
    if {$swap} { lassign [list $v1 $v0] n0 n1 } else { lassign [list $v0 $v1] n0 n1 }
    # the later span first, so the earlier one's indices hold
    if {$a1 > $a0} { set t [string replace $t $a1 $c1 $n1]; set t [string replace $t $a0 $c0 $n0] } else {
        set t [string replace $t $a0 $c0 $n0]; set t [string replace $t $a1 $c1 $n1] }
    damage::spit [damage::path $lib] $t
    damage::say "ls::swap $cell $swap: \"$wa\" $v0 -> $n0, \"$wb\" $v1 -> $n1 nW"
}
# one cell's group removed from the committed Liberty
proc damage::ls::drop {cell} {
    variable lib
    damage::keep $lib
    set t [damage::slurp [damage::path $lib]]
    lassign [damage::lib_cell $t $cell] i j
    damage::spit [damage::path $lib] [string replace $t $i $j ""]
}

# ---- lib_sleep_equal: leakage 0.5 %, each way
foreach {side in past} {up 1.004 1.006 down 0.996 0.994} {
    damage::pair lib_sleep_equal_$side [list group lib_sleep gate "regenerated sleep Liberty = committed" \
        kind "leakage (sedfxtp_1 Q=0), committed [expr {$side eq "up" ? "above" : "below"}]" limit "0.5 %"] [list \
        value "committed = regenerated x $in" \
        edit "damage::ls::base\n[list damage::lib_set $damage::ls::lib build/lib/oxbiasscan__tt_025C_sleep.lib $damage::ls::flop "value :" $in]" \
        expect {lib_sleep_equal {}}] [list \
        value "committed = regenerated x $past" \
        edit "damage::ls::base\n[list damage::lib_set $damage::ls::lib build/lib/oxbiasscan__tt_025C_sleep.lib $damage::ls::flop "value :" $past]" \
        expect [list lib_sleep_equal "\\(value; .*limit 0\\.5% or 1e-09\\).*$damage::ls::flop when \"[string map {. \\.} $damage::ls::w0]\": committed \\S+ nW, regenerated \\S+ nW, \\S+ apart, 0\\.\[56\]\\d* % of the larger \\(lib\\.leakage_rel_tol 0\\.5 %"]]
}
# ---- lib_sleep_confirm (every state of every cell with a transistor), on two
# flops: Q = 1 within / past 10 % of the bench each way, and Q = 0 and Q = 1
# swapped (sedfxtp_1's differ by ~7 %, so only their difference fails;
# sdfxtp_1's, SCD = 0, by ~32 %, so each state fails too).  Cases
# lib_sleep_confirm_<side> and _swap (sedfxtp_1), lib_sleep_confirm_sdfxtp_<side>
# and _swap_sdfxtp (sdfxtp_1).
foreach {cell pre swap w0 w1 caught} [list \
    oxb__sedfxtp_1 lib_sleep_confirm_ lib_sleep_confirm_swap $damage::ls::w0 $damage::ls::w1 \
        {oxb__sedfxtp_1 q1 - q0: .*states swapped} \
    oxb__sdfxtp_1 lib_sleep_confirm_sdfxtp_ lib_sleep_confirm_swap_sdfxtp {!CLK&!D&!SCD&!SCE&!Q} {!CLK&!D&!SCD&!SCE&Q} \
        {oxb__sdfxtp_1 q0 \(\S+\): Liberty \S+ W, bench \S+ W, \+\S+ %: off by more than 10\S* %; oxb__sdfxtp_1 q1 \(\S+\): Liberty \S+ W, bench \S+ W, -\S+ %: off by more than 10\S* %; oxb__sdfxtp_1 q1 - q0: .*states swapped}] {
    set short [string range $cell 5 end]
    foreach {side in past sign} {up 1.09 1.11 + down 0.91 0.89 -} {
        damage::pair $pre$side [list group lib_sleep gate "sleep Liberty = independent bench" \
            kind "leakage of $short Q=1 [expr {$side eq "up" ? "above" : "below"}] the bench" limit "10 % (SPEC.md 8.9)" \
            measure [list build/lib_sleep/confirm.log "^$cell q1 \\S+ Liberty \\S+ W, bench \\S+ W, (\[-+\]\[\\d.\]+) %"]] [list \
            value "Liberty = bench x $in" \
            edit "damage::ls::base\n[list damage::ls::bench_set $cell q1 $w1 $in]" \
            near [list [expr {($in - 1)*100}] 0.01] \
            expect {lib_sleep_confirm {}}] [list \
            value "Liberty = bench x $past" \
            edit "damage::ls::base\n[list damage::ls::bench_set $cell q1 $w1 $past]" \
            near [list [expr {($past - 1)*100}] 0.01] \
            expect [list lib_sleep_confirm "$cell q1 \\S+ Liberty \\S+ W, bench \\S+ W, \\${sign}11\\.00 %: off by more than 10"]]
    }
    damage::pair $swap [list group lib_sleep gate "sleep Liberty = independent bench" \
        kind "${short}'s stored states swapped" limit "10 % of the bench, each state and their difference (SPEC.md 8.9)"] [list \
        value "${short}'s Q=0 and Q=1 written again as they are" \
        edit "damage::ls::base\n[list damage::ls::swap $cell $w0 $w1 0]" \
        expect {lib_sleep_confirm {}}] [list \
        value "${short}'s Q=0 value under Q=1's when and back" \
        edit "damage::ls::base\n[list damage::ls::swap $cell $w0 $w1 1]" \
        expect [list lib_sleep_confirm $caught]]
}
unset cell pre swap w0 w1 caught short side in past sign
# the voltage_map at the sleep point (spec sleep.tt_025C_1v80), and 0.01 V off it
set vs [lindex [split [spec::value sleep.tt_025C_1v80] ,] 0]
set off [format %.4g [expr {$vs + 0.01}]]
damage::pair lib_sleep_confirm_vpwr [list group lib_sleep gate "sleep Liberty = independent bench" \
    kind "VPWR of the voltage_map" limit "the sleep point, sleep.tt_025C_1v80 ([spec::section sleep.tt_025C_1v80])"] [list \
    value "voltage_map (\"VPWR\", $vs) written again" \
    edit "damage::ls::base\n[list damage::replace $damage::ls::lib "voltage_map (\"VPWR\", $vs);" "voltage_map (\"VPWR\", $vs);"]" \
    expect {lib_sleep_confirm {}}] [list \
    value "voltage_map (\"VPWR\", $off)" \
    edit "damage::ls::base\n[list damage::replace $damage::ls::lib "voltage_map (\"VPWR\", $vs);" "voltage_map (\"VPWR\", $off);"]" \
    expect [list lib_sleep_confirm "voltage_map VPWR is [string map {. \\.} $off], not [string map {. \\.} $vs] V"]]
unset vs off
# ---- sta_read_sleep: every cell found
damage::pair sta_read_sleep_cells {group lib_sleep gate "OpenSTA reads the sleep Liberty with every cell"
    kind "a cell missing" limit "every cell of cells/ read"
} {
    value "every cell's group there"
    edit {damage::ls::base}
    expect {sta_read_sleep {}}
} {
    value "the group of oxb__tielo_1 removed"
    edit {damage::ls::base; damage::ls::drop oxb__tielo_1}
    expect {sta_read_sleep {cell oxb__tielo_1 missing from oxbiasscan__tt_025C_sleep \(read from 0 of 1 Liberty files\)}}
}
