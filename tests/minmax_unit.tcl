# minmax_unit.tcl -- every worst/least/greatest value that a check judges, a
# report prints or the Liberty holds, outside the sleep and leakage procs
# (tests/sleep_unit.tcl, tests/leak_unit.tcl), on made-up unequal inputs
# given in both orders (and, for a worst of several, with the worst first,
# in the middle and last): a min and max that change places fail here.
# tests/minmax_selftest.tcl shows it, with each swap applied to a copy.
#
#   max_capacitance, default_max_transition   oxb::table_end (char/libfmt.tcl)
#   input capacitance, the larger of the
#     rise and fall windows                   oxb::input_cap (char/arcs.tcl; cells and flops)
#   min_pulse_width, the larger of the two
#     Q directions                            oxb::mpw_of (char/liberty_seq.tcl)
#   the bisections' smallest passing value    oxb::bisect (char/liberty_seq.tcl), in ngspice
#   the figures' worst ratio                  fig::worst (tcl/figures.tcl)
#   "lowest standby" of reports/cells.md      lowest (tcl/report.tcl)
#   viewcmp's relative base                   relbase (tcl/viewcmp.tcl) and the script
#   the device bench's largest difference
#     and its relative base                   dev::compare (bias/device.tcl)
#   the constraint rounds' pass rule (Q's
#     lowest / highest over the window)       oxb::qwindow (char/liberty_seq.tcl), in ngspice
#   reports/parasitics.md: largest coupling
#     partner, largest resistance             coupling, rnets (char/parasitics.tcl)
#
#   tclsh tests/minmax_unit.tcl <root> <work dir>
# Prints ok/BAD lines, each named by its value's tag ([tag]); exit 1 on any BAD.
lassign $argv root work
set root [file normalize $root]
file delete -force $work
file mkdir $work
set work [file normalize $work]
source $root/char/corners.tcl
source $root/char/cellinfo.tcl
source $root/char/spice.tcl
source $root/char/arcs.tcl
source $root/char/libfmt.tcl
source $root/char/liberty_seq.tcl
source $root/tcl/spec.tcl
set bad 0; set n 0
proc check {tag what got want} {
    incr ::n
    if {$got eq $want} { puts "ok   \[$tag\] $what" } else { puts "BAD  \[$tag\] $what: got '$got', want '$want'"; incr ::bad }
}
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
# the procedures of a script that runs when sourced (tcl/figures.tcl,
# tcl/report.tcl, bias/device.tcl): its top-level proc and namespace
# commands only, not its main part
proc procs_of {file} {
    set h [open $file]; set t [read $h]; close $h
    set cmd ""
    foreach l [split $t \n] {
        append cmd $l \n
        if {![info complete $cmd]} continue
        if {[regexp {^\s*(proc|namespace eval)\s} $cmd]} { uplevel #0 $cmd }
        set cmd ""
    }
}

# ---------------------------------------------------------------- table ends
check table_end "the far end, rising index" [oxb::table_end {0.5 1.3 3.6}] 3.6
check table_end "the far end, falling index" [oxb::table_end {3.6 1.3 0.5}] 3.6
check table_end "the far end, in the middle" [oxb::table_end {1.3 3.6 0.5}] 3.6
check table_end "an empty index is an error" [catch {oxb::table_end {}}] 1
# the Liberty: max_capacitance of a combinational output, loads in both orders
proc comb_maxcap {loads} {
    set slews {0.1 0.2}
    set row [lrepeat [llength $loads] 0.1]
    set tb [dict create arc {in A out Y sense negative_unate}]
    foreach q {cell_rise rise_transition cell_fall fall_transition rise_power fall_power} { dict set tb $q [lrepeat 2 $row] }
    set info [dict create inputs A outputs Y assigns {Y ~A}]
    set t [oxb::lib_comb_cell oxb__inv_1 1.0 $info {{"" 1.0}} {A 0.002} [list $tb] $slews $loads]
    regexp {max_capacitance : (\S+);} $t -> v
    return $v
}
check table_end "Liberty max_capacitance, loads rising" [comb_maxcap {0.0005 0.0095 0.18}] 0.18
check table_end "Liberty max_capacitance, loads falling" [comb_maxcap {0.18 0.0095 0.0005}] 0.18
# default_max_transition: the slew index's end, the index in both orders
rename oxb::slew_index slew_index_kit
foreach {order idx} {rising {0.01 0.282 1.5} falling {1.5 0.282 0.01}} {
    proc oxb::slew_index {} [list return $idx]
    regexp {default_max_transition : (\S+);} [oxb::lib_header tt_025C_1v80] -> v
    check table_end "Liberty default_max_transition, slews $order" $v 1.5
}
rename oxb::slew_index ""
rename slew_index_kit oxb::slew_index

# ---------------------------------------------------------------- input capacitance
set vdd 1.8
set want [expr {3e-15/$vdd*1e12}]
check input_cap "larger of rise and fall, the rise larger" [oxb::input_cap -3e-15 2e-15 $vdd] $want
check input_cap "larger of rise and fall, the fall larger" [oxb::input_cap 2e-15 -3e-15 $vdd] $want
# through a combinational arc point's results (char/arcs.tcl oxb::arc_result)
proc arc_cin {qr qf} {
    set out ""
    foreach {k v} [list d_in_r 1e-10 d_in_f 1e-10 tr_rise 1e-10 tr_fall 1e-10 q_r -1e-13 q_f -1e-13 qi_r $qr qi_f $qf] {
        append out "t_$k = $v\n"
    }
    return [dict get [oxb::arc_result $out {in A out Y sense negative_unate side {}} 1.8 0.001 t] cin]
}
check input_cap "arc point, the rise window larger" [arc_cin 3e-15 -2e-15] $want
check input_cap "arc point, the fall window larger" [arc_cin -2e-15 3e-15] $want

# ---------------------------------------------------------------- min_pulse_width
# the larger of the two Q directions' bisections (char/liberty_seq.tcl)
check mpw "the larger of Q -> 1 and Q -> 0, Q -> 1 larger" [oxb::mpw_of {3.1e-10 2.4e-10}] 3.1e-10
check mpw "the larger of Q -> 1 and Q -> 0, Q -> 0 larger" [oxb::mpw_of {2.4e-10 3.1e-10}] 3.1e-10
check mpw "no value is an error" [catch {oxb::mpw_of {}}] 1

# ---------------------------------------------------------------- bisection
# oxb::bisect in ngspice on a made-up pass rule (ok when mid >= thr): the
# value is the smallest passing value simulated, within one resolution step
# above the threshold; thresholds near either end of the bracket
proc bisect_run {thr lo hi res} {
    set rounds [oxb::rounds $lo $hi $res]
    set d "* bisection\nV1 a 0 1\nR1 a 0 1k\n[oxb::control]"
    append d "let lo = 0\nlet hi = 0\nlet k = 0\nlet mid = 0\nlet npass = 0\nlet ok = 0\nlet bad = 0\n"
    append d [oxb::bisect bs $lo $hi $rounds "  op\n  let ok = mid - $thr\n"]
    append d ".endc\n.end\n"
    set f $::work/bisect_$thr.spice
    spit $f $d
    if {[catch {oxb::ngspice $f $::work/bisect_$thr.log} e]} { return "ngspice: [lindex [split $e \n] 0]" }
    set out [oxb::slurp $::work/bisect_$thr.log]
    # (not oxb::ngval: it keeps the values of a log of the same length)
    if {![regexp -line {^bs\s*=\s*(\S+)} $out -> v]} { return "no value printed" }
    return [expr {$v >= $thr && $v < $thr + $res ? "smallest passing" : "$v (threshold $thr, resolution $res)"}]
}
foreach thr {-0.7 0.63} {
    check bisect "bisection of \[-1, 1\], threshold $thr" [bisect_run $thr -1.0 1.0 0.01] "smallest passing"
}

# ---------------------------------------------------------------- the constraint window
# oxb::qwindow (char/liberty_seq.tcl), the pass rule of every setup, hold,
# recovery, removal and pulse-width round: Q's lowest value over the window
# when Q must be 1, its highest when Q must be 0; a glitch toward the wrong
# side fails, in ngspice on made-up waveforms of Q (e 1: a dip, e 0: a bump)
proc qwin_run {name e pwl} {
    set d "* qwindow\nVq q 0 PWL($pwl)\nRq q 0 1k\n[oxb::control]let w0 = 0.5e-9\ntran 10p 3n\n"
    append d [oxb::qwindow q $e 3e-9 0.9]
    append d "print ok\n.endc\n.end\n"
    spit $::work/qwin_$name.spice $d
    if {[catch {oxb::ngspice $::work/qwin_$name.spice $::work/qwin_$name.log} e]} { return "ngspice: [lindex [split $e \n] 0]" }
    if {![regexp -line {^ok\s*=\s*(\S+)} [oxb::slurp $::work/qwin_$name.log] -> v]} { return "no value printed" }
    return [expr {$v > 0 ? "pass" : "fail"}]
}
check qwindow "Q must be 1, a dip to 0.5 V in the window" [qwin_run dip 1 "0 1.8 1n 1.8 1.2n 0.5 1.4n 1.8 3n 1.8"] fail
check qwindow "Q must be 1, high throughout" [qwin_run high 1 "0 1.8 3n 1.8"] pass
check qwindow "Q must be 0, a bump to 1.3 V in the window" [qwin_run bump 0 "0 0 1n 0 1.2n 1.3 1.4n 0 3n 0"] fail
check qwindow "Q must be 0, low throughout" [qwin_run low 0 "0 0 3n 0"] pass

# ---------------------------------------------------------------- the parasitics study
# reports/parasitics.md (char/parasitics.tcl, make parasitics): a net's
# largest coupling partner, and its largest resistance between two device
# terminals (the largest of the shortest paths)
procs_of $root/char/parasitics.tcl
check coupling "largest partner first" [coupling {cp 0.9 VGND 1.0 cn 0.4 q 0.2} {VGND VPWR}] {1.0 cp 0.9}
check coupling "largest partner last" [coupling {q 0.2 cn 0.4 VPWR 0.5 cp 0.9} {VGND VPWR}] {0.5 cp 0.9}
proc rnet {name lines} {
    spit $::work/r_$name.spice [join $lines \n]\n
    return [lindex [dict get [rnets $::work/r_$name.spice] a] 0]
}
# terminals a.t1, a.t2, a.t3 and the pin a: a.t2 to a.t3 is the largest, 70 ohm
set rl {"R1 a.t1 a.n1 10" "R2 a.n1 a.t2 20" "R3 a.n1 a.t3 50" "R4 a a.t1 5"}
check rnets "largest terminal-to-terminal resistance, resistors in order" [rnet fwd $rl] 70.0
check rnets "largest terminal-to-terminal resistance, resistors reversed" [rnet rev [lreverse $rl]] 70.0

# ---------------------------------------------------------------- the figures' worst ratio
procs_of $root/tcl/figures.tcl
proc fig_worst {items} {
    set w ""
    foreach {r t} $items { set w [fig::worst $w $r $t] }
    return $w
}
check fig_worst "worst first" [fig_worst {1.5 b 1.2 a 0.9 c}] {1.5 b}
check fig_worst "worst in the middle" [fig_worst {1.2 a 1.5 b 0.9 c}] {1.5 b}
check fig_worst "worst last" [fig_worst {0.9 c 1.2 a 1.5 b}] {1.5 b}
check fig_worst "the first of equal ratios" [fig_worst {1.5 b 1.5 d 0.9 c}] {1.5 b}

# ---------------------------------------------------------------- lowest standby (reports/cells.md)
procs_of $root/tcl/report.tcl
check lowest "lowest first" [lowest {81.2 95.0 120.4 160.9}] 0
check lowest "lowest in the middle" [lowest {81.2 60.5 70.1 160.9}] 1
check lowest "lowest last" [lowest {160.9 120.4 95.0 81.2}] 3
check lowest "the first of equal values" [lowest {90 60.5 60.5 70}] 1
check lowest "nothing" [lowest {}] -1

# ---------------------------------------------------------------- viewcmp's relative base
procs_of $root/tcl/viewcmp.tcl
check relbase "the larger magnitude, the first larger" [relbase -2.0 1.5] 2.0
check relbase "the larger magnitude, the second larger" [relbase 1.5 -2.0] 2.0
# the script: two numbers apart by more than lib.rel_tol of the smaller and
# less than it of the larger are equal, whichever file is the committed one
set rel [spec::value lib.rel_tol]
set x 1.0; set y [format %.8f [expr {1.0 + $rel*(1.0 + $rel/2)}]]
spit $work/a.lib "cell (\"c\") {\n  capacitance : $x;\n}\n"
spit $work/b.lib "cell (\"c\") {\n  capacitance : $y;\n}\n"
foreach {o p q} [list "regenerated smaller" a b "regenerated larger" b a] {
    catch {exec tclsh $root/tcl/viewcmp.tcl $work/$p.lib $work/$q.lib} r
    check relbase "viewcmp $x vs $y ($o): within [expr {100*$rel}] % of the larger" [string match "equal:*" $r] 1
}

# ---------------------------------------------------------------- the device bench's comparison
procs_of $root/bias/device.tcl
proc devmd {rows} {
    set t "### tt_025C_1v80: VAN family\n\n| Vgs | VAN | I(D) |\n|---|---|---|\n"
    foreach {v a i} $rows { append t "| $v | $a | $i |\n" }
    return $t
}
# the largest difference, 0.30 %, first, in the middle and last
set old {0.1 0 1.0e-6 0.2 0 1.0e-6 0.3 0 1.0e-6}
foreach {pos new} {
    last   {0.1 0 1.0e-6 0.2 0 1.001e-6 0.3 0 1.003e-6}
    first  {0.1 0 1.003e-6 0.2 0 1.001e-6 0.3 0 1.0e-6}
    middle {0.1 0 1.001e-6 0.2 0 1.003e-6 0.3 0 1.002e-6}
} {
    set r [lindex [dev::compare [devmd $new] [devmd $old]] 1]
    regexp {largest difference (\S+) %} $r -> got
    check dev_worst "largest difference, the largest $pos" $got 0.30
}
# the base: 1.0 and 1.0 x (1 + rel + rel^2/2) are equal within rel of the
# larger, in both orders (regenerated / committed)
set rt $dev::rel_tol
set yy [format %.10g [expr {1e-6*(1.0 + $rt*(1.0 + $rt/2))}]]
foreach {o a b} [list "regenerated larger" $yy 1e-6 "regenerated smaller" 1e-6 $yy] {
    check dev_base "within [expr {100*$rt}] % of the larger ($o)" \
        [lindex [dev::compare [devmd [list 0.1 0 $a]] [devmd [list 0.1 0 $b]]] 0] 1
}

puts "$n checks, $bad BAD"
exit [expr {$bad ? 1 : 0}]
