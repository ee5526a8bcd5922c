# ngspice.tcl -- damage cases: a simulator run that dies is reported as such
# by the bench's check, naming the run and ngspice's error (char/ngrun.tcl),
# never as wrong values.  The slice's 101101 shift bench (macro/tile_shift.tcl,
# macro/bench.tcl) and a cell's function bench (char/functest.tcl) on
# oxb__inv_1; and, each killed, the bias benches: the leak run
# (bias/leak.tcl, check bias_leak_<corner>), the held-bit run (bias/hold.tcl,
# bias_hold_<corner>), the retention gate (bias/retention.tcl,
# retention_<corner>) and the offset sweep's run (bias/sweep.tcl, on the fake
# flops of its self-test, bias_sweep_selftest).  (char/compare_seq.tcl has no
# check of its own that runs it: tests/ngrun_unit.tcl kills its ngspice.)
# The netlists are this run's (seeds) and are edited in the copy:
#   abort  a line appended that makes ngspice abort (an instance of a
#          subcircuit that does not exist); twin: a comment line appended
#   empty  the netlist emptied: the bench names the netlist
#   killed a .control block appended that kills the ngspice running it
#          (SIGKILL, as a time limit or the kernel's OOM killer would)
namespace eval damage::ng {
    variable tile build/macro/pex/oxb_cfg_tile.pex.spice
    variable inv  build/ext/oxb__inv_1/pex.spice
}
# a line appended to a netlist of the copy
proc damage::ng::append_line {file line} {
    damage::keep $file
    damage::spit [damage::path $file] "[damage::slurp [damage::path $file]]$line\n"
}
proc damage::ng::empty {file} {
    damage::keep $file
    damage::spit [damage::path $file] ""
}
# a script in the copy that kills the nearest ancestor process named
# ngspice (the one whose `shell` command runs it), and the netlist's
# .control block that runs it
proc damage::ng::kill_from {file} {
    damage::ng::append_line $file ".control\nshell sh [damage::ng::kill_script]\n.endc"
}
# the kill script in the copy; returns its path
proc damage::ng::kill_script {} {
    set k build/damage_ngspice_kill.sh
    file mkdir [file dirname [damage::path $k]]
    damage::spit [damage::path $k] {#!/bin/sh
p=$PPID; n=0
while [ "$p" -gt 1 ] && [ $n -lt 4 ]; do
  if [ "$(cat /proc/$p/comm)" = ngspice ]; then kill -9 "$p"; exit 0; fi
  p=$(awk '{print $4}' /proc/$p/stat); n=$((n+1))
done
exit 1
}
    return [damage::path $k]
}

damage::group ngspice {
    what "this run's slice and oxb__inv_1 PEX netlists (seeds) edited so that ngspice dies; the shift and function benches in the copy"
    seed {build/macro/pex/oxb_cfg_tile.pex.spice build/ext/oxb__inv_1/pex.spice}
}
damage::pair ng_shift_abort {
    group ngspice gate "101101 shift bench" kind "dead simulator: ngspice aborts" limit "a failed ngspice run fails the bench, named with ngspice's error"
} {
    value "a comment line appended to the slice's PEX netlist"
    edit {damage::ng::append_line $::damage::ng::tile "* a comment, appended"}
    expect {tile.shift_tt_025C_1v80 {}}
} {
    value "an instance of a subcircuit that does not exist appended to the slice's PEX netlist"
    edit {damage::ng::append_line $::damage::ng::tile "Xdead VPWR VGND no_such_subckt"}
    expect {tile.shift_tt_025C_1v80 {^FAIL .*: ngspice failed \(shift_tt_025C_1v80\.spice\): Error: unknown subckt: xdead vpwr vgnd no_such_subckt}}
}
damage::case ng_shift_empty_past {
    group ngspice side past gate "101101 shift bench" kind "dead simulator: empty netlist" limit "a failed ngspice run fails the bench, named with ngspice's error"
    value "the slice's PEX netlist emptied"
    edit {damage::ng::empty $::damage::ng::tile}
    expect {tile.shift_tt_025C_1v80 {^FAIL .*: netlist \S+/oxb_cfg_tile\.pex\.spice is empty}}
}
damage::pair ng_func_abort {
    group ngspice gate "cell function bench" kind "dead simulator: ngspice aborts" limit "a failed ngspice run fails the bench, named with ngspice's error"
} {
    value "a comment line appended to oxb__inv_1's PEX netlist"
    edit {damage::ng::append_line $::damage::ng::inv "* a comment, appended"}
    expect {oxb__inv_1.sim_tt_025C_1v80 {}}
} {
    value "an instance of a subcircuit that does not exist appended to oxb__inv_1's PEX netlist"
    edit {damage::ng::append_line $::damage::ng::inv "Xdead VPWR VGND no_such_subckt"}
    expect {oxb__inv_1.sim_tt_025C_1v80 {^FAIL .*: ngspice failed \(func_tt_025C_1v80\.spice\): Error: unknown subckt: xdead vpwr vgnd no_such_subckt}}
}
damage::case ng_func_empty_past {
    group ngspice side past gate "cell function bench" kind "dead simulator: empty netlist" limit "a failed ngspice run fails the bench, named with ngspice's error"
    value "oxb__inv_1's PEX netlist emptied"
    edit {damage::ng::empty $::damage::ng::inv}
    expect {oxb__inv_1.sim_tt_025C_1v80 {^FAIL .*: netlist \S+/pex\.spice is empty}}
}
damage::case ng_func_killed_past {
    group ngspice side past gate "cell function bench" kind "dead simulator: ngspice killed" limit "a killed ngspice run fails the bench, named as killed"
    value "a .control block appended to oxb__inv_1's PEX netlist that kills its ngspice (SIGKILL)"
    edit {damage::ng::kill_from $::damage::ng::inv}
    expect {oxb__inv_1.sim_tt_025C_1v80 {^FAIL .*: ngspice was killed \(func_tt_025C_1v80\.spice\): SIGKILL}}
}

# ---- the bias benches, each with its ngspice killed (the leak and hold
# cases in the groups of their other damage cases, tests/cases/damage/
# bias_leak.tcl and bias_hold.tcl; their seeds are this run's netlists and
# results)
damage::case ng_leak_killed_past {
    group bias_leak_tt_025C_1v80 side past gate "leak run (bias/leak.tcl)" kind "dead simulator: ngspice killed"
    limit "a killed ngspice run fails the check, named with its deck and signal"
    value "a .control block appended to oxb__sdfxtp_1's PEX netlist that kills its ngspice (SIGKILL) as the session loads it"
    edit {damage::ng::kill_from build/ext/oxb__sdfxtp_1/pex.spice}
    expect {bias_leak_tt_025C_1v80 {^FAIL .*: FAIL tt_025C_1v80: ngspice was killed \(leak\.spice\): SIGKILL \(kill signal\) \(see \S+/leak\.log\.err\)}}
}
damage::case ng_hold_killed_past {
    group bias_hold side past gate "held-bit run (bias/hold.tcl)" kind "dead simulator: ngspice killed"
    limit "a killed ngspice run fails the check, named with its deck and signal"
    value "a .control block appended to oxb__sdfxtp_1's PEX netlist that kills its ngspice (SIGKILL)"
    edit {damage::ng::kill_from build/ext/oxb__sdfxtp_1/pex.spice}
    expect {bias_hold_tt_025C_1v80 {^FAIL .*: failing oxb__sdfxtp_1 \(1 of \d+ netlists\): 1 run errors: oxb__sdfxtp_1: ngspice was killed \(hold\.spice\): SIGKILL \(kill signal\): oxb__sdfxtp_1 at tt_025C_1v80, deck \S+/tt_025C_1v80/oxb__sdfxtp_1/hold\.spice}}
}
# the retention gate at tt over this run's netlists, layouts and results
# (seeds, as tests/cases/damage/sleep.tcl's group sleep_retention; that
# file is read after this one)
set root [file normalize [file join [file dirname [file normalize [info script]]] .. .. ..]]
set flops [exec tclsh $root/bias/leak.tcl -flops $root]
damage::group ngspice_retention [list \
    what "the retention gate at tt_025C_1v80 over this run's netlists and results (seeds); one flop's PEX netlist edited so that its ngspice is killed, its gate run again" \
    seed [concat [lmap f $flops {string cat build/ext/ $f /pex.spice}] [lmap f $flops {string cat build/mag/ $f .mag}] \
              [lmap f [concat $flops sky130_fd_sc_hd__sdfxtp_1] {string cat build/sleep/ret/tt_025C_1v80/ $f .txt}] \
              build/kitext/sky130_fd_sc_hd__sdfxtp_1/pex.spice build/kitext/sky130_fd_sc_hd__edfxtp_1/pex.spice]]
unset root flops
# the retention results are seeds (make never remakes them): the edit runs
# the flop's gate itself, as mk/sleep.mk would, its log where the judge reads it
proc damage::ng::ret_gate {flop} {
    set r build/sleep/ret/tt_025C_1v80/$flop.txt
    damage::writes $r
    file delete -force [damage::path $r] [damage::path build/results/retention_tt_025C_1v80.res]
    damage::run sh -c "tclsh bias/retention.tcl gate . tt_025C_1v80 $flop $r >[file rootname $r].log 2>&1; true"
}
damage::case ng_retention_killed_past {
    group ngspice_retention side past gate "retention gate (bias/retention.tcl)" kind "dead simulator: ngspice killed"
    limit "a killed ngspice run fails the check, named with its deck and signal"
    value "a .control block appended to oxb__sdfxtp_1's PEX netlist that kills its ngspice (SIGKILL); its gate at tt run again"
    edit {damage::ng::kill_from build/ext/oxb__sdfxtp_1/pex.spice; damage::ng::ret_gate oxb__sdfxtp_1}
    expect {retention_tt_025C_1v80 {oxb__sdfxtp_1: no result \(oxb__sdfxtp_1\.txt: its run failed: FAIL gate tt_025C_1v80: ngspice was killed \(sigma\d+\.spice\): SIGKILL}}
}
damage::group ngspice_sweep {
    what "the offset sweep's self-test (tests/bias_sweep_selftest.tcl: real ngspice sessions of bias/sweep.tcl on fake flops) edited in the copy"
}
# (no inside twin: the self-test as committed is the check bias_sweep_selftest itself)
damage::case ng_sweep_killed_past {
    group ngspice_sweep side past gate "offset sweep run (bias/sweep.tcl)" kind "dead simulator: ngspice killed"
    limit "a killed ngspice run stops the sweep, named with its deck and signal"
    value "a .control block that kills its ngspice (SIGKILL) in the stuck fake flop's netlist"
    edit {damage::replace tests/bias_sweep_selftest.tcl {R2 Q.n0 VGND 1k\n.ends"} "R2 Q.n0 VGND 1k\\n.ends\\n.control\\nshell sh [damage::ng::kill_script]\\n.endc\""}
    expect {bias_sweep_selftest {FAIL a wrong bit fails the run: error 'sweep tt_025C_1v80: ngspice was killed on \S+/stuck/sweep\.spice: SIGKILL \(kill signal\)}}
}
