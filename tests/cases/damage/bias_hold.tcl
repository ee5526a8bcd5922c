# bias_hold.tcl -- damage cases of the held-bit gate (SPEC.md 8.6, checks
# bias_hold_<corner>, bias/hold.tcl): a flop's PEX netlist is copied and its
# slave keeper weakened, so that the held 1 is lost when the bodies go to
# hold.offset; the gate must fail naming that flop, state and ramp, and pass
# the twin weakened less.
#
# Why a load as well as a weak keeper: with the clock stopped and the inputs
# at their sleep levels nothing in the flop fights the keeper but leakage
# (pA) and the ramp's coupling through junction and gate capacitance, which
# moves a node by at most that capacitance's share of 0.4 V.  Measured on
# oxb__sdfxtp_1 at tt with the keeper's supplies through 1 MOhm .. 1 TOhm: the
# storage node moved by 0.07 V at most and Q by 0.1 mV in the fast ramp, with
# no flip.  So the planted fault is a keeper that must carry a load: a leak
# from the keeper's node to the isolated pwell (VNB), e.g. a leaky n+/pwell
# junction, whose current grows as VNB goes to -hold.offset; and the keeper
# weakened by series resistance in its pull-up's supply contact (a resistive
# contact).  The held 1 is lost at the reverse offset where the weakened
# keeper no longer holds the node above the slave's switching point.
#
# Where each case sits: the offset at which a held 1 (D = SCD = 1) is lost,
# bodies ramped 0 -> 0.8 V at 0.1 V/us (damage::bh::flip_offset, below; the
# measured value of each case).  The past case loses it before hold.offset
# (0.4 V), inside the ramp; its twin only beyond it.
#
# The copy gets the PEX netlists of the flops it edits and, so that only
# those are simulated again, this run's hold results of every other netlist
# (seeds; each case removes the results of the flops any case edits).
set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
source $root/tcl/spec.tcl
namespace eval damage::bh {
    # the flops every case here edits (their hold results are never seeds)
    variable touched {oxb__sdfxtp_1 oxb__sdfrtp_1}
}
set corners [lmap id [::spec::ids corner.*] {string range $id 7 end}]
set duts {oxb_cfg_tile}
foreach v [glob $root/cells/oxb__*/oxb__*.v] {
    set h [open $v]; set t [read $h]; close $h
    if {[regexp {always\s*@} $t]} { lappend duts [file rootname [file tail $v]] }
}
set seeds [lmap c $damage::bh::touched {string cat build/ext/ $c /pex.spice}]
foreach d [lsort $duts] {
    if {$d in $damage::bh::touched} continue
    foreach k $corners { lappend seeds build/bias/hold/$k/$d/hold.txt }
}
damage::group bias_hold [list \
    what "a flop's PEX netlist (seed) with its slave keeper weakened and loaded; the other netlists' hold results seeded; bias/hold.tcl run on the edited flop, the corner's judge on all" \
    seed $seeds]
unset corners duts seeds v

# The slave keeper: Q's driver gate is SB; the other devices on SB are the
# keeper inverter, whose pfet drives the keeper node from VPWR.  Its VPWR
# terminal goes through rs (Ohm, 0: none); rleak (Ohm, 0: none) joins the
# keeper node to VNB.  Every hold result of a touched flop is removed, so the
# copy simulates it again from its (edited or restored) netlist.
proc damage::bh::keeper {cell rs rleak} {
    set f build/ext/$cell/pex.spice
    damage::keep $f
    foreach c $::damage::bh::touched {
        foreach r [glob -nocomplain [damage::path build/bias/hold/*/$c/hold.txt]] { file delete $r }
    }
    set lines [split [damage::slurp [damage::path $f]] \n]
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
        if {[apply $net $d] eq "Q" || [apply $net $s] eq "Q"} { lappend sb [apply $net $g] }
    }
    set sb [lsort -unique $sb]
    if {[llength $sb] != 1} { error "$cell: Q's drivers have gates '$sb', want one" }
    set extra {}; set np 0; set knode ""
    foreach dv $devs {
        lassign $dv i d g s m
        if {[apply $net $g] ne $sb || [apply $net $d] eq "Q" || [apply $net $s] eq "Q" || ![string match *pfet* $m]} continue
        incr np
        if {[apply $net $s] eq "VPWR"} { set sup $s; set knode $d; set pos 3 } elseif {[apply $net $d] eq "VPWR"} { set sup $d; set knode $s; set pos 1 } else {
            error "$cell: keeper pfet on line [expr {$i+1}] has no VPWR terminal"
        }
        if {$rs > 0} {
            set fl [regexp -inline -all {\S+} [lindex $lines $i]]
            lset fl $pos kp_damage_$np
            lset lines $i [join $fl " "]
            lappend extra "R_damage_rs$np kp_damage_$np $sup $rs"
        }
    }
    if {$np != 1} { error "$cell: $np keeper pfets on SB ($sb), want one" }
    if {$rleak > 0} { lappend extra "R_damage_leak $knode VNB $rleak" }
    set t [join $lines \n]
    set k [string last "\n.ends" $t]
    if {$k < 0} { error "$cell: no .ends in $f" }
    damage::spit [damage::path $f] [string replace $t $k $k "\n[join $extra \n]\n"]
    damage::say "bias_hold keeper $cell: keeper node $knode (SB $sb), pull-up supply series $rs Ohm, leak to VNB $rleak Ohm"
}

# Where the case sits: the reverse offset at which the edited flop loses a
# held 1 (D = SCD = 1, SCE = DE = 0, RESET_B = 1, CLK low), the bodies ramped
# from zero to 0.8 V in 8 us; one ngspice session in the copy, written to
# build/bias/hold/flip/<cell>_<corner>/flip.txt ("lost at X V" or "kept to 0.8 V").
proc damage::bh::flip_offset {cell corner} {
    set tag ${cell}_$corner
    set script [damage::path build/bias/hold/flip/$tag/flip.tcl]
    file mkdir [file dirname $script]
    set h [open $script w]
    puts $h [string map [list @CELL@ $cell @CORNER@ $corner @TAG@ $tag] {
set root [pwd]
source $root/char/corners.tcl; source $root/char/cellinfo.tcl; source $root/char/spice.tcl
set cell @CELL@; set corner @CORNER@
set net $root/build/ext/$cell/pex.spice
set vdd [dict get [oxb::corner $corner] vdd]
set pins [oxb::subckt_pins $net $cell]
set d [oxb::deck_header $corner $net]
append d "XDUT [join [lmap p $pins {expr {$p eq "VNB" ? "VNBX" : ($p eq "VPB" ? "VPBX" : $p)}}]] $cell\n"
set t0 50e-9; set T 8e-6; set top 0.8
append d "VNBX VNBX 0 PWL(0 0 $t0 0 [expr {$t0+$T}] -$top)\nVPBX VPBX 0 PWL(0 $vdd $t0 $vdd [expr {$t0+$T}] [expr {$vdd+$top}])\n"
append d "V_CLK CLK 0 PWL(0 0 1n 0 1.1n $vdd 2n $vdd 2.1n 0)\n"
foreach p $pins {
    switch -- $p { D - SCD - RESET_B { append d "V_$p $p 0 $vdd\n" } SCE - DE { append d "V_$p $p 0 0\n" } }
}
append d [oxb::control]
append d "option reltol=1e-3 chgtol=1e-14\n"
append d [oxb::tran 50e-12 [expr {$t0+$T}] 10e-9]
append d "meas tran q0 find v(Q) at=[expr {$t0-1e-9}]\nmeas tran tx when v(Q)=[expr {$vdd/2}] fall=1\n.endc\n.end\n"
set dir $root/build/bias/hold/flip/@TAG@
set deck $dir/flip.spice
set h [open $deck w]; puts -nonewline $h $d; close $h
cd $dir
oxb::ngspice $deck $dir/flip.log
cd $root
set h [open $dir/flip.log]; set log [read $h]; close $h
if {![regexp -line {^q0\s*=\s*(\S+)} $log -> q0] || $q0 < 0.8*$vdd} { error "$cell at $corner: no held 1 before the ramp ([expr {[info exists q0] ? $q0 : "none"}])" }
if {[regexp -line {^tx\s*=\s*(\S+)} $log -> tx]} {
    set r "$cell $corner: held 1 lost at [format %.3f [expr {($tx - $t0)/$T*$top}]] V"
} else { set r "$cell $corner: held 1 kept to $top V" }
set h [open $dir/flip.txt w]; puts $h $r; close $h
}]
    close $h
    file delete [damage::path build/bias/hold/flip/$tag/flip.txt]
    damage::run tclsh build/bias/hold/flip/$tag/flip.tcl
}

# ---- the pair of SPEC.md 11 fault.bias_hold_weak: oxb__sdfxtp_1 at tt, a
# 1 MOhm leak from the keeper node to VNB, the keeper pull-up's supply
# through 0.575 MOhm (the held 1 is lost at 0.35 V, 0.05 V before
# hold.offset: in the fast ramp's last nanoseconds, and in the slow ramp) or
# 0.52 MOhm (lost only at 0.45 V, 0.05 V past it).  The critical resistance
# (lost at 0.40 V) is about 0.548 MOhm: the cases sit 5 % either side.
damage::pair bias_hold_weak {
    group bias_hold gate "held bit through the bias transition (SPEC.md 8.6)" kind "slave keeper weakened: held 1 lost at a reverse offset"
    limit "hold.offset 0.4 V: Q never crosses hold.mid_rail x VDD"
    measure {build/bias/hold/flip/oxb__sdfxtp_1_tt_025C_1v80/flip.txt {lost at (\S+) V}}
} {
    value "oxb__sdfxtp_1, keeper pull-up supply through 0.52 MOhm, 1 MOhm keeper-node leak to VNB: held 1 lost only at 0.45 V"
    edit {damage::bh::keeper oxb__sdfxtp_1 0.52e6 1e6; damage::bh::flip_offset oxb__sdfxtp_1 tt_025C_1v80}
    near {0.45 0.02}
    expect {bias_hold_tt_025C_1v80 {}}
} {
    value "oxb__sdfxtp_1, keeper pull-up supply through 0.575 MOhm, 1 MOhm keeper-node leak to VNB: held 1 lost at 0.35 V"
    edit {damage::bh::keeper oxb__sdfxtp_1 0.575e6 1e6; damage::bh::flip_offset oxb__sdfxtp_1 tt_025C_1v80}
    near {0.35 0.02}
    expect {bias_hold_tt_025C_1v80 {failing oxb__sdfxtp_1 \(1 of \d+ netlists\): \d+ of \d+ windows crossed 0\.5 x VDD: oxb__sdfxtp_1 Q=1 same \([^)]*\) ramp fast, bias: Q held 1 reached -?[0-9.e-]+ V}}
}

# ---- one flop, one corner: oxb__sdfrtp_1 with a 40 kOhm leak from its keeper
# node to VNB and its keeper untouched.  At ss (1.60 V, 100 C) the keeper is
# weaker: the held 1 is lost at 0.125 V, and bias_hold_ss_100C_1v60 must name
# that flop alone of all the netlists; at tt it is lost only at 0.62 V,
# beyond hold.offset, and bias_hold_tt_025C_1v80 passes.
damage::pair bias_hold_one_corner {
    group bias_hold gate "held bit through the bias transition (SPEC.md 8.6)" kind "one flop fails at one corner, every other netlist passes"
    limit "hold.offset 0.4 V: Q never crosses hold.mid_rail x VDD"
} {
    value "oxb__sdfrtp_1, 40 kOhm keeper-node leak to VNB, at tt: held 1 lost only at 0.62 V"
    edit {damage::bh::keeper oxb__sdfrtp_1 0 40e3; damage::bh::flip_offset oxb__sdfrtp_1 tt_025C_1v80}
    measure {build/bias/hold/flip/oxb__sdfrtp_1_tt_025C_1v80/flip.txt {lost at (\S+) V}}
    near {0.62 0.03}
    expect {bias_hold_tt_025C_1v80 {}}
} {
    value "oxb__sdfrtp_1, 40 kOhm keeper-node leak to VNB, at ss: held 1 lost at 0.125 V"
    edit {damage::bh::keeper oxb__sdfrtp_1 0 40e3; damage::bh::flip_offset oxb__sdfrtp_1 ss_100C_1v60}
    measure {build/bias/hold/flip/oxb__sdfrtp_1_ss_100C_1v60/flip.txt {lost at (\S+) V}}
    near {0.125 0.03}
    expect {bias_hold_ss_100C_1v60 {failing oxb__sdfrtp_1 \(1 of \d+ netlists\): \d+ of \d+ windows crossed 0\.5 x VDD: oxb__sdfrtp_1 Q=1 }}
}
