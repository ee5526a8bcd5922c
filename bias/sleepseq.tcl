# sleepseq.tcl -- the sleep entry/exit sequence gate of SPEC.md 8.8 (checks
# sleep_seq_<corner>): the 4-bit slice goes to sleep holding a pattern, wakes
# with it, and then shifts and writes cleanly.
#
# Bench, one ngspice transient per pattern and sleep corner (SPEC.md 4.4 and
# the ids sleep.<corner>), on the extracted slice
# (build/macro/pex/oxb_cfg_tile.pex.spice, subckt oxb_cfg_tile_flat) with its
# well diodes (bias/wells.tcl, the slice as it sits in the bank: mode array).
# VPWR, VNB and VPB are sources of this bench (VPWRX, VNBX, VPBX; the
# header's VPWR/VNB/VPB are left unloaded, as in bias/hold.tcl).  The sleep
# point (sleep.<corner>: VPWR_sleep, VNB, VPB) and the ramps (seq.supply_ramp,
# seq.bias_ramp) are read from spec/limits.txt at run time.
#   load     two clocks at VDD through the slice's own inputs (WE = 1,
#            SCE = 0, D0..D3): the complement of the pattern, then the
#            pattern (Q0..Q3 = 0101 and 1010: every bit held at 0 and at 1);
#   entry    CLK stopped low, every input to its isolation level (CLK 0,
#            SCE 0, WE 0, D0..D3 0, SI 0; RET, a feed-through wire, 0 V);
#            `iso_settle` at VDD; VPWR ramped from VDD to VPWR_sleep in
#            seq.supply_ramp, VPB following it (zero bias: VPB = VPWR, VNB =
#            0); then the bodies ramped to the sleep bias (VNB, VPB of the
#            point) in seq.bias_ramp;
#   dwell    `dwell` at the sleep point.  A transient of a few microseconds
#            cannot show a state lost slowly at VPWR_sleep: the DC retention
#            gate of SPEC.md 8.7 decides hold; this bench checks entry, exit
#            and the next capture;
#   exit     bodies back to zero bias in seq.bias_ramp, VPWR back to VDD in
#            seq.supply_ramp (VPB following), `wake_settle` at VDD; Q0..Q3
#            read (the pattern);
#   shift    four scan shifts (SCE = 1, WE = 0, D0..D3 at the complement of
#            what a shift brings, SI = the complement of Q0 each time: every
#            Q toggles at every clock and the held pattern leaves through
#            Q3), Q0..Q3 read after every clock against a 4-bit shift
#            register; then a parallel write of the complement through
#            D0..D3 (WE = 1, SCE = 0), read back.
# Inputs are driven from the domain's supply: each input is its logic level
# (a PWL source of 0/1) times v(VPWRX), so an input at 1 follows VPWR down
# and up.  The isolation levels here are all 0: no input is at 1 while VPWR
# is below VDD.
#
# Measured: over the sleep window (from the inputs' move to the wake read) in
# seven parts (isolate, supply down, bias in, dwell, bias out, supply up,
# settle), the maximum and minimum of v(Qk) / v(VPWRX) (Q as a part of the
# supply at that instant); VPWR, VNB, VPB at the middle of the dwell; every
# Q read after a clock and at wake.
#
# Verdict (judge): Q never crosses hold.mid_rail x VPWR in any part (the
# extreme toward the wrong rail: the maximum for a held 0, the minimum for a
# held 1), the dwell sat at the sleep point (within `point_tol`), every value
# read is a logic level (func.high_level / func.low_level of SPEC.md 5.4,
# x VDD) equal to the one expected.  A dead ngspice, an error in its logs, a
# missing measured value or a run that measured nothing is a FAIL naming the
# run.
#
# usage:
#   tclsh bias/sleepseq.tcl run   <root> <corner> <pattern> <netlist> <run dir>
#         ngspice in <run dir>: seq.spice, seq.log, seq.txt (measured
#         values, no verdict), seq.wave (VPWR, VNB, VPB, CLK, SCE, Q0..Q3)
#   tclsh bias/sleepseq.tcl judge <root> <corner> <seq dir> <pattern>...
#         reads <seq dir>/<corner>/<pattern>/seq.txt (run.log beside it);
#         writes <seq dir>/<corner>.txt; its last line printed is the verdict
#   tclsh bias/sleepseq.tcl svg   <root> <wave file> <run file> <out.svg>
#         the timing diagram (VPWR, VNB, VPB, CLK, SCE, Q1) of one run
#   tclsh bias/sleepseq.tcl patterns
#         the patterns, Q0..Q3 (mk/sleep_seq.mk)
#   tclsh bias/sleepseq.tcl unit
#         self-test of the judge on made-up results (files under $TMPDIR)

source [file join [file dirname [file normalize [info script]]] hold.tcl]

namespace eval sleepseq {
    # Settings of this bench that SPEC.md 8.8 does not fix (not limits):
    variable iso_settle  50e-9   ;# at VDD after the inputs take their isolation levels, before VPWR ramps
    variable dwell       500e-9  ;# at the sleep point
    variable wake_settle 100e-9  ;# at VDD after VPWR is back, before Q is read
    variable cycle    4e-9       ;# one load/shift/write clock: inputs move at 0, CLK rises at
    variable clk_rise 1.0e-9     ;#   1 ns and falls at 2.5 ns, Q is read at 3.8 ns
    variable clk_fall 2.5e-9
    variable read_at  3.8e-9
    variable edge     100e-12    ;# input, clock edges
    variable tmax     10e-9      ;# largest time step: Q's extremes within 0.001 x VPWR of a 2.5 ns step's (50 ns: 0.01)
    variable point_tol 0.005     ;# V: VPWR, VNB, VPB at the dwell's middle within this of the sleep point
    variable subckt oxb_cfg_tile_flat
    variable patterns {0101 1010}
    # the isolation levels (SPEC.md 8.8: clock stopped low, all data 0)
    variable iso {CLK 0 SCE 0 WE 0 SI 0 D0 0 D1 0 D2 0 D3 0}
    variable ins {CLK SCE WE SI D0 D1 D2 D3}
    variable outs {Q0 Q1 Q2 Q3}
    variable parts {isolate {supply down} {bias in} dwell {bias out} {supply up} settle}
}

# The sleep point of a corner: dict vpwr vnb vpb (spec value sleep.<corner>)
proc sleepseq::point {corner} {
    set v [split [spec::value sleep.$corner] ,]
    if {[llength $v] != 3} { error "sleep.$corner is '[spec::value sleep.$corner]', not VPWR_sleep,VNB,VPB" }
    foreach x $v { if {![string is double -strict $x]} { error "sleep.$corner: '$x' is not a number" } }
    lassign $v vs vnb vpb
    return [dict create vpwr $vs vnb $vnb vpb $vpb]
}

# ---------------------------------------------------------------- the judge
# Q as a part of the supply at each instant: a held 0 moves toward the wrong
# rail by its highest ratio, a held 1 by 1 less its lowest (hold::excursion
# with a supply of 1).
proc sleepseq::judge {corner files lim} {
    set mid [dict get $lim mid]; set hi [dict get $lim high]; set lo [dict get $lim low]
    variable point_tol; variable parts
    set errors {}; set crossings {}; set wrongreads {}; set offpoint {}; set excs {}
    set bad {}
    set nparts 0; set nread 0; set npoint 0; set ncp 0
    set perpart [dict create]
    set table "sleep entry and exit at $corner (SPEC.md 8.8): worst Q excursion toward the wrong rail, as a part of VPWR at that instant\n"
    append table "(window: from the inputs' move to their isolation levels to the wake read; limit: hold.mid_rail; ngspice's\n"
    append table " default tolerances: excursions under about 0.002 x VPWR are at the solver's resolution; a negative one: Q moved\n"
    append table " away from the wrong rail, beyond its own)\n"
    append table [format "%-8s %-12s %-40s %s\n" pattern part "worst (output held)" "excursion / limit"]
    foreach df $files {
        lassign $df pat file log
        if {![file exists $file]} {
            set why "no result"
            if {$log ne "" && [file exists $log]} {
                set t [string trim [hold::slurp $log]]
                if {$t ne ""} { set why "no result: [lindex [split $t \n] end]" }
            }
            lappend errors "pattern $pat: $why ($file)"
            lappend bad $pat
            continue
        }
        set vdd ""; set pt ""; set expp -1; set expr_ -1; set expt -1; set gotp 0; set gotr 0; set gott 0
        set n0 [expr {[llength $errors] + [llength $crossings] + [llength $wrongreads] + [llength $offpoint]}]
        foreach line [split [hold::slurp $file] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {[catch {llength $line}]} { lappend errors "pattern $pat: unreadable line in $file: $line"; continue }
            set r [lrange $line 1 end]
            switch -- [lindex $line 0] {
                run {
                    if {[catch {set vdd [dict get $r vdd]; set pt [dict get $r point]}]} { lappend errors "pattern $pat: no vdd or sleep point in $file" }
                }
                expect {
                    set expp [dict get $r parts]; set expr_ [dict get $r reads]; set expt [dict get $r points]
                }
                error { lappend errors "pattern $pat: [lindex $line 1]" }
                window {}
                part {
                    incr gotp
                    set o [dict get $r out]; set held [dict get $r held]
                    set what "pattern $pat, [dict get $r part]"
                    set vals {}
                    foreach k {max min} {
                        set v [dict get $r $k]
                        if {![string is double -strict $v]} { lappend errors "$what: no measured $o/VPWR $k ([dict get $r src])"; set vals {}; break }
                        lappend vals $v
                    }
                    if {![llength $vals]} continue
                    lassign $vals vmax vmin
                    incr nparts
                    set e [hold::excursion $held $vmax $vmin 1.0]
                    set w [hold::wrong_extreme $held $vmax $vmin]
                    lappend excs [list $e "$what: $o held $held reached [hold::fmt $w] x VPWR"]
                    dict lappend perpart [dict get $r part] [list $e "$pat: $o held $held"]
                    if {[hold::crossed $held $vmax $vmin $mid]} {
                        lappend crossings "$what: $o held $held reached [hold::fmt $w] x VPWR (limit [hold::fmt $mid])"
                        incr ncp
                    }
                }
                point {
                    incr gott
                    if {$pt eq ""} continue
                    # the point the spec gives now (the run states the one it read)
                    if {[dict exists $lim point]} { set pt [dict get $lim point] }
                    set what "pattern $pat, dwell"
                    set ok 1
                    foreach k {vpwr vnb vpb} {
                        set v [dict get $r $k]
                        if {![string is double -strict $v]} { lappend errors "$what: no measured $k ([dict get $r src])"; set ok 0; continue }
                        if {abs($v - [dict get $pt $k]) > $point_tol} {
                            lappend offpoint "$what: [string toupper $k] [hold::fmt $v] V, the sleep point's [dict get $pt $k] V"
                        }
                    }
                    incr npoint $ok
                }
                read {
                    incr gotr
                    set o [dict get $r out]; set want [dict get $r want]; set v [dict get $r got]
                    set what "pattern $pat, [dict get $r step]"
                    if {![string is double -strict $v] || $vdd eq ""} { lappend errors "$what: no measured $o ([dict get $r src])"; continue }
                    incr nread
                    set ok [expr {$want ? $v >= $hi * $vdd : $v <= $lo * $vdd}]
                    if {!$ok} { lappend wrongreads "$what: $o = [hold::fmt $v] V, must be $want" }
                }
                default { lappend errors "pattern $pat: unknown line in $file: $line" }
            }
        }
        if {$expp < 0} { lappend errors "pattern $pat: the run did not finish (no expect line in $file)" }
        if {$expp >= 0 && ($gotp != $expp || $gotr != $expr_ || $gott != $expt)} {
            lappend errors "pattern $pat: $gotp parts, $gotr reads and $gott points in $file, the bench set $expp, $expr_ and $expt"
        }
        if {$expp == 0 || $expr_ == 0 || $expt == 0} { lappend errors "pattern $pat: the bench set no part, read or point" }
        if {[llength $errors] + [llength $crossings] + [llength $wrongreads] + [llength $offpoint] > $n0} { lappend bad $pat }
    }
    foreach p $parts {
        if {![dict exists $perpart $p]} continue
        lassign [hold::worst [dict get $perpart $p]] e st
        append table [format "%-8s %-12s %-40s %s / %s\n" [lindex [split $st :] 0] $p [string trim [lindex [split $st :] 1]] [hold::fmt $e] [hold::fmt $mid]]
    }
    if {$nparts == 0} { lappend errors "no part of a sleep window was measured" }
    if {$nread == 0} { lappend errors "no value was read" }
    if {$npoint == 0} { lappend errors "no sleep point was measured" }
    set head "sleep entry and exit at $corner (SPEC.md 8.8: slice with well diodes, [llength $files] patterns)"
    set why {}
    if {[llength $errors]} { lappend why "[llength $errors] run errors: [join [lrange $errors 0 2] {; }][expr {[llength $errors] > 3 ? "; ..." : ""}]" }
    if {[llength $crossings]} { lappend why "$ncp of $nparts parts crossed [hold::fmt $mid] x VPWR: [join [lrange $crossings 0 3] {; }][expr {[llength $crossings] > 4 ? "; ..." : ""}]" }
    if {[llength $offpoint]} { lappend why "not at the sleep point: [join [lrange $offpoint 0 2] {; }]" }
    if {[llength $wrongreads]} { lappend why "[llength $wrongreads] of $nread values read wrong: [join [lrange $wrongreads 0 3] {; }][expr {[llength $wrongreads] > 4 ? "; ..." : ""}]" }
    set w [hold::worst $excs]
    if {[llength $why]} {
        set who [expr {[llength $bad] ? "failing pattern [join $bad {, }] ([llength $bad] of [llength $files])" : "failing no pattern"}]
        set line "FAIL $head: $who: [join $why {; }]"
    } else {
        set line "PASS $head: Q on its side of [hold::fmt $mid] x VPWR in all $nparts parts, worst excursion toward the wrong rail [hold::fmt [lindex $w 0]] x VPWR ([lindex $w 1]); the sleep point reached; $nread values read right (load, wake, shifts, write)"
    }
    append table "$line\n"
    return [list $line $table]
}

# ---------------------------------------------------------------- the bench
proc sleepseq::run {root corner pat netlist outdir} {
    variable iso_settle; variable dwell; variable wake_settle; variable cycle; variable clk_rise
    variable clk_fall; variable read_at; variable edge; variable tmax; variable subckt
    variable iso; variable ins; variable outs; variable parts
    if {![regexp {^[01]{4}$} $pat]} { error "pattern '$pat' is not four bits Q0..Q3" }
    set netlist [file normalize $netlist]
    set vdd [dict get [oxb::corner $corner] vdd]
    set pt [sleepseq::point $corner]
    set vs [dict get $pt vpwr]; set vnb [dict get $pt vnb]; set vpb [dict get $pt vpb]
    set sr [spec::value seq.supply_ramp]; set br [spec::value seq.bias_ramp]
    set pins [oxb::subckt_pins $netlist $subckt]
    foreach p [concat $ins $outs {VPWR VGND VNB VPB RET}] {
        if {$p ni $pins} { error "$subckt in $netlist has no pin $p" }
    }
    foreach p $pins {
        if {$p ni [concat $ins $outs {VPWR VGND VNB VPB RET}]} { error "$subckt: pin $p has no level in this bench" }
    }
    set bits [split $pat ""]
    set nbits [lmap b $bits {expr {1-$b}}]
    set geom [oxb::wells::geometry oxb_cfg_tile [list $root/build/macro/mag $root/build/mag] array]

    # ---- the program: {cycle desc levels reads} and one {sleep}
    set prog {}
    set rd {x {set o {}; foreach q {Q0 Q1 Q2 Q3} b $x { lappend o [list $q $b] }; return $o}}
    lappend prog [list cycle "load: write [join $nbits {}]" [sleepseq::write $nbits] [apply $rd $nbits]]
    lappend prog [list cycle "load: write $pat" [sleepseq::write $bits] [apply $rd $bits]]
    lappend prog [list sleep]
    set reg $bits
    for {set k 1} {$k <= 4} {incr k} {
        set si [expr {1 - [lindex $reg 0]}]
        set reg [concat [list $si] [lrange $reg 0 2]]
        set lv [dict create SCE 1 WE 0 SI $si]
        foreach j {0 1 2 3} { dict set lv D$j [expr {1 - [lindex $reg $j]}] }
        lappend prog [list cycle "shift $k (SI=$si, SCE=1)" $lv [apply $rd $reg]]
    }
    set nreg [lmap b $reg {expr {1-$b}}]
    lappend prog [list cycle "write [join $nreg {}] (WE=1)" [sleepseq::write $nreg] [apply $rd $nreg]]

    # ---- the time line
    set f {format %.6g}
    set t 0.0
    set pts [dict create]; set lev [dict create]
    set vp [list 0 $vdd]; set nbp [list 0 0]; set pbp [list 0 $vdd]
    set meas ""; set plines {}; set rlines {}; set tlines {}
    set nr 0
    foreach s $prog {
        if {[lindex $s 0] eq "cycle"} {
            lassign $s - desc lv reads
            sleepseq::move $t [dict merge [dict create CLK 0] $lv]
            sleepseq::move [expr {$t + $clk_rise}] {CLK 1}
            sleepseq::move [expr {$t + $clk_fall}] {CLK 0}
            foreach r $reads {
                lassign $r o want
                append meas "meas tran r$nr find v($o) at=[{*}$f [expr {$t + $read_at}]]\n"
                lappend rlines [list r$nr [dict create step $desc out $o want $want]]
                incr nr
            }
            set t [expr {$t + $cycle}]
            continue
        }
        # the sleep window: part boundaries
        sleepseq::move $t $iso
        set b [list $t]
        foreach d [list $iso_settle $sr $br $dwell $br $sr $wake_settle] { lappend b [expr {[lindex $b end] + $d}] }
        lassign $b t0 t1 t2 t3 t4 t5 t6 t7
        lappend vp $t1 $vdd $t2 $vs $t5 $vs $t6 $vdd
        lappend nbp $t2 0 $t3 $vnb $t4 $vnb $t5 0
        lappend pbp $t1 $vdd $t2 $vs $t3 $vpb $t4 $vpb $t5 $vs $t6 $vdd
        foreach p $parts a [lrange $b 0 end-1] z [lrange $b 1 end] k {0 1 2 3 4 5 6} {
            foreach o $outs hv $bits {
                set n p${k}_[string tolower $o]
                append meas "meas tran ${n}_max max r[string tolower $o] from=[{*}$f $a] to=[{*}$f $z]\n"
                append meas "meas tran ${n}_min min r[string tolower $o] from=[{*}$f $a] to=[{*}$f $z]\n"
                lappend plines [list $n [dict create part $p out $o held $hv]]
            }
        }
        set tm [expr {($t3 + $t4) / 2}]
        foreach k {vpwr vnb vpb} { append meas "meas tran pt_$k find v(${k}x) at=[{*}$f $tm]\n" }
        lappend tlines pt
        foreach o $outs hv $bits {
            append meas "meas tran r$nr find v($o) at=[{*}$f $t7]\n"
            lappend rlines [list r$nr [dict create step "wake (after the sleep window)" out $o want $hv]]
            incr nr
        }
        set t $t7
        set window [list $t0 $t7]
        set bounds $b
    }
    set tend $t
    set tail [expr {$tend + 1e-6}]
    lappend vp $tail $vdd; lappend nbp $tail 0; lappend pbp $tail $vdd

    # ---- the deck
    # the header's models through oxb::model_lines: the section's transistor
    # and diode models only (the slice and its well diodes use no other);
    # measured on the tt run, every value equal to the full section's, in
    # half the CPU time (8.7 s against 17.4 s)
    set d [oxb::deck_header $corner $netlist]
    set ml [string map {\\ \\\\ & \\&} [string trimright [oxb::model_lines [dict get [oxb::corner $corner] lib]] \n]]
    if {[regsub -line {^\.lib .*$} $d $ml d] != 1} { error "oxb::deck_header no longer has one .lib line for oxb::model_lines to replace" }
    set dpins [lmap p $pins {expr {$p in {VPWR VNB VPB} ? "${p}X" : $p}}]
    append d "XDUT [join $dpins] $subckt\n"
    append d "VRET RET 0 0\n"
    append d "VPWRX VPWRX 0 PWL([hold::pwl $vp])\nVNBX VNBX 0 PWL([hold::pwl $nbp])\nVPBX VPBX 0 PWL([hold::pwl $pbp])\n"
    append d "* well diodes of the slice as it sits in the bank (bias/wells.tcl)\n"
    append d [oxb::wells::spice T $geom VSUBS VNBX VPBX]
    append d "* inputs from the domain's supply: level (0/1) x VPWR\n"
    foreach i $ins {
        if {![dict exists $pts $i]} { error "input $i is never driven" }
        set p [dict get $pts $i]
        lappend p $tail [lindex $p end]
        set l lv_[string tolower $i]
        append d "V_$l $l 0 PWL([hold::pwl $p])\nB_$i $i 0 V = v($l) * v(VPWRX)\n"
    }
    append d [oxb::control]
    # logic levels only: ngspice's default tolerances, as bias/hold.tcl
    append d "option reltol=1e-3 chgtol=1e-14\n"
    append d [oxb::tran 50e-12 $tend $tmax]
    foreach o $outs { append d "let r[string tolower $o] = v($o) / v(VPWRX)\n" }
    append d $meas
    append d "wrdata seq.wave v(VPWRX) v(VNBX) v(VPBX) v(CLK) v(SCE) [join [lmap o $outs {string cat v( $o )}]]\n"
    append d ".endc\n.end\n"

    set outdir [file normalize $outdir]
    file mkdir $outdir
    set deck $outdir/seq.spice; set log $outdir/seq.log; set res $outdir/seq.txt
    file delete -force $res $log $log.err $outdir/seq.wave $outdir/seq.wave.data
    set fh [open $deck w]; puts -nonewline $fh $d; close $fh

    set out "run corner $corner pattern $pat vdd $vdd point [list $pt] supply_ramp $sr bias_ramp $br netlist [list $netlist] deck [list $deck]\n"
    append out "window [list from [lindex $window 0] to [lindex $window 1] bounds $bounds parts $parts]\n"
    append out "expect parts [llength $plines] reads [llength $rlines] points [llength $tlines]\n"
    set c0 [clock milliseconds]
    set here [pwd]; cd $outdir
    set st [catch {oxb::ngspice $deck $log} err]
    cd $here
    set secs [expr {([clock milliseconds] - $c0) / 1000.0}]
    set txt [expr {[file exists $log] ? [hold::slurp $log] : ""}]
    set etxt [expr {[file exists $log.err] ? [hold::slurp $log.err] : ""}]
    set src "build/bias/sleepseq/$corner/$pat/[file tail $log]"
    if {$st} {
        set first [lindex [regexp -inline -line -nocase {^.*\m(error|aborted)\M.*$} "$etxt\n$txt"] 0]
        append out "error [list "ngspice failed on pattern $pat at $corner: [string trim [expr {$first ne "" ? $first : $err}]] ($log)"]\n"
    } else {
        set rerun [regexp {tran stopped short} $txt]
        foreach l [split "$etxt\n$txt" \n] {
            if {![regexp -nocase {\m(error|aborted)\M} $l]} continue
            if {$rerun && [regexp -nocase {timestep too small|simulation\(s\) aborted} $l]} continue
            append out "error [list "ngspice reported on pattern $pat at $corner: [string trim $l] ($log)"]\n"
        }
    }
    set vals [dict create]
    foreach {m k v} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)} $txt] { dict set vals [string tolower $k] $v }
    foreach pl $plines {
        lassign $pl n tag
        append out "part [dict merge $tag [dict create max [hold::val $vals ${n}_max] min [hold::val $vals ${n}_min] src $src]]\n"
    }
    foreach tl $tlines {
        append out "point [dict create vpwr [hold::val $vals pt_vpwr] vnb [hold::val $vals pt_vnb] vpb [hold::val $vals pt_vpb] src $src]\n"
    }
    foreach rl $rlines {
        lassign $rl n tag
        append out "read [dict merge $tag [dict create got [hold::val $vals $n] src $src]]\n"
    }
    append out "# ngspice [format %.1f $secs] s, transient [hold::fmt $tend] s, largest step [hold::fmt $tmax] s\n"
    set fh [open $res w]; puts -nonewline $fh $out; close $fh
    return $res
}
# the levels of a parallel write of bits (Q0..Q3) through D0..D3
proc sleepseq::write {bits} {
    set d [dict create SCE 0 WE 1 SI 0]
    foreach k {0 1 2 3} { dict set d D$k [lindex $bits $k] }
    return $d
}
# Inputs move to the logic levels of lvs (0/1) at time t: PWL points in the
# caller's pts (input -> points), last levels in lev; an input's first level
# holds from time 0
proc sleepseq::move {t lvs} {
    upvar pts pts lev lev edge edge
    dict for {i v} $lvs {
        if {![dict exists $lev $i]} {
            dict set pts $i [list 0 $v]
        } elseif {[dict get $lev $i] != $v} {
            dict lappend pts $i $t [dict get $lev $i] [expr {$t + $edge}] $v
        }
        dict set lev $i $v
    }
}

# ---------------------------------------------------------------- the diagram
# The timing diagram of one run (its seq.wave and seq.txt): VPWR, VNB, VPB on
# one panel, CLK, SCE and one Q below.  The time axis is piecewise linear:
# the load, each part of the sleep window and the shifts each get a column
# of their own scale (their lengths run from 4 ns to 1 us), labelled with
# their duration.  Each trace keeps, per pixel column, its first, lowest,
# highest and last point.
proc sleepseq::svg {wavefile runfile q} {
    set run {}; set win {}
    foreach line [split [hold::slurp $runfile] \n] {
        switch -- [lindex $line 0] { run { set run [lrange $line 1 end] } window { set win [lrange $line 1 end] } }
    }
    if {![llength $run] || ![llength $win]} { error "$runfile: no run or window line" }
    set vdd [dict get $run vdd]; set pt [dict get $run point]
    set names {VPWR VNB VPB CLK SCE Q0 Q1 Q2 Q3}
    set qi [lsearch $names $q]
    if {$qi < 5} { error "no output $q in the wave file (Q0..Q3)" }
    # columns: time and value of each vector in turn
    set data [dict create]
    set tend 0
    foreach line [split [hold::slurp $wavefile] \n] {
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 2*[llength $names]} continue
        set t [lindex $f 0]
        foreach n $names k [lsearch -all $names *] { dict lappend data $n $t [lindex $f [expr {2*$k+1}]] }
        set tend $t
    }
    if {![dict size $data]} { error "$wavefile holds no waveform" }
    # the time axis: {name t0 t1 width}
    set b [dict get $win bounds]
    set segs [list [list load 0 [lindex $b 0] 90]]
    foreach p [dict get $win parts] t0 [lrange $b 0 end-1] t1 [lrange $b 1 end] {
        set w [expr {$p in {isolate settle} ? 62 : ($p eq "dwell" ? 86 : 92)}]
        lappend segs [list $p $t0 $t1 $w]
    }
    lappend segs [list "shift, write" [lindex $b end] $tend 130]
    set x0 120; set xs {}
    set x $x0
    foreach s $segs { lappend xs $x; set x [expr {$x + [lindex $s 3]}] }
    set xr $x
    proc ::sleepseq::tx {t segs xs} {
        foreach s $segs x $xs {
            lassign $s - a z w
            if {$t <= $z || $s eq [lindex $segs end]} { return [expr {$x + ($t - $a) / ($z - $a) * $w}] }
        }
    }
    set W [expr {$xr + 40}]
    # panels: {title traces ymin ymax height}
    set vlo [expr {min(0.0, [dict get $pt vnb]) - 0.1}]; set vhi [expr {$vdd + 0.15}]
    set panels [list [list "VPWR, VNB, VPB\n(V)" {VPWR VNB VPB} $vlo $vhi 170] \
                     [list "CLK" CLK -0.1 $vhi 50] [list "SCE" SCE -0.1 $vhi 50] [list $q $q -0.1 $vhi 80]]
    set colors {VPWR #d62728 VNB #1f77b4 VPB #2ca02c CLK #333333 SCE #333333}
    set top 70; set gap 22
    set H $top
    foreach p $panels { set H [expr {$H + [lindex $p 4] + $gap}] }
    set H [expr {$H + 50}]
    set s "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" viewBox=\"0 0 $W $H\" font-family=\"sans-serif\" font-size=\"11\">\n"
    append s "<rect width=\"$W\" height=\"$H\" fill=\"white\"/>\n"
    set c [dict get $run corner]
    append s "<text x=\"[expr {$W/2}]\" y=\"20\" text-anchor=\"middle\" font-size=\"14\">Sleep entry and exit of the 4-bit slice (SPEC.md 8.8), $c, Q0..Q3 = [dict get $run pattern]: extracted slice with well diodes</text>\n"
    append s "<text x=\"[expr {$W/2}]\" y=\"36\" text-anchor=\"middle\">VDD $vdd V; sleep point VPWR [dict get $pt vpwr] V, VNB [dict get $pt vnb] V, VPB [dict get $pt vpb] V; ramps: supply [sleepseq::dur [dict get $run supply_ramp]], bias [sleepseq::dur [dict get $run bias_ramp]]; inputs at their isolation levels (all 0)</text>\n"
    # segment columns and labels
    foreach sg $segs x $xs {
        lassign $sg name a z w
        set xm [expr {$x + $w/2.0}]
        append s "<line x1=\"$x\" y1=\"[expr {$top-12}]\" x2=\"$x\" y2=\"[expr {$H-44}]\" stroke=\"#bbbbbb\" stroke-dasharray=\"3,3\"/>\n"
        append s "<text x=\"$xm\" y=\"[expr {$top-16}]\" text-anchor=\"middle\">$name</text>\n"
        append s "<text x=\"$xm\" y=\"[expr {$H-30}]\" text-anchor=\"middle\" fill=\"#555555\">[sleepseq::dur [expr {$z - $a}]]</text>\n"
    }
    append s "<line x1=\"$xr\" y1=\"[expr {$top-12}]\" x2=\"$xr\" y2=\"[expr {$H-44}]\" stroke=\"#bbbbbb\" stroke-dasharray=\"3,3\"/>\n"
    append s "<text x=\"[expr {$W/2}]\" y=\"[expr {$H-12}]\" text-anchor=\"middle\" fill=\"#555555\">time: each column to its own scale, its length below (bias/sleepseq.tcl, the run's waveforms; make sleep-seq-svg)</text>\n"
    set y $top
    foreach p $panels {
        lassign $p title traces lo hi ph
        set fy [list apply {{v y ph lo hi} { expr {$y + $ph - ($v - $lo) / ($hi - $lo) * $ph} }}]
        append s "<rect x=\"$x0\" y=\"$y\" width=\"[expr {$xr - $x0}]\" height=\"$ph\" fill=\"none\" stroke=\"black\"/>\n"
        foreach tl [split $title \n] k {0 1} { if {$tl ne ""} { append s "<text x=\"[expr {$x0-6}]\" y=\"[expr {$y + $ph/2 + 4 + 14*$k}]\" text-anchor=\"end\">$tl</text>\n" } }
        if {[llength $traces] > 1} {
            # grid lines at the levels of the sequence; a label within 9 px of
            # the one below it is moved up
            set ly 1e9
            foreach v [lsort -unique -real [list 0 [dict get $pt vnb] [dict get $pt vpwr] [dict get $pt vpb] $vdd]] {
                set yy [format %.1f [{*}$fy $v $y $ph $lo $hi]]
                append s "<line x1=\"$x0\" y1=\"$yy\" x2=\"$xr\" y2=\"$yy\" stroke=\"#eeeeee\"/>\n"
                set ly [expr {min($yy + 4, $ly - 9)}]
                append s "<text x=\"[expr {$xr+4}]\" y=\"[format %.1f $ly]\">$v</text>\n"
            }
            set lx [expr {$x0 + 6}]
            foreach tr $traces {
                append s "<text x=\"$lx\" y=\"[expr {$y+14}]\" fill=\"[dict get $colors $tr]\">$tr</text>\n"
                incr lx 44
            }
        }
        foreach tr $traces {
            set col [expr {[dict exists $colors $tr] ? [dict get $colors $tr] : "#9467bd"}]
            set cols [dict create]
            foreach {t v} [dict get $data $tr] {
                set px [expr {int([sleepseq::tx $t $segs $xs])}]
                dict lappend cols $px [list $t $v]
            }
            set pts {}
            dict for {px l} $cols {
                set keep [list [lindex $l 0] [lindex $l end]]
                set sorted [lsort -real -index 1 $l]
                lappend keep [lindex $sorted 0] [lindex $sorted end]
                foreach tv [lsort -unique -real -index 0 $keep] {
                    lassign $tv t v
                    set xy "[format %.1f [sleepseq::tx $t $segs $xs]],[format %.1f [{*}$fy $v $y $ph $lo $hi]]"
                    if {$xy ne [lindex $pts end]} { lappend pts $xy }
                }
            }
            # a point between two at its own height adds nothing
            set keep {}
            set n [llength $pts]
            for {set i 0} {$i < $n} {incr i} {
                set yy [lindex [split [lindex $pts $i] ,] 1]
                if {$i > 0 && $i < $n-1 && $yy eq [lindex [split [lindex $pts $i-1] ,] 1] && $yy eq [lindex [split [lindex $pts $i+1] ,] 1]} continue
                lappend keep [lindex $pts $i]
            }
            # VPB dashed: at zero bias it lies on VPWR
            set dash [expr {$tr eq "VPB" ? " stroke-dasharray=\"6,4\"" : ""}]
            append s "<polyline fill=\"none\" stroke=\"$col\" stroke-width=\"1.4\"$dash points=\"[join $keep { }]\"/>\n"
        }
        set y [expr {$y + $ph + $gap}]
    }
    append s "</svg>\n"
    return $s
}
proc sleepseq::dur {t} {
    if {$t >= 0.9995e-6} { return "[format %.3g [expr {$t*1e6}]] us" }
    return "[format %.3g [expr {$t*1e9}]] ns"
}

# ---------------------------------------------------------------- self-test
# The judge on made-up run files: every extreme it takes on unequal values in
# both orders (a test fails when min and max change places), every way a
# run can end.
proc sleepseq::unit {} {
    set bad 0; set n 0
    proc expect {what got want} {
        upvar bad bad n n
        incr n
        if {$got ne $want} { puts "BAD $what: got '$got', want '$want'"; incr bad } else { puts "ok  $what" }
    }
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sleepseq_unit_[pid]]
    file mkdir $dir
    set lim {mid 0.5 high 0.8 low 0.2}
    proc mk {dir name body} { set f $dir/$name.txt; set h [open $f w]; puts -nonewline $h $body; close $h; return $f }
    # one run: Q0 held 0 and Q1 held 1 in two parts; the point; two reads
    proc body {args} {
        set v [dict merge {max0 0.01 min0 -0.02 max1 1.3 min1 0.98 vnb -0.4 r1 1.8 w1 1 np 4 cut 0} $args]
        dict with v {}
        set t "run corner c pattern 0101 vdd 1.8 point {vpwr 0.35 vnb -0.4 vpb 0.45} supply_ramp 1e-6 bias_ramp 1e-6\n"
        append t "window from 0 to 1 bounds {0 1} parts {dwell}\n"
        append t "expect parts $np reads 2 points 1\n"
        append t "part part dwell out Q0 held 0 max $max0 min $min0 src s\n"
        append t "part part {supply up} out Q0 held 0 max 0.001 min -0.001 src s\n"
        append t "part part dwell out Q1 held 1 max $max1 min $min1 src s\n"
        if {!$cut} { append t "part part {supply up} out Q1 held 1 max 1.01 min 0.999 src s\n" }
        append t "point vpwr 0.35 vnb $vnb vpb 0.45 src s\n"
        append t "read step {wake (after the sleep window)} out Q0 want 0 got 0.001 src s\n"
        append t "read step {wake (after the sleep window)} out Q1 want $w1 got $r1 src s\n"
        return $t
    }
    # the extreme toward the wrong rail, unequal values in both orders: the
    # crossing extreme is the max for a held 0 and the min for a held 1
    expect "held 0: max 0.6, min 0.1: crossed (the max)" [hold::crossed 0 0.6 0.1 0.5] 1
    expect "held 0: max 0.4, min -0.6: not crossed" [hold::crossed 0 0.4 -0.6 0.5] 0
    expect "held 1: min 0.4, max 1.2: crossed (the min)" [hold::crossed 1 1.2 0.4 0.5] 1
    expect "held 1: min 0.6, max 0.9: not crossed" [hold::crossed 1 0.9 0.6 0.5] 0
    set good [mk $dir good [body]]
    lassign [sleepseq::judge c [list [list 0101 $good ""]] $lim] l
    expect "a good run passes" [string range $l 0 3] PASS
    set c0 [mk $dir c0 [body max0 0.6 min0 0.1]]
    lassign [sleepseq::judge c [list [list 0101 $c0 ""]] $lim] l
    expect "held 0 reaching 0.6 x VPWR (min 0.1) fails, naming the bit and part" [regexp {^FAIL .*failing pattern 0101 \(1 of 1\): 1 of 4 parts crossed 0\.5 x VPWR: pattern 0101, dwell: Q0 held 0 reached 0\.6 x VPWR} $l] 1
    set c1 [mk $dir c1 [body min1 0.4 max1 1.2]]
    lassign [sleepseq::judge c [list [list 0101 $c1 ""]] $lim] l
    expect "held 1 falling to 0.4 x VPWR (max 1.2) fails, naming the bit" [regexp {^FAIL .*pattern 0101, dwell: Q1 held 1 reached 0\.4 x VPWR} $l] 1
    set n0 [mk $dir n0 [body max0 0.4 min0 -0.6]]
    lassign [sleepseq::judge c [list [list 0101 $n0 ""]] $lim] l
    expect "held 0 at max 0.4, min -0.6 passes" [string range $l 0 3] PASS
    set n1 [mk $dir n1 [body min1 0.6 max1 1.45]]
    lassign [sleepseq::judge c [list [list 0101 $n1 ""]] $lim] l
    expect "held 1 at min 0.6, max 1.45 passes" [string range $l 0 3] PASS
    # the worst excursion named: Q0's 0.4 (held 0, its max) beside Q1's
    # 0.3 (held 1, 1 - its min 0.7), files in both orders
    set wa [mk $dir wa [body max0 0.4 min0 -0.3]]
    set wb [string map {0101 1010} [body max0 0.01 min0 -0.45 min1 0.7 max1 1.49]]
    set wb [mk $dir wb $wb]
    lassign [sleepseq::judge c [list [list 0101 $wa ""] [list 1010 $wb ""]] $lim] l
    expect "worst named (0.4 of Q0 held 0, 0101)" [regexp {worst excursion toward the wrong rail 0\.4 x VPWR \(pattern 0101, dwell: Q0 held 0 reached 0\.4 x VPWR\)} $l] 1
    lassign [sleepseq::judge c [list [list 1010 $wb ""] [list 0101 $wa ""]] $lim] l
    expect "worst named, files in the other order" [regexp {worst excursion toward the wrong rail 0\.4 x VPWR \(pattern 0101, dwell: Q0 held 0} $l] 1
    set wc [mk $dir wc [body max0 0.2 min0 -0.45 min1 0.65 max1 1.49]]
    lassign [sleepseq::judge c [list [list 0101 $wc ""]] $lim] l
    expect "worst named: Q1's 0.35 (min 0.65) beside Q0's 0.2 (min -0.45)" [regexp {worst excursion toward the wrong rail 0\.35 x VPWR \(pattern 0101, dwell: Q1 held 1 reached 0\.65 x VPWR\)} $l] 1
    set rw [mk $dir rw [body r1 0.3]]
    lassign [sleepseq::judge c [list [list 0101 $rw ""]] $lim] l
    expect "a wake read of 0.3 V for a 1 fails, naming it" [regexp {^FAIL .*1 of 2 values read wrong: pattern 0101, wake \(after the sleep window\): Q1 = 0\.3 V, must be 1} $l] 1
    set rz [mk $dir rz [body r1 1.0 w1 0]]
    lassign [sleepseq::judge c [list [list 0101 $rz ""]] $lim] l
    expect "a read of 1.0 V for a 0 fails" [regexp {^FAIL .*Q1 = 1 V, must be 0} $l] 1
    set pt [mk $dir pt [body vnb -0.2]]
    lassign [sleepseq::judge c [list [list 0101 $pt ""]] $lim] l
    expect "the sleep point not reached fails" [regexp {^FAIL .*not at the sleep point: pattern 0101, dwell: VNB -0\.2 V, the sleep point's -0\.4 V} $l] 1
    lassign [sleepseq::judge c [list [list 0101 $good ""]] [dict merge $lim {point {vpwr 0.35 vnb -0.3 vpb 0.45}}]] l
    expect "a run at a sleep point the spec no longer gives fails" [regexp {^FAIL .*not at the sleep point: pattern 0101, dwell: VNB -0\.4 V, the sleep point's -0\.3 V} $l] 1
    set ms [mk $dir ms [body max0 missing]]
    lassign [sleepseq::judge c [list [list 0101 $ms ""]] $lim] l
    expect "a missing value fails" [regexp {^FAIL .*no measured Q0/VPWR max} $l] 1
    set er [mk $dir er "[body]error {ngspice failed on pattern 0101 at c: Error: x}\n"]
    lassign [sleepseq::judge c [list [list 0101 $er ""]] $lim] l
    expect "an ngspice error fails, naming the run" [regexp {^FAIL .*failing pattern 0101 .*ngspice failed on pattern 0101} $l] 1
    set cut [mk $dir cut [body cut 1]]
    lassign [sleepseq::judge c [list [list 0101 $cut ""]] $lim] l
    expect "a cut run fails" [regexp {^FAIL .*3 parts, 2 reads and 1 points} $l] 1
    set nx [mk $dir nx [string map {"expect parts 4 reads 2 points 1\n" ""} [body]]]
    lassign [sleepseq::judge c [list [list 0101 $nx ""]] $lim] l
    expect "a run with no expect line fails" [regexp {^FAIL .*the run did not finish} $l] 1
    set empty [mk $dir empty "run corner c pattern 0101 vdd 1.8 point {vpwr 0.35 vnb -0.4 vpb 0.45}\nexpect parts 0 reads 0 points 0\n"]
    lassign [sleepseq::judge c [list [list 0101 $empty ""]] $lim] l
    expect "a run that measured nothing fails" [regexp {^FAIL .*no part of a sleep window was measured} $l] 1
    set lg [mk $dir lg "bias/sleepseq.tcl run c 0101: no pin Q3\n"]
    lassign [sleepseq::judge c [list [list 0101 $dir/none.txt $lg]] $lim] l
    expect "a missing run file fails, naming its log's reason" [regexp {^FAIL .*pattern 0101: no result: bias/sleepseq.tcl run c 0101: no pin Q3} $l] 1
    lassign [sleepseq::judge c [list [list 0101 $good ""] [list 1010 $dir/none.txt ""]] $lim] l
    expect "one pattern missing fails, naming it" [regexp {^FAIL .*failing pattern 1010 \(1 of 2\)} $l] 1
    lassign [sleepseq::judge c {} $lim] l
    expect "no run at all fails" [regexp {^FAIL .*no part of a sleep window was measured} $l] 1
    file delete -force $dir
    puts "[expr {$n - $bad}] of $n right"
    return $bad
}

# ---------------------------------------------------------------- main
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set mode [lindex $argv 0]
    switch -- $mode {
        run {
            lassign [lrange $argv 1 end] root corner pat netlist outdir
            source $root/char/corners.tcl
            source $root/char/cellinfo.tcl
            source $root/char/spice.tcl
            source $root/bias/wells.tcl
            if {[catch {sleepseq::run $root $corner $pat $netlist $outdir} err]} {
                # the judge finds no result file and names this
                puts "bias/sleepseq.tcl run $corner $pat: $err"
                file delete -force $outdir/seq.txt
                exit 1
            }
        }
        judge {
            lassign [lrange $argv 1 3] root corner sdir
            set pats [lrange $argv 4 end]
            source $root/tcl/spec.tcl
            if {[catch {sleepseq::point $corner} pt]} { puts "FAIL sleep entry and exit at $corner: no sleep point: $pt"; exit 1 }
            set lim [dict create mid [spec::value hold.mid_rail] high [spec::value func.high_level] low [spec::value func.low_level] point $pt]
            set files [lmap p $pats {list $p $sdir/$corner/$p/seq.txt $sdir/$corner/$p/run.log}]
            lassign [sleepseq::judge $corner $files $lim] line table
            set fh [open $sdir/$corner.txt w]; puts -nonewline $fh $table; close $fh
            puts -nonewline $table
            exit [expr {[string match "PASS *" $line] ? 0 : 1}]
        }
        svg {
            lassign [lrange $argv 1 end] root wave runfile out
            if {[catch {sleepseq::svg $wave $runfile Q1} t]} { puts "bias/sleepseq.tcl svg: $t"; exit 1 }
            set fh [open $out.tmp w]; puts -nonewline $fh $t; close $fh
            file rename -force $out.tmp $out
        }
        patterns {
            puts [join $sleepseq::patterns]
        }
        unit {
            exit [expr {[sleepseq::unit] ? 1 : 0}]
        }
        default { puts "usage: tclsh bias/sleepseq.tcl run|judge|svg|patterns|unit ..."; exit 2 }
    }
}
