# sleep_seq.tcl -- damage cases of the sleep entry/exit gate (SPEC.md 8.8,
# checks sleep_seq_<corner>, bias/sleepseq.tcl): the slice's PEX netlist is
# copied and one flop's slave keeper overpowered, so that the bit it holds
# is lost at the sleep point; the gate must fail naming that bit, and pass
# the twin loaded less.
#
# The fault.  At the sleep point (tt: VPWR 0.35 V, VNB -0.2 V, VPB 0.35 V)
# the keeper's pull-up (an hvt pfet with 0.35 V on its gate) gives well
# under a nanoampere.  A leak from the keeper node R to the isolated pwell
# (VNB; a leaky n+/pwell junction) overpowers it: R falls below 0 V during
# the bias ramp.  The slave's storage node S follows R through the feedback
# transmission gate, which is nearly off at 0.35 V: slowly.  The wake
# decides: when S is below the slave loop's switching point as VPWR comes
# back, the slave resolves to 0 during the supply ramp (Q1 falls in the
# `supply up` part; the wake read is 0).  A series resistance in the
# keeper's supply contact does nothing at the sleep point (1 MOhm: S at wake
# 0.144 V with or without it) and acts at the wake instead (100 MOhm with a
# 240 MOhm leak loses the bit at wake with S at 0.157 V), so the cases load
# the keeper by the leak alone.
#
# Measured at the sleep point of SPEC.md 8.8 (tt: VPWR 0.35 V, VNB -0.2 V,
# VPB 0.35 V; F1 of the slice, Q1 held 1 in pattern 0101, this bench's dwell
# of 500 ns), the wake read of Q1 against the leak (MOhm):
#    70 lost    85 lost   100 lost   105 lost   110 kept   120 kept
#   140 kept   160 lost   200 kept   300 kept
# Between ~100 and ~200 MOhm the slave resolves at the wake from near its
# balance point and the outcome alternates with the leak (at the earlier
# provisional point, VNB -0.4 V, the band was 195 .. 210 MOhm): no case sits
# there.  The past case (70 MOhm) and its twin (300 MOhm) sit outside it;
# `measure` reads S at wake from a probe run (below) for the record.
# In DC the keeper node is overpowered up to about 1 GOhm (1 GOhm: R at
# 0.16 V at the dwell's end and falling; 10 GOhm: R holds 0.354 V): the
# twin's flop, too, loses its bit at the sleep point, only later than this
# transient's dwell.  A loss that slow is the DC retention gate's to find
# (SPEC.md 8.7), not this bench's.
#
# Cost: the copy simulates the edited netlist at tt only (two runs) and one
# probe run per case: 43 CPU s, 32 s on 2 cores for the pair.
#
# Not here yet (the gate's other kinds): a held 0 lost at the sleep point
# (the keeper node pulled up, e.g. a leak to VPB), a flop that holds but no
# longer shifts or captures after the wake, the ss corner.
namespace eval damage::ss {
    variable pex build/macro/pex/oxb_cfg_tile.pex.spice
}
# the copy gets the slice's PEX netlist (edited) and the layouts its well
# diodes are sized from, and no sleep_seq result: only the edited netlist's
# runs at tt are simulated
damage::group sleep_seq [list \
    what "the slice's PEX netlist (seed) with one flop's slave keeper overpowered; bias/sleepseq.tcl run on it at tt" \
    seed [list $damage::ss::pex build/macro/mag/oxb_cfg_tile.mag build/mag/oxb__sedfxtp_1.mag build/mag/oxb__tapvb_1.mag]]

# The slave keeper of the flop driving output `out` (Q0..Q3) in the slice's
# flat netlist text: out's drivers share one gate (SB); the other pfet on SB
# is the keeper inverter's pull-up, driving the keeper node (R, the level of
# Q) from VPWR.  Its VPWR terminal goes through rs (Ohm, 0: none); rleak
# (Ohm, 0: none) joins the keeper node to VNB (a leaky n+/pwell junction).
# Returns {text description}.
proc damage::ss::keeper_text {t out rs rleak} {
    set lines [split $t \n]
    set devs {}
    set i 0
    foreach l $lines {
        if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(\S+)} $l -> d g s m]} { lappend devs [list $i $d $g $s $m] }
        incr i
    }
    set net {x {regsub {\.t\d+$} $x ""}}
    set sb {}
    foreach dv $devs {
        lassign $dv i d g s m
        if {[apply $net $d] eq $out || [apply $net $s] eq $out} { lappend sb [apply $net $g] }
    }
    set sb [lsort -unique $sb]
    if {[llength $sb] != 1} { error "$out's drivers have gates '$sb', want one" }
    set extra {}; set np 0; set knode ""
    foreach dv $devs {
        lassign $dv i d g s m
        if {[apply $net $g] ne $sb || [apply $net $d] eq $out || [apply $net $s] eq $out || ![string match *pfet* $m]} continue
        incr np
        if {[apply $net $s] eq "VPWR"} { set sup $s; set knode $d; set pos 3 } elseif {[apply $net $d] eq "VPWR"} { set sup $d; set knode $s; set pos 1 } else {
            error "keeper pfet on line [expr {$i+1}] has no VPWR terminal"
        }
        if {$rs > 0} {
            set fl [regexp -inline -all {\S+} [lindex $lines $i]]
            lset fl $pos kp_damage_$np
            lset lines $i [join $fl " "]
            lappend extra "R_damage_rs$np kp_damage_$np $sup $rs"
        }
    }
    if {$np != 1} { error "$np keeper pfets on $out's SB ($sb), want one" }
    if {$rleak > 0} { lappend extra "R_damage_leak $knode VNB $rleak" }
    # the slave's storage node S: the gate of SB's drivers (a terminal of it)
    set snode {}
    foreach dv $devs {
        lassign $dv i d g s m
        if {[apply $net $d] eq $sb || [apply $net $s] eq $sb} { lappend snode $g }
    }
    if {[llength [lsort -unique [lmap x $snode {apply $net $x}]]] != 1} { error "SB ($sb) has drivers with gates '$snode', want one net" }
    set t [join $lines \n]
    set k [string last "\n.ends" $t]
    if {$k < 0} { error "no .ends" }
    return [list [string replace $t $k $k "\n[join $extra \n]\n"] "keeper of $out: node $knode (SB $sb, S [lindex $snode 0]), pull-up supply series $rs Ohm, leak to VNB $rleak Ohm" $knode [lindex $snode 0]]
}

# The case's edit in the copy: the slice's netlist edited; every sleep_seq
# result removed (the netlist is a seed, "old": make would not run them
# again by itself)
proc damage::ss::keeper {out rs rleak} {
    variable pex
    damage::keep $pex
    foreach r [glob -nocomplain [damage::path build/bias/sleepseq/*/*/seq.txt]] { file delete $r }
    lassign [damage::ss::keeper_text [damage::slurp [damage::path $pex]] $out $rs $rleak] t desc
    damage::spit [damage::path $pex] $t
    damage::say "sleep_seq $desc"
}

# Where the case sits: the slave's storage node S of the edited flop at the
# moment VPWR starts back up (the end of the sleep window's `bias out`
# part), as a part of VPWR then: the wake decides on it.  One run of the
# bench itself (bias/sleepseq.tcl, the pattern that holds a 1 in `out`) in
# the copy, in a folder of its own, with two measures added to its deck;
# written to build/bias/sleepseq/probe/<out>_<corner>/probe.txt.
proc damage::ss::probe {out corner} {
    variable pex
    lassign [damage::ss::keeper_text [damage::slurp [damage::path $pex]] $out 0 0] - - knode snode
    set tag ${out}_$corner
    set dir build/bias/sleepseq/probe/$tag
    file mkdir [damage::path $dir]
    file delete [damage::path $dir/probe.txt]
    set h [open [damage::path $dir/probe.tcl] w]
    puts $h [string map [list @OUT@ $out @CORNER@ $corner @S@ $snode @K@ $knode @DIR@ $dir @PEX@ $pex] {
set root [pwd]
foreach f {char/corners.tcl char/cellinfo.tcl char/spice.tcl bias/wells.tcl bias/sleepseq.tcl} { source $root/$f }
set out @OUT@; set corner @CORNER@
# the first pattern holding a 1 in out
set k [string index $out 1]
set pat ""
foreach p $sleepseq::patterns { if {[string index $p $k]} { set pat $p; break } }
if {$pat eq ""} { error "no pattern holds a 1 in $out" }
# the bench's deck with the probes added: v(S), v(keeper node) and VPWR
# where its part 5 (supply up) starts
rename oxb::ngspice oxb::ngspice_bench
proc oxb::ngspice {deck log} {
    set h [open $deck]; set d [read $h]; close $h
    if {![regexp -line {^meas tran p5_\w+_max max \S+ from=(\S+)} $d -> t5]} { error "no part 5 in $deck" }
    set m "meas tran s_wake find v(xdut.@S@) at=$t5
meas tran k_wake find v(xdut.@K@) at=$t5
meas tran v_wake find v(VPWRX) at=$t5
"
    set i [string first "
wrdata " $d]
    set d [string replace $d $i $i "
$m"]
    set h [open $deck w]; puts -nonewline $h $d; close $h
    oxb::ngspice_bench $deck $log
}
set dir $root/@DIR@
sleepseq::run $root $corner $pat $root/@PEX@ $dir
set h [open $dir/seq.log]; set log [read $h]; close $h
foreach v {s_wake k_wake v_wake} {
    if {![regexp -line "^$v\\s*=\\s*(\\S+)" $log -> x]} { error "no $v in $dir/seq.log" }
    set $v $x
}
set h [open $dir/probe.txt w]
puts $h [format "$out $corner pattern $pat: slave node S at wake %.3f x VPWR (%.4f V; keeper node %.4f V; VPWR %.4f V)" \
    [expr {$s_wake / $v_wake}] $s_wake $k_wake $v_wake]
close $h
}]
    close $h
    damage::run tclsh $dir/probe.tcl
}

# ---- the pair of SPEC.md 11 fault.sleep_keeper (its first case): F1 (Q1)
# of the slice at tt, a leak from its slave keeper node to VNB.
damage::pair sleep_keeper_weak {
    group sleep_seq gate "sleep entry and exit (SPEC.md 8.8)" kind "slave keeper overpowered: held 1 lost at the sleep point"
    limit "Q never crosses hold.mid_rail x VPWR in the sleep window; Q0..Q3 read the pattern at wake"
    measure {build/bias/sleepseq/probe/Q1_tt_025C_1v80/probe.txt {at wake (\S+) x VPWR}}
} {
    value "F1 (Q1) of the slice, 300 MOhm from its slave keeper node to VNB: S at wake 0.98 x VPWR, the bit kept"
    edit {damage::ss::keeper Q1 0 3.0e8; damage::ss::probe Q1 tt_025C_1v80}
    near {0.98 0.05}
    expect {sleep_seq_tt_025C_1v80 {}}
} {
    value "F1 (Q1) of the slice, 70 MOhm from its slave keeper node to VNB: S at wake -0.03 x VPWR, the bit lost"
    edit {damage::ss::keeper Q1 0 7.0e7; damage::ss::probe Q1 tt_025C_1v80}
    near {-0.03 0.05}
    expect {sleep_seq_tt_025C_1v80 {failing pattern 0101 \(1 of 2\): .*pattern 0101, [a-z ]+: Q1 held 1 reached .* x VPWR.*pattern 0101, wake \(after the sleep window\): Q1 = \S+ V, must be 1}}
}
