# ngspice.tcl -- damage cases: a simulator run that dies is reported as such
# by the bench's check, naming the run and ngspice's error (char/ngrun.tcl),
# never as wrong values.  Two benches: the slice's 101101 shift bench
# (macro/tile_shift.tcl, macro/bench.tcl) and a cell's function bench
# (char/functest.tcl) on oxb__inv_1.  The netlists are this run's (seeds) and
# are edited in the copy:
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
    set k build/damage_ngspice_kill.sh
    damage::spit [damage::path $k] {#!/bin/sh
p=$PPID; n=0
while [ "$p" -gt 1 ] && [ $n -lt 4 ]; do
  if [ "$(cat /proc/$p/comm)" = ngspice ]; then kill -9 "$p"; exit 0; fi
  p=$(awk '{print $4}' /proc/$p/stat); n=$((n+1))
done
exit 1
}
    damage::ng::append_line $file ".control\nshell sh [damage::path $k]\n.endc"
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
