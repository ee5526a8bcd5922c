# bias_leak.tcl -- damage cases of the VPWR leakage gate (SPEC.md 8.6,
# leak_monotonic_<corner>, leak.rises <= 0): I(VPWR) of every flop of ours and
# the slice must fall at every step of bias.gate_offsets.
#
# The case: a leak inside one flop's PEX netlist (a copy: the seed of this
# run's build in the group's copy), a resistor from VPWR to VNB.  Its current
# (VDD + offset)/R grows by step/R at every step of the offset, in both stored
# states of that flop; it is sized from the falls of the unedited run (this
# run's leak file, seeded) so that the step with the smallest fall per volt rises by
# a small margin (past) or still falls by that margin (inside), every other
# step of every series still falling.  The flop and the step it must name are
# those of the unedited run (oxb__sdfxtp_1, state 0, 0.15 -> 0.2 V at tt and
# at ss); the edit stops with a harness error when that run puts the smallest
# fall elsewhere or could not leave every other step falling.
#
# Being seeds (make -o), the edited netlist remakes nothing by itself: each
# edit removes the leak run's result of its corner so that it runs again.
namespace eval damage::lk {
    variable flop oxb__sdfxtp_1
    # the margin each twin sits off the limit, a part of the smallest fall
    variable margin 0.03
    # the step the unedited run's falls put the rise on: state, from, to
    variable expect {0 0.15 0.2}
    # the unedited run's I(VPWR) of the flop per corner, read once
    variable ref {}
}
set cells [lsort [glob -tails -directory [file join [file dirname [file normalize [info script]]] .. .. .. cells] oxb__*]]
set flops [exec tclsh [file join [file dirname [file normalize [info script]]] .. .. .. bias leak.tcl] -flops \
    [file join [file dirname [file normalize [info script]]] .. .. ..]]
# one group (copy) per corner, so that the corners run side by side; the
# unedited run is this run's own leak file, a seed too
foreach corner {tt_025C_1v80 ss_100C_1v60} {
    damage::group bias_leak_$corner [list \
        what "the leak run at $corner over this run's PEX netlists and layouts (seeds), one flop's PEX netlist edited; sized from this run's leak file (a seed)" \
        seed [concat build/bias/leak_$corner.txt [lmap f $flops {string cat build/ext/ $f /pex.spice}] \
                  build/kitext/sky130_fd_sc_hd__sdfxtp_1/pex.spice build/kitext/sky130_fd_sc_hd__edfxtp_1/pex.spice \
                  build/macro/pex/oxb_cfg_tile.pex.spice build/macro/mag/oxb_cfg_tile.mag \
                  [lmap c $cells {string cat build/mag/ $c .mag}]]]
}
unset cells flops

# the conductance (S) that makes the smallest fall per volt of the flop's
# I(VPWR) at corner a rise by margin m (m > 0) or a fall by -m (m < 0)
proc damage::lk::conductance {corner m} {
    variable flop; variable ref; variable expect; variable margin
    if {![dict exists $ref $corner]} {
        set f [damage::path build/bias/leak_$corner.txt]
        if {![file exists $f]} { error "no leak file of the unedited run at $corner (build/bias/leak_$corner.txt, a seed)" }
        namespace eval :: [list source [damage::path bias/leak.tcl]]
        namespace eval :: [list source [damage::path tcl/spec.tcl]]
        spec::load [damage::path spec]
        set offs [split [spec::value bias.gate_offsets] ,]
        set ser [oxb::leak::series [oxb::leak::parse [damage::slurp $f]] i_vpwr_pA]
        # per step and state: the fall per volt (A/V)
        set steps {}
        foreach q {0 1} {
            set v [oxb::leak::at [dict get $ser "$flop oxb_pex $corner $q"] $offs]
            for {set k 0} {$k+1 < [llength $v]} {incr k} {
                set dv [expr {[lindex $offs $k+1] - [lindex $offs $k]}]
                lappend steps [list [expr {([lindex $v $k] - [lindex $v $k+1])*1e-12/$dv}] $q [lindex $offs $k] [lindex $offs $k+1]]
            }
        }
        set steps [lsort -real -index 0 $steps]
        dict set ref $corner $steps
    }
    set steps [dict get $ref $corner]
    lassign [lindex $steps 0] g1 q a b
    set g2 [lindex $steps 1 0]
    if {[list $q $a $b] ne $expect} {
        error "the unedited run's smallest fall of $flop at $corner is state $q $a->$b V, not state [lindex $expect 0] [lindex $expect 1]->[lindex $expect 2] V: the case expects the latter"
    }
    if {$g1 <= 0} { error "$flop state $q $a->$b V does not fall in the unedited run" }
    if {$g2 <= $g1*(1 + $margin)} { error "the second smallest fall ($g2 A/V) is within the margin of the smallest ($g1 A/V): not exactly one step would rise" }
    damage::say "bias_leak: $flop at $corner: smallest fall per volt $g1 A/V (state $q $a->$b V), next $g2 A/V; conductance [expr {$g1*(1+$m)}] S"
    return [expr {$g1*(1 + $m)}]
}
# the edit: a resistor VPWR-VNB inside the flop's PEX netlist; the leak run of
# the corner made again
proc damage::lk::leak {corner m} {
    variable flop
    set g [damage::lk::conductance $corner $m]
    set f build/ext/$flop/pex.spice
    damage::replace $f "\n.ends" [format "\nRdamage_leak VPWR VNB %.6g\n.ends" [expr {1.0/$g}]]
    foreach x [list build/results/bias_leak_$corner.res build/bias/leak_$corner.txt] { file delete -force [damage::path $x] }
}

foreach {corner} {tt_025C_1v80 ss_100C_1v60} {
    damage::pair leak_rise_$corner [list \
        group bias_leak_$corner gate "VPWR leakage falls with reverse offset" kind "a flop's VPWR current at one step of bias.gate_offsets" \
        limit "leak.rises <= 0 (SPEC.md 8.6)"] [list \
        value "a resistor VPWR-VNB inside oxb__sdfxtp_1's PEX netlist adding 0.97 x the smallest fall of its I(VPWR) (state 0, 0.15 -> 0.2 V, unedited run) per step: it still falls" \
        edit [list damage::lk::leak $corner -$damage::lk::margin] \
        expect [list leak_monotonic_$corner {}]] [list \
        value "the resistor adding 1.03 x that fall per step: that step alone rises" \
        edit [list damage::lk::leak $corner $damage::lk::margin] \
        expect [list leak_monotonic_$corner {: 1 rises of I\(VPWR\) \(limit leak\.rises <= 0, SPEC\.md 8\.6\) in \d+ series [^:]*: oxb__sdfxtp_1 state 0 0\.15->0\.2 V: \S+ -> \S+ pA \(build/bias/monotonic_}]]
}
