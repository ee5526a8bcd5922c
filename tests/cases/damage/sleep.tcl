# sleep.tcl -- damage cases of the sleep gates (SPEC.md 8.7, 8.8).
#
# sleep_point_<corner> judges the sleep points of spec/limits.txt against the
# rules: VPWR_sleep = the worst retention voltage of reports/retention.txt
# plus retention.margin (on the retention.step grid), (VNB, VPB) the lowest
# of the plane, for ours (sleep.<corner>) and for the kit (ksleep.<corner>).
# Its plane files are seeds (build/sleep/plane_<corner>.txt, measured at the
# unedited points), so each case costs the judge alone.  A case moves one
# corner's point by one step of the rule's grid (retention.step for the
# supply, plane.step for the bias), the other corners untouched (they must
# pass); the twin inside is the point the rules give, untouched.
#
# retention_<corner> judges every mismatch sample at the sleep supply less
# retention.margin.  The case puts tt's VPWR_sleep 25 mV below the worst
# sample's retention voltage (SPEC.md 8.7's margin and 25 mV below the
# rule), so that the gate judges 75 mV below it; every flop's run at tt is
# made again in the copy (~8 CPU s each).  Not one step below: a sample's
# retention voltage from `make retention` is not reproducible to one
# retention.step (oxb__sdfxtp_2 sample 77 at tt: not held at 0.29 V in the
# report's session, held at 0.27 V solved alone; ngspice's op carries its
# start over from the op before it in a session), so a case one step past
# would not sit where it says.
set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
source $root/tcl/spec.tcl
namespace eval damage::sl {}
set corners [lmap id [::spec::ids sleep.*] {string range $id 6 end}]
set flops [exec tclsh $root/bias/leak.tcl -flops $root]
damage::group sleep_point [list \
    what "the sleep points' judge over this run's planes (seeds); one point of spec/limits.txt moved" \
    seed [lmap c $corners {string cat build/sleep/plane_ $c .txt}]]
damage::group sleep_retention [list \
    what "the retention gate at tt_025C_1v80 over this run's netlists and results (seeds); tt's sleep supply moved, every flop's run there made again" \
    seed [concat [lmap f $flops {string cat build/ext/ $f /pex.spice}] [lmap f $flops {string cat build/mag/ $f .mag}] \
              [lmap f [concat $flops sky130_fd_sc_hd__sdfxtp_1] {string cat build/sleep/ret/tt_025C_1v80/ $f .txt}] \
              build/kitext/sky130_fd_sc_hd__sdfxtp_1/pex.spice build/kitext/sky130_fd_sc_hd__edfxtp_1/pex.spice]]
set flops_ours $flops
set step [::spec::value retention.step]
unset corners

# the value of a point of spec/limits.txt in the copy, moved: which 0 (VPWR),
# 1 (VNB) or 2 (VPB); by d volts (VPB follows VPWR when which is 0)
proc damage::sl::move {id which d} {
    set f spec/limits.txt
    set t [damage::slurp [damage::path $f]]
    if {![regexp -line "^([string map {. \\.} $id]\\s+=\\s+)(\\S+)(.*)$" $t line head val tail]} { error "no $id in $f" }
    set v [split $val ,]
    if {$which == 0} {
        lset v 0 [format %.2f [expr {[lindex $v 0] + $d}]]
        lset v 2 [format %.2f [expr {[lindex $v 2] + $d}]]
    } else {
        lset v $which [format %.2f [expr {[lindex $v $which] + $d}]]
    }
    damage::replace $f $line "$head[join $v ,]$tail"
    damage::say "sleep: $id $val -> [join $v ,]"
}
# the sleep point's VNB one plane.step off the grid's lowest: toward zero
# when it is below zero, else below it
proc damage::sl::vnb_off {id} {
    set t [damage::slurp [damage::path spec/limits.txt]]
    regexp -line "^[string map {. \\.} $id]\\s+=\\s+(\\S+)" $t -> val
    set step 0.1
    regexp -line {^plane\.step\s+=\s+(\S+)} $t -> step
    damage::sl::move $id 1 [expr {[lindex [split $val ,] 1] < 0 ? $step : -$step}]
}
# tt's sleep supply one retention.step lower, and every flop of ours' run
# there made again (their results are seeds, which make never remakes: the
# edit runs bias/retention.tcl itself, as mk/sleep.mk would; the kit sleeps
# at ksleep: untouched)
proc damage::sl::supply_low {flops} {
    set t [damage::slurp [damage::path spec/limits.txt]]
    regexp -line {^retention\.margin\s+=\s+(\S+)} $t -> margin
    damage::sl::move sleep.tt_025C_1v80 0 [expr {-$margin - 0.025}]
    file delete -force [damage::path build/results/retention_tt_025C_1v80.res]
    foreach f $flops {
        set r build/sleep/ret/tt_025C_1v80/$f.txt
        damage::writes $r
        file delete -force [damage::path $r]
        damage::run tclsh bias/retention.tcl gate . tt_025C_1v80 $f $r
    }
}

# a pair of the sleep points' judge: the point of spec id at corner moved by
# edit (past: that corner's judge fails for the reason) or left as the rules
# give it (inside: every corner's judge passes; the past case moves only its
# corner, so the others' verdicts stay the inside twin's)
proc damage::sl::point_pair {name corner gate kind limit value edit reason} {
    set others [lmap c [lmap id [::spec::ids sleep.*] {string range $id 6 end}] {expr {$c eq $corner ? [continue] : [list sleep_point_$c {}]}}]
    damage::pair $name [list group sleep_point gate $gate kind $kind limit $limit] \
        [list value "the point as the rules give it (unedited)" edit {} expect [concat [list sleep_point_$corner {}] {*}$others]] \
        [list value $value edit $edit expect [list sleep_point_$corner $reason]]
}
set rule "VPWR_sleep = worst retention voltage + retention.margin (SPEC.md 8.7, 8.8)"
damage::sl::point_pair sleep_supply_tt_low tt_025C_1v80 "sleep supply = worst retention voltage + margin" "tt's VPWR_sleep, below" $rule \
    "sleep.tt_025C_1v80's VPWR_sleep (and its VPB) one retention.step lower" [list damage::sl::move sleep.tt_025C_1v80 0 -$step] \
    {VPWR_sleep of sleep\.tt_025C_1v80 is \S+ V; the worst retention voltage}
damage::sl::point_pair sleep_supply_ss_high ss_100C_1v60 "sleep supply = worst retention voltage + margin" "ss's VPWR_sleep, above" $rule \
    "sleep.ss_100C_1v60's VPWR_sleep (and its VPB) one retention.step higher: not the lowest the rule allows" [list damage::sl::move sleep.ss_100C_1v60 0 $step] \
    {VPWR_sleep of sleep\.ss_100C_1v60 is \S+ V; the worst retention voltage}
damage::sl::point_pair sleep_kit_supply_tt_low tt_025C_1v80 "the kit sleeps at its own best supply" "the kit's VPWR_sleep at tt, below" \
    "kit VPWR_sleep = its worst retention voltage + retention.margin (SPEC.md 8.8)" \
    "ksleep.tt_025C_1v80's VPWR_sleep (and its VPB) one retention.step lower" [list damage::sl::move ksleep.tt_025C_1v80 0 -$step] \
    {VPWR_sleep of ksleep\.tt_025C_1v80 is \S+ V; the kit flop's worst retention voltage}
damage::sl::point_pair sleep_bias_tt tt_025C_1v80 "sleep bias = the plane's lowest" "tt's VNB, one grid step off" \
    "(VNB, VPB) the lowest of the plane.step grid at VPWR_sleep (SPEC.md 8.8)" \
    "sleep.tt_025C_1v80's VNB one plane.step off the plane's lowest" {damage::sl::vnb_off sleep.tt_025C_1v80} \
    {the bias of sleep\.tt_025C_1v80 is VNB \S+ V, VPB \S+ V \(\S+ W a bit\); the grid's lowest}
unset rule

damage::pair sleep_supply_low [list \
    group sleep_retention gate "every mismatch sample holds at the sleep supply less the margin" kind "tt's VPWR_sleep, below" \
    limit "every sample held at VPWR_sleep - retention.margin (SPEC.md 8.7)"] [list \
    value "sleep.tt_025C_1v80 as committed: judged at the worst sample's retention voltage" edit {} \
    expect {retention_tt_025C_1v80 {}}] [list \
    value "sleep.tt_025C_1v80 25 mV below the worst sample's retention voltage: judged 75 mV below it" \
    edit [list damage::sl::supply_low $flops_ours] \
    expect {retention_tt_025C_1v80 {[1-9][0-9]* of [0-9]+ samples lost}}]
unset flops flops_ours step
