# ngrun_unit.tcl -- oxb::ngrun (char/ngrun.tcl), the judge of every bench's
# ngspice run, on every way a run can end: killed, a non-zero exit with an
# error line, an error line with exit 0, nothing printed, the abort oxb::tran
# recovers from, a measure that found nothing, a good run (and oxb::ngrun_exit,
# which judges the process only, on a kill, two non-zero exits, an error line
# with exit 0 and a good run); with a stand-in
# ngspice first on PATH (a shell script that acts out the deck's first line),
# then with the real ngspice on a deck that makes it abort and on a deck
# whose netlist is empty.  And the slice benches' netlist guard (oxm::dut,
# macro/bench.tcl) on an empty and a missing netlist; and char/compare_seq.tcl
# (no check of its own runs it) with a stand-in ngspice that is killed.
#
#   tclsh tests/ngrun_unit.tcl <root> <work dir>
# Prints ok/BAD lines; exit 1 on any BAD.
lassign $argv root work
set root [file normalize $root]
file delete -force $work
file mkdir $work
set work [file normalize $work]
source $root/char/corners.tcl
source $root/char/cellinfo.tcl
source $root/char/spice.tcl
source $root/macro/bench.tcl
set bad 0
proc check {what got want} {
    if {[string match $want $got]} { puts "ok   $what" } else { puts "BAD  $what: got '$got', want '$want'"; incr ::bad }
}
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
# run deck text through oxb::ngrun: "ok <log text>" or "error <message>"
proc run {name text} {
    spit $::work/$name.sp $text
    if {[catch {oxb::ngrun $::work/$name.sp $::work/$name.log} r]} { return "error $r" }
    return "ok [string trim $r]"
}

# ---- a stand-in ngspice: the deck's first line says what it does
set fake $work/bin
file mkdir $fake
spit $fake/ngspice {#!/bin/sh
# -n -b deck
deck=$3
case "$(head -1 "$deck")" in
  killed)   echo "x = 1"; kill -9 $$ ;;
  exit1)    echo "Circuit: * t"; echo "Error: unknown subckt: x1 a b nosuch" >&2; echo "    Simulation interrupted due to error!" >&2; exit 1 ;;
  exit1quiet) echo "x = 1"; exit 3 ;;
  errline)  echo "x = 1"; echo "Warning: Eta0 is negative." >&2; echo "Error: no such vector v(q)" >&2; exit 0 ;;
  silent)   exit 0 ;;
  rerun)    echo "tran stopped short: rerun with a smaller largest step"; echo "x = 1"
            echo "doAnalyses: Timestep too small; time = 1e-09, timestep = 1e-23: trouble with node \"q\"" >&2
            echo "tran simulation(s) aborted" >&2; exit 0 ;;
  norerun)  echo "x = 1"; echo "doAnalyses: Timestep too small; time = 1e-09" >&2; echo "tran simulation(s) aborted" >&2; exit 0 ;;
  measure)  echo "x = 1"; echo "Error: measure  y  when(WHEN) : out of interval" >&2; exit 0 ;;
  good)     echo "Warning: Eta0 = -0.0286127 is negative." >&2; echo "x = 1"; exit 0 ;;
esac
}
file attributes $fake/ngspice -permissions 0755
set path $::env(PATH)
set ::env(PATH) "$fake:$path"
check "killed: named as killed, with the signal" [run k killed] "error ngspice was killed (k.sp): SIGKILL*"
check "exit 1: ngspice's first error line" [run e1 exit1] "error ngspice failed (e1.sp): Error: unknown subckt: x1 a b nosuch (see */e1.log.err)"
check "non-zero exit, no error line: the status" [run e3 exit1quiet] "error ngspice failed (e3.sp): exit status 3*"
check "an error line with exit 0" [run el errline] "error ngspice failed (el.sp): Error: no such vector v(q)*"
check "nothing printed" [run si silent] "error ngspice failed (si.sp): it printed nothing*"
check "the abort oxb::tran reruns is no error" [run rr rerun] "ok tran stopped short*x = 1"
check "a timestep abort with no rerun is an error" [run nr norerun] "error ngspice failed (nr.sp): doAnalyses: Timestep too small*"
check "a measure that found nothing is the bench's to name" [run me measure] "ok x = 1"
check "a good run: its log" [run go good] "ok x = 1"
# oxb::ngrun_exit: the process only (a bench that judges its error lines)
proc run_exit {name text} {
    spit $::work/$name.sp $text
    if {[catch {oxb::ngrun_exit $::work/$name.sp $::work/$name.log} r]} { return "error $r" }
    return "ok [string trim $r]"
}
check "ngrun_exit, killed: named as killed, with the signal" [run_exit xk killed] "error ngspice was killed (xk.sp): SIGKILL*"
check "ngrun_exit, exit 1: ngspice's first error line" [run_exit xe1 exit1] "error ngspice failed (xe1.sp): Error: unknown subckt: x1 a b nosuch (see */xe1.log.err)"
check "ngrun_exit, non-zero exit, no error line: the status" [run_exit xe3 exit1quiet] "error ngspice failed (xe3.sp): exit status 3*"
check "ngrun_exit, an error line with exit 0: the bench's to judge" [run_exit xel errline] "ok x = 1"
check "ngrun_exit, a good run: its log" [run_exit xgo good] "ok x = 1"
# a stale log of an earlier run is not read as this run's
spit $work/st.log "x = 1\n"
check "a stale log is not this run's" [run st silent] "error ngspice failed (st.sp): it printed nothing*"
set ::env(PATH) $path

# ---- the real ngspice
check "real ngspice: an unknown subcircuit aborts the run" \
    [run real_abort "* t\nV1 a 0 1\nR1 a 0 1k\nX1 a b no_such_subckt\n.control\nop\nprint v(a)\n.endc\n.end\n"] \
    "error ngspice failed (real_abort.sp): Error: unknown subckt: x1 a b no_such_subckt*"
spit $work/empty.spice ""
check "real ngspice: an empty included netlist, its subcircuit missing" \
    [run real_empty "* t\n.include $work/empty.spice\nXDUT a b cell\nV1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"] \
    "error ngspice failed (real_empty.sp): Error: unknown subckt*"
check "real ngspice: a good run" [run real_good "* t\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"] "ok*v(a) = 1.000000e+00*"

# ---- the slice benches' netlist guard
check "oxm::dut: an empty netlist" [catch {oxm::dut $work/empty.spice oxb_cfg_tile_flat} m; set m] "netlist */empty.spice is empty"
check "oxm::dut: a missing netlist" [catch {oxm::dut $work/none.spice oxb_cfg_tile_flat} m; set m] "no netlist */none.spice"
spit $work/other.spice ".subckt other A B\n.ends\n"
check "oxm::dut: no .subckt of the cell" [catch {oxm::dut $work/other.spice oxb_cfg_tile_flat} m; set m] "netlist */other.spice: no .subckt oxb_cfg_tile_flat in *"
spit $work/tile.spice ".subckt oxb_cfg_tile_flat CLK Q0\n.ends\n"
check "oxm::dut: the DUT line" [oxm::dut $work/tile.spice oxb_cfg_tile_flat] "XDUT CLK Q0 oxb_cfg_tile_flat\n"

# ---- char/compare_seq.tcl (no check of its own runs it): a killed ngspice
# stops it naming the deck and the signal, and it writes no values.  The
# kit's sdfxtp_1 from the kit's SPICE (no build input); a stand-in ngspice
# that kills itself whatever the deck
set kfake $work/killbin
file mkdir $kfake
spit $kfake/ngspice "#!/bin/sh\nkill -9 \$\$\n"
file attributes $kfake/ngspice -permissions 0755
set kit $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set ::env(PATH) "$kfake:$path"
set st [catch {exec tclsh $root/char/compare_seq.tcl $root oxb__sdfxtp_1 sky130_fd_sc_hd__sdfxtp_1 $kit tt_025C_1v80 $work/cs.txt light 2>@1} out]
set ::env(PATH) $path
check "compare_seq: a killed ngspice named with its deck and signal" \
    [expr {$st ? [lindex [split $out \n] 0] : "exit 0: $out"}] "ngspice was killed (cs.spice): SIGKILL (kill signal) (see */cs.log.err)"
check "compare_seq: no values after it" [file exists $work/cs.txt] 0

if {$bad} { puts "$bad BAD"; exit 1 }
puts "all ok"
