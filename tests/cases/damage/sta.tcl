# sta.tcl -- damage cases of the P&R block's static timing: the spec test of
# what OpenSTA used (pnr_sta_spec, SPEC.md 7.2/7.3) and the zero-violation
# gate (pnr_sta_<corner>, SPEC.md 7.4).
#
# One copy: the routed block (5_finish.odb), its netlist, both corners'
# Liberty and the cells' LEF (pnr/config.tcl lists them) are seeds of this
# run's build, never rebuilt there; the copy extracts (OpenRCX) and times
# (OpenSTA) only.  Each case edits the SDC or pnr/config.tcl, which are
# prerequisites of the extraction or the timing, so only those run again.
#
# Each pair: the twin writes the specification's value (SPEC.md through
# tcl/spec.tcl) and must pass; the case one step past it must fail for that
# value, named with its section.
source [file join [file dirname [file normalize [info script]]] .. .. .. tcl spec.tcl]
set cells [lsort [glob -tails -directory [file join [file dirname [file normalize [info script]]] .. .. .. cells] oxb__*]]
set corners {tt_025C_1v80 ss_100C_1v60}
damage::group pnr_sta [list \
    what "oxb_block: the routed database, netlist, Liberty (both corners) and LEF seeded; the SDC or the RC pairing edited, OpenRCX and OpenSTA again" \
    prebuild {build/results/pnr_sta_ss_100C_1v60.res} \
    seed [concat build/pnr/5_finish.odb build/pnr/oxb_block.sta.v [lmap c $corners {string cat build/lib/oxbiasscan__ $c .lib}] \
              [lmap c $cells {string cat build/lef/ $c .lef}]]]
unset cells corners

# ---- the zero-violation gate: one output's delay raised so that its setup
# slack at ss is just under / just over zero (1 ps), from the slack the
# undisturbed copy measured (the group's prebuild times ss; read once).  These
# cases come first: later cases time damaged copies.
proc damage::sta_output_slack {port corner target} {
    variable stabase
    if {![info exists stabase($port,$corner)]} {
        set log [damage::path build/pnr/sta/$corner.log]
        if {![file exists $log]} { error "no STA log of the undisturbed copy at $corner" }
        if {![regexp -line "^sta slack $port setup (\\S+) hold" [damage::slurp $log] -> s] || ![string is double -strict $s]} {
            error "no setup slack of $port in build/pnr/sta/$corner.log"
        }
        set stabase($port,$corner) $s
    }
    set s $stabase($port,$corner)
    if {![regexp -line {^set_output_delay (\S+) -clock ck } [damage::slurp [damage::path pnr/oxb_block.sdc]] -> od]} {
        error "no set_output_delay line in pnr/oxb_block.sdc"
    }
    set nd [format %.6f [expr {$od + $s - $target}]]
    damage::keep pnr/oxb_block.sdc
    set t [damage::slurp [damage::path pnr/oxb_block.sdc]]
    damage::spit [damage::path pnr/oxb_block.sdc] "$t\nset_output_delay $nd -clock ck \[get_ports $port\]\n"
    damage::say "sta_output_slack: $port at $corner: setup slack $s ns with output delay $od; set to $nd for $target"
}
damage::pair sta_setup_ss {group pnr_sta gate "zero violations at each corner (pnr_sta_<corner>)"
    kind "setup slack of output q1 at ss" limit "SPEC.md 7.4: zero setup violations"
    measure {build/pnr/sta/ss_100C_1v60.log {^sta worst setup (\S+) hold}}
} {
    value "q1's output delay raised to leave +0.001 ns setup slack at ss"
    edit {damage::sta_output_slack q1 ss_100C_1v60 0.001}
    near {0.001 0.0002}
    expect {pnr_sta_ss_100C_1v60 {}}
} {
    value "q1's output delay raised to leave -0.001 ns setup slack at ss (1 ps past)"
    edit {damage::sta_output_slack q1 ss_100C_1v60 -0.001}
    near {-0.001 0.0002}
    expect {pnr_sta_ss_100C_1v60 {: setup violations 1 \(build/}}
}

# the number that the one SDC line starting with PREFIX gives, set to VALUE
proc damage::sdc_set {prefix value} {
    set f pnr/oxb_block.sdc
    damage::keep $f
    set lines [split [damage::slurp [damage::path $f]] \n]
    set hits [lsearch -all -regexp $lines "^[string map {- \\- . \\. [ \\[ ] \\]} $prefix]\\s"]
    if {[llength $hits] != 1} { error "[llength $hits] lines of $f start with '$prefix', want 1" }
    set i [lindex $hits 0]
    set l [lindex $lines $i]
    set n [string length $prefix]
    if {![regexp -indices -start $n {\S+} $l idx]} { error "no value after '$prefix' in $f" }
    lassign $idx a b
    lset lines $i [string replace $l $a $b $value]
    damage::spit [damage::path $f] [join $lines \n]
    damage::say "sdc_set: '$l' -> '[lindex $lines $i]'"
}

# ---- the spec test: each value STA used, read back, against SPEC.md
# {pair, SDC line prefix (or config), limit id, one step, direction past, what}
set sdc_pairs {
    sta_derate_late   "set_timing_derate -late"  sta.derate_late    0.01 -1 "derate late (cells and nets)"
    sta_max_transition "set_max_transition"      sta.max_transition 0.01 +1 "max_transition on the design"
    sta_clock_period  "create_clock -name ck -period" sta.clock_period 0.01 +1 "clock ck period"
}
foreach {name prefix id step dir what} $sdc_pairs {
    set v [spec::value $id]
    set past [format %.10g [expr {$v + $dir * $step}]]
    set re [string map {. \\.} "$what $past, [spec::section $id]: $v "]
    # the message names the value without its section's extra words
    set re [string map {{ (cells and nets)} {} { on the design} {}} $re]
    damage::pair $name [list group pnr_sta gate "STA used the specification's values (pnr_sta_spec)" \
        kind $what limit "[spec::section $id]: $v"] [list \
        value "$what $v (the specification's value, written again)" \
        edit [list damage::sdc_set $prefix $v] \
        expect {pnr_sta_spec {}}] [list \
        value "$what $past (one step of $step past it)" \
        edit [list damage::sdc_set $prefix $past] \
        expect [list pnr_sta_spec $re]]
}
unset sdc_pairs name prefix id step dir what v past re

# the ss corner's RC rules: pnr/config.tcl pairs the corner with OpenRCX's
# nom rules instead of max (the corner is timed with a lighter SPEF)
set want [spec::value sta.rc.ss_100C_1v60]
damage::pair sta_rc_ss [list group pnr_sta gate "STA used the specification's values (pnr_sta_spec)" \
    kind "RC rules of the ss corner" limit "[spec::section sta.rc.ss_100C_1v60]: ss_100C_1v60 with $want"] [list \
    value "ss_100C_1v60 paired with the $want rules in pnr/config.tcl (written again)" \
    edit [list damage::replace pnr/config.tcl "ss_100C_1v60 $want" "ss_100C_1v60 $want"] \
    expect {pnr_sta_spec {}}] [list \
    value "ss_100C_1v60 paired with the nom rules in pnr/config.tcl" \
    edit [list damage::replace pnr/config.tcl "ss_100C_1v60 $want" "ss_100C_1v60 nom"] \
    expect [list pnr_sta_spec "RC rules rules\\.openrcx\\.sky130A\\.nom\\.calibre, [spec::section sta.rc.ss_100C_1v60]: rules\\.openrcx\\.sky130A\\.$want\\.calibre \\(ss_100C_1v60\\)"]]
unset want
