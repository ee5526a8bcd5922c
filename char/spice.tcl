# spice.tcl -- the common head of every ngspice bench.
namespace eval oxb {}

# Models from the kit's combined library (loads several times faster than
# libs.tech/ngspice), supplies at zero body bias, small gmin: the default gmin
# of 1e-12 measures the solver, not a cell's picoamp leakage.
proc oxb::deck_header {corner netlist {extra ""}} {
    set c [oxb::corner $corner]
    set vdd [dict get $c vdd]
    set lib $::env(PDK_ROOT)/$::env(PDK)/libs.tech/combined/sky130.lib.spice
    if {![file exists $lib]} { error "model library $lib is missing" }
    set d "* oxbiasscan bench, corner $corner\n"
    # Magic names the substrate VSUBS inside the extracted subcircuit; it is
    # the chip's p-substrate at 0 V (left floating, DC analysis fails)
    append d ".global VSUBS\n"
    append d ".lib $lib [dict get $c lib]\n"
    foreach n [concat [list $netlist] $extra] { append d ".include $n\n" }
    append d ".temp [dict get $c temp]\n"
    # chgtol: ngspice's step control ignores charge errors below 1e-14 C, which
    # is more than a cell's output moves (1 fF x 1.8 V): edges then got two or
    # three points and only a small largest step resolved them
    append d ".option gmin=1e-18 abstol=1e-16 reltol=1e-4 chgtol=1e-16\n"
    append d "VPWR VPWR 0 $vdd\nVGND VGND 0 0\nVNB VNB 0 0\nVPB VPB 0 $vdd\nVSUBS VSUBS 0 0\n"
    return $d
}

# The model lines of section <sec> of the kit's combined library, read from
# the kit's file at run time: its .param lines and its continuous/ parameter
# and model files of transistors and diodes; not its legacy discrete models
# (corners/, rescap/: RF devices, vpp caps, SONOS, SRAM; but the
# special_nfet_01v8 and special_pfet_01v8_hvt the kit's cells use), nor its bipolar,
# resistor and capacitor models, which no cell or bench of ours uses and
# whose loading is most of a session's 5-8 s.  A device missing here stops
# ngspice (unknown subcircuit): the benches fail, they do not run short.
# tests/models_unit.tcl compares a flop's operating point with the full
# section's.
proc oxb::model_lines {sec} {
    set dir $::env(PDK_ROOT)/$::env(PDK)/libs.tech/combined
    set lib $dir/sky130.lib.spice
    if {![file exists $lib]} { error "model library $lib is missing" }
    set h [open $lib]; set t [read $h]; close $h
    if {![regexp "\n\.lib $sec\n(.*?)\n\.endl $sec\n" $t -> body]} { error "no section $sec in $lib" }
    set out ""; set inc 0; set sp 0
    foreach l [split $body \n] {
        if {[regexp {^\.param } $l]} { append out $l\n; continue }
        if {[regexp {^\.include\s+(continuous/(parameters_\S+|models_(global|fet|diodes))\.spice)$} $l -> f]} {
            append out ".include $dir/$f\n"; incr inc
        }
        # the kit's own cells use the legacy special_nfet_01v8 (and its
        # pfet): its model and mismatch files, from the section's corner file
        if {[regexp {^\.include\s+(corners/[a-z]+\.spice)$} $l -> cf]} {
            set h [open $dir/$cf]; set ct [read $h]; close $h
            foreach m [regexp -all -inline -line {^\.include "([^"]*sky130_fd_pr__special_(?:nfet_01v8|pfet_01v8_hvt)__[^"]*)"$} $ct] {
                if {[string match .include* $m]} continue
                append out ".include [file normalize [file join $dir corners $m]]\n"; incr sp
            }
        }
    }
    if {$inc != 6} { error "section $sec of $lib: $inc of the 6 continuous files expected (parameters fet/res/cap, models global/fet/diodes)" }
    if {$sp != 4} { error "section $sec of $lib: $sp of the 4 special_nfet_01v8/special_pfet_01v8_hvt files expected" }
    return $out
}

# oxb::deck_header with the lean model lines of oxb::model_lines (section
# sec, default the corner's own) in place of the whole library
proc oxb::lean_header {corner netlist {extra ""} {sec ""}} {
    if {$sec eq ""} { set sec [dict get [oxb::corner $corner] lib] }
    set d [oxb::deck_header $corner $netlist $extra]
    set n [regsub -line {^\.lib \S+ \S+$} $d [string trimright [oxb::model_lines $sec] \n] d]
    if {$n != 1} { error "oxb::deck_header has no .lib line to replace" }
    return $d
}

# Opening of every .control block.  ngspice runs its device models on two
# OpenMP threads unless told otherwise (OMP_NUM_THREADS does not change it);
# measured on a 1-arc cell: same wall time on one thread, half the CPU, so a
# parallel make (one session per cell and corner) gets twice the throughput.
proc oxb::control {} { return ".control\nset num_threads=1\n" }

# A transient run that survives ngspice's rare abort at a source breakpoint
# ("Timestep too small" with a step of ~1e-23 s, seen on one CLK->Q point of
# a flop at ss): when the run stops short of tstop it is run again with the
# largest step 3 % smaller.  Rounding differs between CPUs, so which run hits
# it differs too; the rerun's values agree with an unbroken run within the
# Liberty comparison tolerance (char/arcs.tcl, oxb::max_step).
proc oxb::tran {tstep tstop tmax {indent ""}} {
    set f {format %.6g}
    set c "${indent}tran [{*}$f $tstep] [{*}$f $tstop] 0 [{*}$f $tmax]\n"
    append c "${indent}if time\[length(time)-1\] < [{*}$f [expr {$tstop*0.9999}]]\n"
    append c "${indent}  echo tran stopped short: rerun with a smaller largest step\n"
    append c "${indent}  tran [{*}$f $tstep] [{*}$f $tstop] 0 [{*}$f [expr {0.97*$tmax}]]\n"
    append c "${indent}end\n"
    return $c
}

# Piecewise-linear sources for input steps (function benches): steps is a
# list of dicts input -> 0/1, one per step of T seconds; an input moves at the
# start of a step, in edge seconds.
proc oxb::pwl_sources {steps ins T edge vdd} {
    set d ""
    foreach i $ins {
        set prev [dict get [lindex $steps 0] $i]
        set pwl "0 [expr {$prev * $vdd}]"
        for {set k 1} {$k < [llength $steps]} {incr k} {
            set v [dict get [lindex $steps $k] $i]
            if {$v != $prev} {
                set t0 [expr {$k * $T}]
                append pwl " [format %.4g $t0] [expr {$prev*$vdd}] [format %.4g [expr {$t0+$edge}]] [expr {$v*$vdd}]"
                set prev $v
            }
        }
        append d "V_$i $i 0 PWL($pwl)\n"
    }
    return $d
}

# control lines setting a reverse body offset: VNB = -off, VPB = VDD + off
proc oxb::bias_alter {off vdd} {
    return "alter VNB dc = [expr {-$off}]\nalter VPB dc = [expr {$vdd + $off}]\n"
}

# Run one ngspice deck in batch: stdout (the printed values) to log, stderr
# (model warnings, measure errors) to log.err.  In one file the two streams
# interleave mid-line (stderr is unbuffered) and split a `name = value` line.
# Raises an error when ngspice exits non-zero.
# -n (--no-spiceinit): without it ngspice-45 reads the first of .spiceinit
# beside the deck, ./.spiceinit, ./spice.rc, ~/.spiceinit, and any `option`
# or `set` there (gmin, ngbehavior...) changes every result.  ngspice's own
# spinit (code models) is still read.  tests/sealed.sh checks it.
proc oxb::ngspice {deck log} {
    exec ngspice -n -b $deck > $log 2> $log.err
}
