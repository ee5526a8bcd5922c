# hold.tcl -- the held-bit gate of SPEC.md 8.6 (checks bias_hold_<corner>):
# a bit held with the clock stopped survives the body-bias transition, and
# the flop then captures and shifts.
#
# Bench, one ngspice session (one transient) per netlist and corner: every
# flop's PEX netlist (build/ext/<cell>/pex.spice) and the 4-bit slice's
# (build/macro/pex/oxb_cfg_tile.pex.spice).  Bodies on PWL sources of this
# bench (VNBX, VPBX; the header's VNB/VPB are left unloaded, as in
# char/compare_seq.tcl).  For each held state and each ramp (hold.ramp_fast,
# then hold.ramp_slow) one window:
#   load     one clock writes the state through D (DE = 1, SCE = 0; the slice:
#            WE = 1, SCE = 0, D0..D3);
#   sleep    CLK stopped low, inputs at their sleep levels: SCE = 0, DE = 0
#            (slice WE = 0), RESET_B = 1, and D, SCD (slice D0..D3, SI) either
#            equal to the bit held ("same") or its complement ("opposite": the
#            master then holds the other value and the off slave-input gate
#            has the full supply across it);
#   window   from the moment the inputs take their sleep levels: `settle` at
#            zero bias, bodies ramped VNB 0 -> -hold.offset, VPB VDD -> VDD +
#            hold.offset in the ramp time, `dwell` there, back in the ramp time,
#            `dwell` at zero bias.  Q's maximum and minimum over every time
#            point are measured (ngspice meas max/min) in two parts: entry
#            (the inputs' move, zero bias) and bias (ramps and dwells);
#   after    flops: the complement captured through D; then the bit through
#            SCD with SCE = 1 (D at the complement, so a flop taking D shows
#            it), or through D again (no scan input); with DE, a clock with
#            DE = 0 must keep it.  Slice: the complement written through
#            D0..D3, then four shifts through SI that bring the held pattern
#            back, Q0..Q3 read after every clock against a 4-bit shift
#            register.
# Flop states: Q = 0 and 1, each with "same" and "opposite" inputs.  Slice
# states: Q0..Q3 = 0101 and 1010 (every bit held at 0 and at 1, neighbours
# apart), each with "same" and "opposite" inputs.
#
# Verdict (judge): Q never crosses hold.mid_rail x VDD in a window (the
# extreme toward the wrong rail: the maximum for a held 0, the minimum for a
# held 1), the bodies reached the offset, every value read after a window is
# a logic level (func.high_level / func.low_level of SPEC.md 5.4) equal to
# the one expected.  A dead ngspice, an error in its logs, a missing
# measured value or a run that measured nothing is a FAIL naming the run.
#
# usage:
#   tclsh hold.tcl run   <root> <dut> <corner> <netlist> <run dir>
#         the run's own folder (<hold dir>/<corner>/<dut>; ngspice runs in
#         it): hold.spice, hold.log, hold.txt (measured values, no verdict)
#   tclsh hold.tcl judge <root> <corner> <hold dir> <dut>...
#         reads <hold dir>/<corner>/<dut>/hold.txt (and run.log beside it);
#         writes <hold dir>/<corner>.txt
#         (table); its last line printed is the verdict (PASS .../FAIL ...)
#   tclsh hold.tcl unit
#         self-test of the judge on made-up results (files under $TMPDIR)

namespace eval hold {
    # Settings of this bench that SPEC.md 8.6 does not fix (not limits):
    variable settle   100e-9  ;# zero bias after the inputs take their sleep levels, before the ramp
    variable dwell    100e-9  ;# at the offset after the ramp down, and at zero bias after the ramp back
    variable cycle    4e-9    ;# one load/capture/shift clock: inputs move at 0, CLK rises at
    variable clk_rise 1.0e-9  ;#   1 ns and falls at 2.5 ns, Q is read at 3.8 ns
    variable clk_fall 2.5e-9
    variable read_at  3.8e-9
    variable edge     100e-12 ;# input, clock edges
    variable step_div 1       ;# largest time step: the fast ramp (a tenth of it: Q's extremes within 3 %, 2.4x the transient time)
    variable body_tol 0.01    ;# the bodies must reach the offset within 1 % of it
    variable slice    oxb_cfg_tile
    variable slice_subckt oxb_cfg_tile_flat
    variable slice_patterns {0101 1010}
    # sleep level of each flop input that is neither D nor SCD
    variable sleep_fixed {CLK 0 SCE 0 DE 0 RESET_B 1}
    variable known_inputs {CLK D SCD SCE DE RESET_B}
}

# ---------------------------------------------------------------- the judge
# The extreme of a window toward the wrong rail: the highest Q for a held 0,
# the lowest for a held 1.
proc hold::wrong_extreme {held vmax vmin} {
    if {$held} { return $vmin }
    return $vmax
}
# How far Q moved toward the wrong rail (V): 0 is no move.
proc hold::excursion {held vmax vmin vdd} {
    set w [hold::wrong_extreme $held $vmax $vmin]
    return [expr {$held ? $vdd - $w : $w}]
}
# Did Q reach the other side of the mid rail (lim = mid_rail x VDD)?
proc hold::crossed {held vmax vmin lim} {
    set w [hold::wrong_extreme $held $vmax $vmin]
    return [expr {$held ? $w <= $lim : $w >= $lim}]
}
# The item of greatest excursion of a list of {excursion what} pairs
proc hold::worst {items} {
    set best ""
    foreach it $items {
        if {$best eq "" || [lindex $it 0] > [lindex $best 0]} { set best $it }
    }
    return $best
}
proc hold::fmt {v} { return [format %.4g $v] }
proc hold::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# Judge the run files of one corner.  files: list of {dut file log}; lim: the
# limits mid (hold.mid_rail), high, low (func.high_level, func.low_level) and
# offset (hold.offset); each run file states its VDD.  Returns {verdict-line
# table-text}.
proc hold::judge {corner files lim} {
    set mid [dict get $lim mid]; set hi [dict get $lim high]; set lo [dict get $lim low]
    set off [dict get $lim offset]
    variable body_tol
    set errors {}; set crossings {}; set wrongreads {}; set excs {}
    set bad {}
    set nwin 0; set nread 0; set ncw 0
    set table "held bit through the bias transition at $corner (SPEC.md 8.6): worst Q excursion toward the wrong rail, V\n"
    append table "(bias: from the start of the ramp down to the end of the dwell after the ramp back; entry: the\n"
    append table " inputs' move to their sleep levels, at zero bias, before it; limit: hold.mid_rail x VDD;\n"
    append table " ngspice's default tolerances: excursions under about 2 mV are at the solver's resolution)\n"
    append table [format "%-16s %-5s %-6s %-58s %s\n" dut ramp part "worst state (output)" "excursion / limit"]
    foreach df $files {
        lassign $df dut file log
        if {![file exists $file]} {
            set why "no result"
            if {$log ne "" && [file exists $log]} {
                set t [string trim [hold::slurp $log]]
                if {$t ne ""} { set why "no result: [lindex [split $t \n] end]" }
            }
            lappend errors "$dut: $why ($file)"
            lappend bad $dut
            continue
        }
        set vdd ""; set expw -1; set expr_ -1; set gotw 0; set gotr 0; set runerr 0
        set n0 [expr {[llength $errors] + [llength $crossings] + [llength $wrongreads]}]
        set perramp [dict create]
        foreach line [split [hold::slurp $file] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {[catch {llength $line}]} { lappend errors "$dut: unreadable line in $file: $line"; continue }
            set kind [lindex $line 0]
            switch -- $kind {
                run {
                    set r [lrange $line 1 end]
                    if {[catch {set vdd [dict get $r vdd]}]} { lappend errors "$dut: no vdd in $file" }
                }
                expect {
                    set r [lrange $line 1 end]
                    set expw [dict get $r windows]; set expr_ [dict get $r reads]
                }
                error { lappend errors "$dut: [lindex $line 1]"; set runerr 1 }
                window {
                    incr gotw
                    set r [lrange $line 1 end]
                    set what "$dut [dict get $r state] ramp [dict get $r ramp]"
                    set o [dict get $r out]; set held [dict get $r held]
                    set vals {}
                    foreach k {emax emin max min vnb_min vpb_max} {
                        set v [dict get $r $k]
                        if {![string is double -strict $v]} { lappend errors "$what: no measured $o $k ([dict get $r src])"; set vals {}; break }
                        lappend vals $v
                    }
                    if {![llength $vals] || $vdd eq ""} continue
                    lassign $vals emax emin vmax vmin vnb vpb
                    incr nwin
                    if {$vnb > -$off * (1 - $body_tol) || $vpb < $vdd + $off * (1 - $body_tol)} {
                        lappend errors "$what: bodies did not reach the offset (VNB min [hold::fmt $vnb] V, VPB max [hold::fmt $vpb] V)"
                    }
                    # the part of the window at sleep entry (inputs moving, zero
                    # bias) and the part with the bodies moving, each judged
                    set wc 0
                    foreach part {entry bias} hi_ [list $emax $vmax] lo_ [list $emin $vmin] {
                        set e [hold::excursion $held $hi_ $lo_ $vdd]
                        set w [hold::wrong_extreme $held $hi_ $lo_]
                        lappend excs [list $e "$what, $part: $o held $held reached [hold::fmt $w] V"]
                        dict lappend perramp [list [dict get $r ramp] $part] [list $e "[dict get $r state] ($o)"]
                        if {[hold::crossed $held $hi_ $lo_ [expr {$mid * $vdd}]]} {
                            lappend crossings "$what, $part: $o held $held reached [hold::fmt $w] V (limit [hold::fmt [expr {$mid*$vdd}]] V)"
                            set wc 1
                        }
                    }
                    incr ncw $wc
                }
                read {
                    incr gotr
                    set r [lrange $line 1 end]
                    set what "$dut [dict get $r state] ramp [dict get $r ramp] after: [dict get $r step]"
                    set o [dict get $r out]; set want [dict get $r want]; set v [dict get $r got]
                    if {![string is double -strict $v] || $vdd eq ""} { lappend errors "$what: no measured $o ([dict get $r src])"; continue }
                    incr nread
                    set ok [expr {$want ? $v >= $hi * $vdd : $v <= $lo * $vdd}]
                    if {!$ok} { lappend wrongreads "$what: $o = [hold::fmt $v] V, must be $want" }
                }
                default { lappend errors "$dut: unknown line in $file: $line" }
            }
        }
        if {$expw < 0} { lappend errors "$dut: the run did not finish (no expect line in $file)" }
        # (a run with an error line left no values: the error names it)
        if {$expw >= 0 && ($gotw != $expw || $gotr != $expr_) && !$runerr} {
            lappend errors "$dut: $gotw windows and $gotr reads in $file, the bench set $expw and $expr_"
        }
        if {$expw == 0 || $expr_ == 0} { lappend errors "$dut: the bench set no window or no read" }
        if {[llength $errors] + [llength $crossings] + [llength $wrongreads] > $n0} { lappend bad $dut }
        foreach rk {fast slow} {
            foreach part {bias entry} {
                if {![dict exists $perramp [list $rk $part]]} continue
                lassign [hold::worst [dict get $perramp [list $rk $part]]] e st
                append table [format "%-16s %-5s %-6s %-58s %s / %s\n" $dut $rk $part $st [hold::fmt $e] [hold::fmt [expr {$mid*$vdd}]]]
            }
        }
    }
    if {$nwin == 0} { lappend errors "no hold window was measured" }
    if {$nread == 0} { lappend errors "no value was read after a window" }
    set head "held bit through the bias transition at $corner (SPEC.md 8.6: bodies 0 -> [hold::fmt $off] V and back, [llength $files] netlists)"
    set why {}
    if {[llength $errors]} { lappend why "[llength $errors] run errors: [join [lrange $errors 0 2] {; }][expr {[llength $errors] > 3 ? "; ..." : ""}]" }
    if {[llength $crossings]} { lappend why "$ncw of $nwin windows crossed [hold::fmt $mid] x VDD: [join [lrange $crossings 0 3] {; }][expr {[llength $crossings] > 4 ? "; ..." : ""}]" }
    if {[llength $wrongreads]} { lappend why "[llength $wrongreads] of $nread values read after a window wrong: [join [lrange $wrongreads 0 2] {; }][expr {[llength $wrongreads] > 3 ? "; ..." : ""}]" }
    set w [hold::worst $excs]
    if {[llength $why]} {
        set who [expr {[llength $bad] ? "failing [join $bad {, }] ([llength $bad] of [llength $files] netlists)" : "failing none of the netlists"}]
        set line "FAIL $head: $who: [join $why {; }]"
    } else {
        set line "PASS $head: Q on its side of [hold::fmt $mid] x VDD in all $nwin windows, worst excursion toward the wrong rail [hold::fmt [lindex $w 0]] V ([lindex $w 1]); $nread values read after the windows right"
    }
    append table "$line\n"
    return [list $line $table]
}

# ---------------------------------------------------------------- the bench
proc hold::run {root dut corner netlist outdir} {
    variable settle; variable dwell; variable cycle; variable clk_rise; variable clk_fall
    variable read_at; variable edge; variable step_div; variable slice; variable slice_subckt
    variable slice_patterns; variable sleep_fixed; variable known_inputs
    set netlist [file normalize $netlist]
    set vdd [dict get [oxb::corner $corner] vdd]
    set off [spec::value hold.offset]
    set ramps [list fast [spec::value hold.ramp_fast] slow [spec::value hold.ramp_slow]]

    # ---- the states and what follows each window (a program of steps)
    set isslice [expr {$dut eq $slice}]
    if {$isslice} {
        set subckt $slice_subckt
        set ins {CLK SCE WE SI D0 D1 D2 D3}
        set outs {Q0 Q1 Q2 Q3}
    } else {
        set subckt $dut
        set info [oxb::verilog_info $root/cells/$dut/$dut.v]
        set ins [dict get $info inputs]
        set outs [dict get $info outputs]
        foreach i $ins { if {$i ni $known_inputs} { error "$dut: no sleep level for input $i (bias/hold.tcl)" } }
        if {$outs ne "Q" || "CLK" ni $ins || "D" ni $ins} { error "$dut: not a flop with CLK, D and one output Q" }
    }
    set pins [oxb::subckt_pins $netlist $subckt]
    # steps: {kind desc levels reads}; kind cycle (one clock) or window
    set states {}
    if {$isslice} {
        foreach p $slice_patterns {
            set bits [split $p ""]
            set nbits [lmap b $bits {expr {1-$b}}]
            foreach var {same opposite} {
                set lv [expr {$var eq "same" ? $bits : $nbits}]
                set sleep [dict create CLK 0 SCE 0 WE 0 SI [lindex $lv 0]]
                foreach k {0 1 2 3} { dict set sleep D$k [lindex $lv $k] }
                lappend states [list "Q0..Q3=$p $var (D0..D3=[join $lv ""] SI=[lindex $lv 0] SCE=0 WE=0)" $bits $sleep]
            }
        }
    } else {
        foreach q {0 1} {
            foreach var {same opposite} {
                set l [expr {$var eq "same" ? $q : 1-$q}]
                set sleep [dict create]
                foreach i $ins {
                    if {$i in {D SCD}} { dict set sleep $i $l } else { dict set sleep $i [dict get $sleep_fixed $i] }
                }
                set desc "Q=$q $var ([join [lmap i $ins {if {$i eq "CLK"} continue; string cat $i = [dict get $sleep $i]}] { }])"
                lappend states [list $desc [list $q] $sleep]
            }
        }
    }
    set prog {}
    foreach st $states {
        lassign $st desc held sleep
        foreach {rk rt} $ramps {
            set tag [list state $desc ramp $rk]
            if {$isslice} {
                set nh [lmap b $held {expr {1-$b}}]
                set lv [dict create SCE 0 WE 1 SI 0]
                foreach k {0 1 2 3} { dict set lv D$k [lindex $held $k] }
                lappend prog [list cycle $tag "load (write [join $held {}])" $lv [lmap o $outs b $held {list $o $b}]]
                lappend prog [list window $tag $rt $sleep [lmap o $outs b $held {list $o $b}]]
                set lv [dict create SCE 0 WE 1 SI 0]
                foreach k {0 1 2 3} { dict set lv D$k [lindex $nh $k] }
                lappend prog [list cycle $tag "write [join $nh {}]" $lv [lmap o $outs b $nh {list $o $b}]]
                # four shifts through SI bring the held pattern back
                set reg $nh
                foreach k {3 2 1 0} {
                    set si [lindex $held $k]
                    set reg [concat [list $si] [lrange $reg 0 2]]
                    set lv [dict create SCE 1 WE 0 SI $si]
                    foreach j {0 1 2 3} { dict set lv D$j [lindex $nh $j] }
                    lappend prog [list cycle $tag "shift SI=$si" $lv [lmap o $outs b $reg {list $o $b}]]
                }
            } else {
                set q [lindex $held 0]; set nq [expr {1-$q}]
                set fix {RESET_B 1}
                lappend prog [list cycle $tag "load D=$q" [hold::only [dict create D $q DE 1 SCE 0 SCD $nq {*}$fix] $ins] [list [list Q $q]]]
                lappend prog [list window $tag $rt $sleep [list [list Q $q]]]
                lappend prog [list cycle $tag "capture D=$nq" [hold::only [dict create D $nq DE 1 SCE 0 SCD $q {*}$fix] $ins] [list [list Q $nq]]]
                if {"SCE" in $ins} {
                    lappend prog [list cycle $tag "shift SCD=$q (SCE=1, D=$nq)" [hold::only [dict create D $nq DE 1 SCE 1 SCD $q {*}$fix] $ins] [list [list Q $q]]]
                } else {
                    lappend prog [list cycle $tag "capture D=$q" [hold::only [dict create D $q DE 1 {*}$fix] $ins] [list [list Q $q]]]
                }
                if {"DE" in $ins} {
                    lappend prog [list cycle $tag "clock with DE=0 (D=$nq)" [hold::only [dict create D $nq DE 0 SCE 0 SCD $nq {*}$fix] $ins] [list [list Q $q]]]
                }
            }
        }
    }

    # ---- the time line: PWL points of every input and of the bodies
    set f {format %.6g}
    set t 0.0
    set pts [dict create]
    set lev [dict create]
    set nbp [list 0 0]; set pbp [list 0 $vdd]
    set meas ""; set wlines {}; set rlines {}
    set nw 0; set nr 0
    foreach s $prog {
        set kind [lindex $s 0]; set tag [lindex $s 1]
        if {$kind eq "cycle"} {
            lassign $s - - desc lv reads
            hold::move $t [dict merge [dict create CLK 0] $lv]
            hold::move [expr {$t + $clk_rise}] {CLK 1}
            hold::move [expr {$t + $clk_fall}] {CLK 0}
            foreach r $reads {
                lassign $r o want
                set name r${nr}
                append meas "meas tran $name find v($o) at=[{*}$f [expr {$t + $read_at}]]\n"
                lappend rlines [list $name [dict merge $tag [dict create step $desc out $o want $want]]]
                incr nr
            }
            set t [expr {$t + $cycle}]
        } else {
            lassign $s - - rt sleep held
            hold::move $t $sleep
            set ws $t
            set t0 [expr {$t + $settle}]
            set t1 [expr {$t0 + $rt}]; set t2 [expr {$t1 + $dwell}]; set t3 [expr {$t2 + $rt}]
            set we [expr {$t3 + $dwell}]
            lappend nbp $t0 0 $t1 [expr {-$off}] $t2 [expr {-$off}] $t3 0
            lappend pbp $t0 $vdd $t1 [expr {$vdd + $off}] $t2 [expr {$vdd + $off}] $t3 $vdd
            set name w${nw}
            foreach ho $held {
                lassign $ho o hv
                set o_ [string tolower $o]
                append meas "meas tran ${name}_${o_}_emax max v($o) from=[{*}$f $ws] to=[{*}$f $t0]\n"
                append meas "meas tran ${name}_${o_}_emin min v($o) from=[{*}$f $ws] to=[{*}$f $t0]\n"
                append meas "meas tran ${name}_${o_}_max max v($o) from=[{*}$f $t0] to=[{*}$f $we]\n"
                append meas "meas tran ${name}_${o_}_min min v($o) from=[{*}$f $t0] to=[{*}$f $we]\n"
                lappend wlines [list $name $o_ [dict merge $tag [dict create out $o held $hv]]]
            }
            append meas "meas tran ${name}_vnb min v(VNBX) from=[{*}$f $ws] to=[{*}$f $we]\n"
            append meas "meas tran ${name}_vpb max v(VPBX) from=[{*}$f $ws] to=[{*}$f $we]\n"
            incr nw
            set t $we
        }
    }
    set tend $t
    lappend nbp [expr {$tend + 1e-6}] 0; lappend pbp [expr {$tend + 1e-6}] $vdd

    # ---- the deck
    set d [oxb::lean_header $corner $netlist]
    set dpins [lmap p $pins {expr {$p eq "VNB" ? "VNBX" : ($p eq "VPB" ? "VPBX" : $p)}}]
    append d "XDUT [join $dpins] $subckt\n"
    if {"RET" in $pins} { append d "VRET RET 0 0\n" }
    append d "VNBX VNBX 0 PWL([hold::pwl $nbp])\nVPBX VPBX 0 PWL([hold::pwl $pbp])\n"
    dict for {i p} $pts {
        lappend p [expr {$tend + 1e-6}] [lindex $p end]
        append d "V_$i $i 0 PWL([hold::pwl $p])\n"
    }
    foreach i $ins { if {![dict exists $pts $i]} { error "input $i is never driven" } }
    append d [oxb::control]
    # logic levels only: ngspice's default tolerances, as the function and
    # slice benches (char/spice.tcl's are the characterizer's: on the slice
    # 5x the time; Q's excursions here then move by about 1 mV)
    append d "option reltol=1e-3 chgtol=1e-14\n"
    set tmax [expr {[dict get $ramps fast] / $step_div}]
    append d [oxb::tran 50e-12 $tend $tmax]
    append d $meas
    append d ".endc\n.end\n"

    set outdir [file normalize $outdir]
    file mkdir $outdir
    set deck $outdir/hold.spice
    set log $outdir/hold.log
    set res $outdir/hold.txt
    file delete -force $res $log $log.err
    set fh [open $deck w]; puts -nonewline $fh $d; close $fh

    set out "run dut $dut corner $corner vdd $vdd offset $off netlist [list $netlist] deck [list $deck]\n"
    append out "expect windows [llength $wlines] reads [llength $rlines]\n"
    set t0 [clock milliseconds]
    # in the run's own folder: ngspice writes files of its own (bsim4v5.out)
    # into the working directory
    set here [pwd]; cd $outdir
    set st [catch {oxb::ngspice $deck $log} err opts]
    cd $here
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set txt [expr {[file exists $log] ? [hold::slurp $log] : ""}]
    set etxt [expr {[file exists $log.err] ? [hold::slurp $log.err] : ""}]
    set src "build/bias/hold/$corner/$dut/[file tail $log]"
    if {$st} {
        # a killed ngspice named with its signal, one that exited non-zero
        # with its first error line or status (oxb::ngjudge, char/ngrun.tcl)
        lassign [oxb::ngjudge $deck $st [dict get $opts -errorcode] $err $txt $etxt] - why
        append out "error [list "$why: $dut at $corner, deck $deck ($log)"]\n"
    } else {
        # any error in the logs (the one abort that oxb::tran reruns apart)
        set rerun [regexp {tran stopped short} $txt]
        foreach l [split "$etxt\n$txt" \n] {
            if {![regexp -nocase {\m(error|aborted)\M} $l]} continue
            if {$rerun && [regexp -nocase {timestep too small|simulation\(s\) aborted} $l]} continue
            append out "error [list "ngspice reported on $dut at $corner: [string trim $l] ($log)"]\n"
        }
    }
    # a failed run leaves no values: its error lines are what the judge reads
    if {[regexp -line {^error } $out]} {
        append out "# ngspice [format %.1f $secs] s: failed, no value read\n"
        set fh [open $res w]; puts -nonewline $fh $out; close $fh
        return $res
    }
    set vals [dict create]
    foreach {m k v} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)} $txt] { dict set vals [string tolower $k] $v }
    foreach wl $wlines {
        lassign $wl name o tag
        set base "${name}_${o}"
        append out "window [dict merge $tag [dict create emax [hold::val $vals ${base}_emax] emin [hold::val $vals ${base}_emin] \
            max [hold::val $vals ${base}_max] min [hold::val $vals ${base}_min] \
            vnb_min [hold::val $vals ${name}_vnb] vpb_max [hold::val $vals ${name}_vpb] src $src]]\n"
    }
    foreach rl $rlines {
        lassign $rl name tag
        append out "read [dict merge $tag [dict create got [hold::val $vals $name] src $src]]\n"
    }
    append out "# ngspice [format %.1f $secs] s, transient [hold::fmt $tend] s, largest step [hold::fmt $tmax] s\n"
    set fh [open $res w]; puts -nonewline $fh $out; close $fh
    return $res
}
# Inputs move to the levels of lvs (0/1) at time t: PWL points in the
# caller's pts (input -> points), last levels in lev; an input's first level
# holds from time 0
proc hold::move {t lvs} {
    upvar pts pts lev lev edge edge vdd vdd
    dict for {i v} $lvs {
        set x [expr {$v * $vdd}]
        if {![dict exists $lev $i]} {
            dict set pts $i [list 0 $x]
        } elseif {[dict get $lev $i] != $v} {
            set p0 [expr {[dict get $lev $i] * $vdd}]
            dict lappend pts $i $t $p0 [expr {$t + $edge}] $x
        }
        dict set lev $i $v
    }
}
proc hold::pwl {l} { return [join [lmap x $l {format %.6g $x}]] }
proc hold::val {vals k} { return [expr {[dict exists $vals $k] ? [dict get $vals $k] : "missing"}] }
# the levels of lv for the inputs a cell has
proc hold::only {lv ins} {
    set d [dict create]
    dict for {k v} $lv { if {$k in $ins} { dict set d $k $v } }
    return $d
}

# ---------------------------------------------------------------- self-test
# Every worst/extreme the judge takes, on unequal values in both orders, and
# every way a run can end: a test fails when min and max change places.
proc hold::unit {} {
    set bad 0; set n 0
    proc expect {what got want} {
        upvar bad bad n n
        incr n
        if {$got ne $want} { puts "BAD $what: got '$got', want '$want'"; incr bad } else { puts "ok  $what" }
    }
    # the extreme toward the wrong rail: max for a held 0, min for a held 1
    expect "held 0: wrong extreme is the max" [hold::wrong_extreme 0 0.3 0.1] 0.3
    expect "held 1: wrong extreme is the min" [hold::wrong_extreme 1 1.7 1.2] 1.2
    expect "held 0, excursion" [hold::excursion 0 0.3 -0.05 1.8] 0.3
    expect "held 1, excursion" [format %.3f [hold::excursion 1 1.85 1.2 1.8]] 0.600
    expect "held 0 crossed at 0.95 (lim 0.9)" [hold::crossed 0 0.95 0.0 0.9] 1
    expect "held 0 not crossed, min low" [hold::crossed 0 0.85 -0.95 0.9] 0
    expect "held 1 crossed at 0.85 (lim 0.9)" [hold::crossed 1 1.8 0.85 0.9] 1
    expect "held 1 not crossed, max high" [hold::crossed 1 2.0 0.95 0.9] 0
    # the greatest excursion of a list, both orders
    expect "worst of {0.1 a} {0.3 b}" [lindex [hold::worst {{0.1 a} {0.3 b}}] 1] b
    expect "worst of {0.3 b} {0.1 a}" [lindex [hold::worst {{0.3 b} {0.1 a}}] 1] b
    expect "worst of three, middle" [lindex [hold::worst {{0.1 a} {0.5 c} {0.3 b}}] 1] c
    # the judge on made-up run files
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hold_unit_[pid]]
    file mkdir $dir
    set lim {mid 0.5 high 0.8 low 0.2 offset 0.4}
    proc mk {dir name body} { set f $dir/$name.txt; set h [open $f w]; puts -nonewline $h $body; close $h; return $f }
    set hdr "run dut X corner c vdd 1.8 offset 0.4\nexpect windows 2 reads 1\n"
    set w0 {window state {Q=0 same} ramp fast out Q held 0 emax 0.0001 emin -0.0001 max %s min -0.001 vnb_min -0.4 vpb_max 2.2 src s}
    set w1 {window state {Q=1 same} ramp slow out Q held 1 emax 1.8 emin 1.7999 max 1.801 min %s vnb_min -0.4 vpb_max 2.2 src s}
    set rd {read state {Q=1 same} ramp slow step {capture D=0} out Q want 0 got %s src s}
    proc body {hdr w0 w1 rd a b c} { return "$hdr[format $w0 $a]\n[format $w1 $b]\n[format $rd $c]\n" }
    set good [mk $dir good [body $hdr $w0 $w1 $rd 0.002 1.799 0.01]]
    set good2 [mk $dir good2 [body $hdr $w0 $w1 $rd 0.003 1.7995 0.01]]
    lassign [hold::judge c [list [list A $good ""] [list B $good2 ""]] $lim] l
    expect "good runs pass" [string range $l 0 3] PASS
    expect "worst named (0.003 of B, not 0.002 of A)" [regexp {worst excursion toward the wrong rail 0.003 V \(B Q=0 same ramp fast} $l] 1
    lassign [hold::judge c [list [list B $good2 ""] [list A $good ""]] $lim] l
    expect "worst named, other order" [regexp {worst excursion toward the wrong rail 0.003 V \(B Q=0 same} $l] 1
    set c0 [mk $dir c0 [body $hdr $w0 $w1 $rd 0.95 1.79 0.01]]
    lassign [hold::judge c [list [list A $good ""] [list B $c0 ""]] $lim] l
    expect "a held 0 at 0.95 V fails, naming B state and ramp" [regexp {^FAIL .*: failing B \(1 of 2 netlists\): 1 of 4 windows crossed .*B Q=0 same ramp fast, bias: Q held 0 reached 0.95 V} $l] 1
    set c1 [mk $dir c1 [body $hdr $w0 $w1 $rd 0.002 0.85 0.01]]
    lassign [hold::judge c [list [list A $c1 ""]] $lim] l
    expect "a held 1 at 0.85 V fails" [regexp {^FAIL .*A Q=1 same ramp slow, bias: Q held 1 reached 0.85 V} $l] 1
    set en [mk $dir en [string map {{emin 1.7999} {emin 0.85}} [body $hdr $w0 $w1 $rd 0.002 1.79 0.01]]]
    lassign [hold::judge c [list [list A $en ""]] $lim] l
    expect "a held 1 at 0.85 V at sleep entry fails" [regexp {^FAIL .*A Q=1 same ramp slow, entry: Q held 1 reached 0.85 V} $l] 1
    set n1 [mk $dir n1 [body $hdr $w0 $w1 $rd 0.002 0.95 0.01]]
    lassign [hold::judge c [list [list A $n1 ""]] $lim] l
    expect "a held 1 at 0.95 V passes" [string range $l 0 3] PASS
    set rw [mk $dir rw [body $hdr $w0 $w1 $rd 0.002 1.79 0.5]]
    lassign [hold::judge c [list [list A $rw ""]] $lim] l
    expect "a capture read 0.5 V fails" [regexp {^FAIL .*values read after a window wrong: A Q=1 same ramp slow after: capture D=0: Q = 0.5 V} $l] 1
    set ms [mk $dir ms [body $hdr $w0 $w1 $rd missing 1.79 0.01]]
    lassign [hold::judge c [list [list A $ms ""]] $lim] l
    expect "a missing value fails" [regexp {^FAIL .*no measured Q max} $l] 1
    set er [mk $dir er "[body $hdr $w0 $w1 $rd 0.002 1.79 0.01]error {ngspice failed on A: Error: x}\n"]
    lassign [hold::judge c [list [list A $er ""]] $lim] l
    expect "an ngspice error fails" [regexp {^FAIL .*ngspice failed on A} $l] 1
    # a killed run leaves its error line and no values (hold::run)
    set kd [mk $dir kd "${hdr}error {ngspice was killed (hold.spice): SIGKILL (kill signal): A at c, deck /w/hold.spice (/w/hold.log)}\n"]
    lassign [hold::judge c [list [list A $good ""] [list B $kd ""]] $lim] l
    expect "a killed run fails, named first, its missing values not a second error" \
        [regexp {^FAIL .*: failing B \(1 of 2 netlists\): 1 run errors: B: ngspice was killed \(hold\.spice\): SIGKILL \(kill signal\): A at c, deck /w/hold\.spice \(/w/hold\.log\)$} $l] 1
    set nb [mk $dir nb [string map {{vnb_min -0.4} {vnb_min 0}} [body $hdr $w0 $w1 $rd 0.002 1.79 0.01]]]
    lassign [hold::judge c [list [list A $nb ""]] $lim] l
    expect "bodies not ramped fails" [regexp {^FAIL .*bodies did not reach the offset} $l] 1
    set cut [mk $dir cut "$hdr[format $w0 0.002]\n"]
    lassign [hold::judge c [list [list A $cut ""]] $lim] l
    expect "a cut run fails" [regexp {^FAIL .*1 windows and 0 reads} $l] 1
    set empty [mk $dir empty "run dut X corner c vdd 1.8\nexpect windows 0 reads 0\n"]
    lassign [hold::judge c [list [list A $empty ""]] $lim] l
    expect "a run that measured nothing fails" [regexp {^FAIL .*no hold window was measured} $l] 1
    lassign [hold::judge c [list [list A $dir/none.txt ""]] $lim] l
    expect "a missing run file fails" [regexp {^FAIL .*A: no result} $l] 1
    lassign [hold::judge c {} $lim] l
    expect "no run at all fails" [regexp {^FAIL .*no hold window was measured} $l] 1
    file delete -force $dir
    puts "[expr {$n - $bad}] of $n right"
    return $bad
}

# ---------------------------------------------------------------- main
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set mode [lindex $argv 0]
    switch -- $mode {
        run {
            lassign [lrange $argv 1 end] root dut corner netlist outdir
            source $root/char/corners.tcl
            source $root/char/cellinfo.tcl
            source $root/char/spice.tcl
            source $root/char/ngrun.tcl
            if {[catch {hold::run $root $dut $corner $netlist $outdir} err]} {
                # the judge finds no result file and names this
                puts "bias/hold.tcl run $dut $corner: $err"
                file delete -force $outdir/hold.txt
                exit 1
            }
        }
        judge {
            lassign [lrange $argv 1 4] root corner hdir
            set duts [lrange $argv 4 end]
            source $root/tcl/spec.tcl
            set lim [dict create mid [spec::value hold.mid_rail] high [spec::value func.high_level] \
                         low [spec::value func.low_level] offset [spec::value hold.offset]]
            set files [lmap d $duts {list $d $hdir/$corner/$d/hold.txt $hdir/$corner/$d/run.log}]
            lassign [hold::judge $corner $files $lim] line table
            set fh [open $hdir/$corner.txt w]; puts -nonewline $fh $table; close $fh
            puts -nonewline $table
            exit [expr {[string match "PASS *" $line] ? 0 : 1}]
        }
        unit {
            exit [expr {[hold::unit] ? 1 : 0}]
        }
        default { puts "usage: tclsh hold.tcl run|judge|unit ..."; exit 2 }
    }
}
