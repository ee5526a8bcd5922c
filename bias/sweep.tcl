# sweep.tcl -- the dynamic half of the offset sweep (SPEC.md 8.5): clock-to-Q
# and energy per clock cycle of every flop of ours (Magic PEX) beside the
# kit's sdfxtp_1 and edfxtp_1 (their own layouts extracted by the same flow,
# and their SPICE read in place), all in ONE ngspice session per corner, at
# every reverse offset of bias.sweep_offsets (VNB = -off, VPB = VDD + off).
# The static half (standby with well diodes) and reports/bias.md are not
# written here.
#
# Bench (the measurement definitions of char/compare_seq.tcl, at the sweep's
# settings of SPEC.md 8.5 from spec/limits.txt):
#   every DUT has its own VPWR, VGND, VNB and VPB sources (its currents and
#   energy are its own) and its own Q load sweep.load; CLK and D are shared
#   ideal PWL sources (their energy is not counted), 20-80 % slew sweep.slew;
#   the other inputs sit on a 0 V or a VDD source at the level of
#   char/compare_seq.tcl's table oxb::cmpseq_hold (SCE = 0, DE = 1, ...).
#   The kit cells' VNB pin is the p-substrate: it stays at 0 V at every
#   offset, only their VPB moves (the output says so).
#   The kit's SPICE defines the same subckt names as the kit PEX netlists:
#   each kit PEX is included inside a wrapper subckt (a nested definition is
#   local to it), and a node of each PEX resistor network is read once, so a
#   PEX DUT that ngspice did not expand from its PEX netlist stops the run.
#   One transient per offset at sweep.clock, CLK high half the period; D
#   changes a quarter period before a rising edge and toggles every 1/a-th
#   cycle (a = sweep.activity; 0.5: every second cycle, D = 0 1 1 0 0 at
#   edges 0..4).  Edge 0 loads 0.
#     clock-to-Q  CLK 50 % to Q 50 %: rise at edge 1, fall at edge 1 + 1/a.
#     energy      VDD x charge from the DUT's VPWR over cycles 1 .. 2/a (from
#                 a quarter period + one ramp before edge 1 to the same point
#                 before edge 1 + 2/a: one D rise, one D fall, one Q rise, one
#                 Q fall), divided by 2/a.  The load's C VDD^2 per Q rise and
#                 the VPWR leakage over the cycles are in it; body and input
#                 sources are not.
#     Q           read a quarter period + one ramp before every next edge (the
#                 run ends a quarter period before the edge after the last):
#                 below 10 % / above 90 % of VDD as D says, else the run fails.
#
# usage:
#   tclsh bias/sweep.tcl run <root> <corner> <out.txt> <dut>...
#       <dut> = <model>:<subckt>:<netlist>, model oxb_pex | kit_pex | kit_spice
#       writes <out.txt> (format below); the deck and ngspice's logs go to
#       the run folder <out.txt without .txt>/ (one per session)
#   tclsh bias/sweep.tcl table <sweep.txt> <out.md>
#       the ratios ours / kit at each offset (clock-to-Q, energy), worst and
#       least over our flops
#
# <out.txt>: a '#' line with the conditions, one line per DUT and offset
#   dut <subckt> model <model> corner <corner> offset <V> clkq_rise_ns <x>
#   clkq_fall_ns <x> energy_fJ <x> vnb <V> vpb <V>
# and last `ngspice <seconds> s`: the CPU seconds of the ngspice session.

set sweep_dir [file dirname [file normalize [info script]]]
source [file join $sweep_dir .. char corners.tcl]
source [file join $sweep_dir .. char cellinfo.tcl]
source [file join $sweep_dir .. char spice.tcl]
source [file join $sweep_dir .. char ngrun.tcl]
# oxb::t, oxb::pwl, oxb::ngval
source [file join $sweep_dir .. char liberty_seq.tcl]

namespace eval sweep {
    # Our flop families and the kit cell of this session each is set beside
    # in the ratio table (the kit has no sdfrtp/sedfxtp here: the scan flops
    # are set beside the kit's scan flop, the enable flops beside its enable
    # flop).  A table setting, not a limit.
    variable kit_ref {
        oxb__sdfxtp  sky130_fd_sc_hd__sdfxtp_1
        oxb__sdfrtp  sky130_fd_sc_hd__sdfxtp_1
        oxb__sedfxtp sky130_fd_sc_hd__sdfxtp_1
        oxb__edfxtp  sky130_fd_sc_hd__edfxtp_1
    }
    variable models {oxb_pex kit_pex kit_spice}
    # Largest time step.  The edges are resolved by ngspice's own step control
    # (chgtol, char/spice.tcl); the cap only bounds the long flat parts of a
    # 100 ns cycle.  Measured on the 12 DUTs at tt, offset 0: against the
    # characterizer's 50 ps (oxb::seq_max_step) every clock-to-Q is the same
    # to 0.1 ps and every energy within 0.01 %, in 94 s instead of 195 s of
    # CPU per offset (1 ns moved an energy by 0.06 %).
    variable max_step 200e-12
    # Q levels of a correct bit, as char/compare_seq.tcl reads them
    variable q_lo 0.1
    variable q_hi 0.9
}

# ---------------------------------------------------------------- inputs
# char/compare_seq.tcl is a bench script (it runs when sourced): its hold
# table is read from its text, so that both benches hold the pins alike
proc sweep::hold_table {root} {
    set t [oxb::slurp $root/char/compare_seq.tcl]
    if {![regexp -line {^\s*set\s+oxb::cmpseq_hold\s+(\{[^\}]*\})\s*$} $t -> body]} {
        error "no 'set oxb::cmpseq_hold {...}' line in $root/char/compare_seq.tcl"
    }
    set h [lindex $body 0]
    if {[llength $h] % 2 || ![llength $h]} { error "oxb::cmpseq_hold is not a pin/level list: $h" }
    dict for {p v} $h { if {$v ni {0 1}} { error "oxb::cmpseq_hold: level of $p is '$v', not 0 or 1" } }
    return $h
}

# <model>:<subckt>:<netlist> -> dict
proc sweep::parse_dut {s} {
    set parts [split $s :]
    if {[llength $parts] != 3} { error "DUT '$s' is not <model>:<subckt>:<netlist>" }
    lassign $parts model subckt netlist
    if {$model ni $::sweep::models} { error "DUT '$s': model '$model' is not one of $::sweep::models" }
    if {![file exists $netlist]} { error "DUT '$s': no netlist $netlist" }
    return [dict create model $model subckt $subckt netlist [file normalize $netlist]]
}

# D at each CLK edge for activity a (D toggles per clock): edge 0 loads 0,
# then D toggles before edges 1, 1+n, 1+2n ... (n = 1/a) over 2n cycles
proc sweep::dseq {a} {
    if {![string is double -strict $a] || $a <= 0 || $a > 1} { error "activity '$a' is not in (0, 1]" }
    set n [expr {round(1.0/$a)}]
    if {abs($n*$a - 1.0) > 1e-9} { error "activity $a: 1/activity is not a whole number of cycles" }
    set d 0; set seq {0}
    for {set k 1} {$k <= 2*$n} {incr k} {
        if {($k - 1) % $n == 0} { set d [expr {1 - $d}] }
        lappend seq $d
    }
    return $seq
}

# A node of a PEX netlist that only its own resistor network has (a name with
# a '.' that is not a port): v(x<i>.x0.<node>) exists only when the wrapper's
# local definition of the subckt is the one ngspice expanded
proc sweep::pex_node {netlist subckt} {
    set ports [oxb::subckt_pins $netlist $subckt]
    foreach l [split [oxb::slurp $netlist] \n] {
        if {![regexp -nocase {^R\S*\s+(\S+)\s+(\S+)} $l -> a b]} continue
        foreach n [list $a $b] {
            if {[regexp {^[A-Za-z_][A-Za-z0-9_]*\.[A-Za-z0-9_.]+$} $n] && $n ni $ports} { return $n }
        }
    }
    error "no resistor-network node in $netlist"
}

# CPU seconds of this process's waited-for children (ngspice), Linux
proc sweep::child_cpu {} {
    set f [open /proc/self/stat]; set s [read $f]; close $f
    set rest [string range $s [expr {[string last ")" $s] + 2}] end]
    # fields after the name: state is field 3; cutime 16, cstime 17
    return [expr {([lindex $rest 13] + [lindex $rest 14]) / double($::sweep::clk_tck)}]
}

# ---------------------------------------------------------------- the session
proc sweep::run {root corner out dutspecs} {
    set c [oxb::corner $corner]
    set vdd [dict get $c vdd]
    set h [expr {$vdd/2.0}]
    set hold [sweep::hold_table $root]
    set offsets [split [::spec::value bias.sweep_offsets] ,]
    set load [::spec::value sweep.load]
    set slew [::spec::value sweep.slew]
    set fclk [::spec::value sweep.clock]
    set act [::spec::value sweep.activity]
    foreach {id u} {sweep.load pF sweep.slew ns sweep.clock MHz bias.sweep_offsets V sweep.activity -} {
        if {[::spec::unit $id] ne $u} { error "$id is in [::spec::unit $id], this bench reads $u" }
    }
    set P [expr {1e-6/$fclk}]
    set r [expr {$slew/0.6*1e-9}]
    set dseq [sweep::dseq $act]
    set n [expr {round(1.0/$act)}]
    set nedge [llength $dseq]
    set t0 [expr {$P/4 + $r}]
    # the run ends a quarter period before the edge after the last: the
    # energy window and the last Q reading end one ramp before it
    set tend [expr {$t0 + $nedge*$P - $P/4}]
    set tmax $::sweep::max_step

    set duts [lmap s $dutspecs {sweep::parse_dut $s}]
    if {![llength $duts]} { error "no DUT given" }
    # the run folder: the deck, the kit PEX wrappers and ngspice's logs
    set work [file rootname $out]
    file delete -force $work
    file mkdir $work

    # ---- netlists: ours and the kit's SPICE in place; each kit PEX inside
    # a wrapper subckt of its own (a nested definition is local to it, so the
    # kit SPICE's cell of the same name stays the one the kit_spice DUT gets)
    set incl {}
    set i 0
    foreach du $duts {
        set nl [dict get $du netlist]; set sub [dict get $du subckt]
        set pins [oxb::subckt_pins $nl $sub]
        if {[dict get $du model] eq "kit_pex"} {
            set w [file join $work kpex_$i.spice]
            set f [open $w w]
            puts $f "* the kit's layout extracted by our flow, read in place: $nl"
            puts $f ".subckt kpex_$i $pins\n.include $nl\nX0 $pins $sub\n.ends"
            close $f
            dict set du inst kpex_$i
            dict set du chk x$i.x0.[string tolower [sweep::pex_node $nl $sub]]
            lappend incl $w
        } else {
            dict set du inst $sub
            if {$nl ni $incl} { lappend incl $nl }
            if {[dict get $du model] eq "oxb_pex"} { dict set du chk x$i.[string tolower [sweep::pex_node $nl $sub]] }
        }
        dict set du pins $pins
        dict set du kitvnb [expr {[dict get $du model] ne "oxb_pex"}]
        lset duts $i $du
        incr i
    }

    set d [oxb::deck_header $corner [lindex $incl 0] [lrange $incl 1 end]]
    append d "VLO lo 0 0\nVHI hi 0 $vdd\n"
    # CLK: rising edge k at t0 + kP, high half a period
    set cp {0 0}
    for {set k 0} {$k < $nedge} {incr k} {
        set tr [expr {$t0 + $k*$P}]; set tf [expr {$tr + $P/2}]
        lappend cp [expr {$tr-$r/2}] 0 [expr {$tr+$r/2}] $vdd [expr {$tf-$r/2}] $vdd [expr {$tf+$r/2}] 0
    }
    lappend cp [expr {$tend + $P}] 0
    # D: changes a quarter period before the edge that takes it
    set dp [list 0 [expr {[lindex $dseq 0]*$vdd}]]
    for {set k 1} {$k < $nedge} {incr k} {
        set a [lindex $dseq [expr {$k-1}]]; set b [lindex $dseq $k]
        if {$a == $b} continue
        set tc [expr {$t0 + $k*$P - $P/4}]
        lappend dp [expr {$tc-$r/2}] [expr {$a*$vdd}] [expr {$tc+$r/2}] [expr {$b*$vdd}]
    }
    lappend dp [expr {$tend + $P}] [expr {[lindex $dseq end]*$vdd}]
    append d "V_CLK CLK 0 PWL([string range [oxb::pwl $cp] 2 end-2])\n"
    append d "V_D D 0 PWL([string range [oxb::pwl $dp] 2 end-2])\n"
    set i 0
    foreach du $duts {
        set nodes {}
        foreach p [dict get $du pins] {
            switch -- $p {
                CLK - D { lappend nodes $p }
                Q { lappend nodes q$i }
                VPWR { lappend nodes pwr$i }
                VGND { lappend nodes gnd$i }
                VNB { lappend nodes nb$i }
                VPB { lappend nodes pb$i }
                default {
                    if {![dict exists $hold $p]} { error "[dict get $du subckt]: no hold level for pin $p (char/compare_seq.tcl oxb::cmpseq_hold)" }
                    lappend nodes [expr {[dict get $hold $p] ? "hi" : "lo"}]
                }
            }
        }
        foreach p {CLK D Q VPWR VGND VNB VPB} {
            if {$p ni [dict get $du pins]} { error "[dict get $du subckt] ([dict get $du netlist]): no pin $p" }
        }
        append d "* DUT $i: [dict get $du model] [dict get $du subckt]\n"
        append d "X$i $nodes [dict get $du inst]\n"
        append d "VP$i pwr$i 0 $vdd\nVG$i gnd$i 0 0\nVN$i nb$i 0 0\nVB$i pb$i 0 $vdd\n"
        append d "CQ$i q$i 0 [oxb::t [expr {$load*1e-12}]]\n"
        incr i
    }
    append d [oxb::control]
    # timing runs: ngspice's default abstol, as char/compare_seq.tcl
    append d "option abstol=1e-12 trtol=1\n"
    set sv {v(CLK) v(D)}
    set i 0
    foreach du $duts {
        lappend sv v(q$i) i(VP$i)
        if {[dict exists $du chk]} { lappend sv v([dict get $du chk]) }
        incr i
    }
    # only what is measured is kept: 12 PEX flops' every node over the run
    # would be several hundred MB
    append d "save [join $sv]\n"
    set w1 [oxb::t [expr {$t0 + $P - $r}]]
    set w2 [oxb::t [expr {$t0 + (1+$n)*$P - $r}]]
    set e0 [expr {$t0 + $P - $P/4 - $r}]
    set e1 [expr {$e0 + 2*$n*$P}]
    if {$e1 >= $tend} { error "energy window ends at $e1 s, after the run ($tend s)" }
    set k 0
    foreach off $offsets {
        set i 0
        foreach du $duts {
            set vnb [expr {[dict get $du kitvnb] ? 0.0 : 0.0 - $off}]
            append d "alter VN$i dc = [oxb::t $vnb]\nalter VB$i dc = [oxb::t [expr {$vdd + $off}]]\n"
            incr i
        }
        append d [oxb::tran [expr {$P/1000.0}] $tend $tmax]
        set i 0
        foreach du $duts {
            set tg o${k}_u$i
            append d "meas tran ${tg}_r trig v(CLK) val=$h rise=2 targ v(q$i) val=$h td=$w1 rise=1\n"
            append d "meas tran ${tg}_f trig v(CLK) val=$h rise=[expr {2+$n}] targ v(q$i) val=$h td=$w2 fall=1\n"
            append d "meas tran ${tg}_e integ i(VP$i) from=[oxb::t $e0] to=[oxb::t $e1]\n"
            for {set e 0} {$e < $nedge} {incr e} {
                set at [expr {$t0 + ($e+1)*$P - $P/4 - $r}]
                append d "meas tran ${tg}_q$e find v(q$i) at=[oxb::t $at]\n"
            }
            if {$k == 0 && [dict exists $du chk]} {
                append d "meas tran ${tg}_chk find v([dict get $du chk]) at=[oxb::t $t0]\n"
            }
            incr i
        }
        append d "destroy all\n"
        incr k
    }
    append d ".endc\n.end\n"
    set deck [file join $work sweep.spice]
    set log [file join $work sweep.log]
    set f [open $deck w]; puts -nonewline $f $d; close $f

    set ::sweep::clk_tck [exec getconf CLK_TCK]
    set cpu0 [sweep::child_cpu]
    set wall0 [clock milliseconds]
    set rc [catch {oxb::ngspice $deck $log} msg opts]
    set cpu [expr {[sweep::child_cpu] - $cpu0}]
    set wall [expr {([clock milliseconds] - $wall0)/1000.0}]
    set txt [expr {[file exists $log] ? [oxb::slurp $log] : ""}]
    set err [expr {[file exists $log.err] ? [oxb::slurp $log.err] : ""}]
    # a measure that found nothing is an error line too: it is kept by name
    # and reported with the DUT it belongs to (after a wrong bit, which says
    # more); every other error line stops the run here
    set bad {}
    set ::sweep::merr {}
    foreach l [regexp -all -inline -line -nocase {^.*\merror\M.*$} "$txt\n$err"] {
        if {[regexp -nocase {^\s*error:\s*measure\s+(\w+)} $l -> m]} { dict set ::sweep::merr [string tolower $m] [string trim $l]; continue }
        lappend bad [string trim $l]
    }
    if {$rc} {
        # killed (its signal) or a non-zero exit (ngspice's first error line or
        # the status): oxb::ngjudge, char/ngrun.tcl
        lassign [oxb::ngjudge $deck $rc [dict get $opts -errorcode] $msg $txt $err] - why
        regsub {^ngspice (was killed|failed) \([^)]*\)} $why "ngspice \\1 on $deck" why
        error "sweep $corner: $why (see $log.err)"
    }
    if {[llength $bad]} {
        error "sweep $corner: ngspice failed on $deck (error in its log): [join [lrange $bad 0 4] "; "]"
    }
    puts "sweep $corner: ngspice CPU [format %.1f $cpu] s, wall [format %.1f $wall] s"

    # ---- results
    set o "# [sweep::conditions $corner $c $hold $load $slew $fclk $act $dseq $n $tmax $offsets]\n"
    set k 0
    foreach off $offsets {
        set i 0
        foreach du $duts {
            set tg o${k}_u$i
            set what "[dict get $du model] [dict get $du subckt] offset $off"
            if {[catch {
                for {set e 0} {$e < $nedge} {incr e} {
                    set q [sweep::val $txt ${tg}_q$e]; set want [lindex $dseq $e]
                    if {($want && $q < $::sweep::q_hi*$vdd) || (!$want && $q > $::sweep::q_lo*$vdd)} {
                        error "wrong bit: Q = $q V after edge $e, expected $want"
                    }
                }
                if {$k == 0 && [dict exists $du chk]} { sweep::val $txt ${tg}_chk }
                set tr [expr {[sweep::val $txt ${tg}_r]*1e9}]
                set tf [expr {[sweep::val $txt ${tg}_f]*1e9}]
                set en [expr {-[sweep::val $txt ${tg}_e]*$vdd*1e15/(2*$n)}]
                foreach x [list $tr $tf $en] { if {![string is double -strict $x] || $x <= 0} { error "measured '$x' is not a positive number" } }
            } e]} { error "sweep $corner, $what ($deck): $e" }
            set vnb [expr {[dict get $du kitvnb] ? 0.0 : 0.0 - $off}]
            append o [format "dut %s model %s corner %s offset %.2f clkq_rise_ns %.4f clkq_fall_ns %.4f energy_fJ %.3f vnb %.2f vpb %.2f\n" \
                [dict get $du subckt] [dict get $du model] $corner $off $tr $tf $en $vnb [expr {$vdd + $off}]]
            incr i
        }
        incr k
    }
    # every measure was read above; an error line left over is still a failure
    if {[dict size $::sweep::merr]} { error "sweep $corner ($deck): [join [dict values $::sweep::merr] {; }]" }
    append o [format "ngspice %.1f s\n" $cpu]
    set f [open $out.tmp w]; puts -nonewline $f $o; close $f
    file rename -force $out.tmp $out
}

# one measured value; a measure ngspice could not take is an error naming it
proc sweep::val {txt name} {
    set k [string tolower $name]
    if {[dict exists $::sweep::merr $k]} { error "ngspice could not measure $name: [dict get $::sweep::merr $k]" }
    return [oxb::ngval $txt $name]
}

# the header line (one line: the conditions of every number below it)
proc sweep::conditions {corner c hold load slew fclk act dseq n tmax offsets} {
    set vdd [dict get $c vdd]
    set lastf [expr {1 + $n}]
    return [join [list \
        "bias sweep, dynamic half (SPEC.md 8.5): corner $corner ([dict get $c lib], [dict get $c temp] C, VDD [format %.2f $vdd] V)" \
        "reverse offsets [join $offsets ,] V: VNB = -off, VPB = VDD + off; the kit cells' VNB pin is the p-substrate and stays at 0 V at every offset (only their VPB moves)" \
        "each DUT its own VPWR, VGND, VNB, VPB sources and Q load $load pF" \
        "CLK and D slew $slew ns (20-80 %); clock $fclk MHz, CLK high half the period; D changes a quarter period before a rising edge and toggles every [expr {$n == 1 ? "cycle" : "$n cycles"}] (activity $act): D = [join $dseq { }] at edges 0..[expr {[llength $dseq]-1}]" \
        "clkq_rise_ns: CLK 50 % at edge 1 to Q 50 %; clkq_fall_ns: edge $lastf" \
        "energy_fJ: VDD x charge from the DUT's VPWR over cycles 1..[expr {2*$n}] / [expr {2*$n}] (load C VDD^2 and VPWR leakage included; body and input sources not counted)" \
        "Q checked after every edge (< [expr {$::sweep::q_lo*100}] % / > [expr {$::sweep::q_hi*100}] % of VDD)" \
        "held [join [lmap {p v} $hold {string cat $p = $v}] { }] (char/compare_seq.tcl oxb::cmpseq_hold, where the cell has the pin)" \
        "largest step [oxb::t [expr {$tmax*1e12}]] ps; one ngspice session, one thread; last line: ngspice CPU seconds"] "; "]
}

# ---------------------------------------------------------------- the table
# sweep text -> list of row dicts (the keys of the line); the 'ngspice' line
# gives secs; error on a line that is neither
proc sweep::parse {text} {
    set rows {}; set secs ""
    set keys {dut model corner offset clkq_rise_ns clkq_fall_ns energy_fJ vnb vpb}
    foreach l [split $text \n] {
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {[regexp {^ngspice (\S+) s$} $l -> secs]} continue
        set w [split $l " "]
        if {[llength $w] != 18 || [lmap {k v} $w {set k}] ne $keys} { error "not a sweep line: $l" }
        set row [dict create {*}$w]
        foreach k [lrange $keys 3 end] {
            if {![string is double -strict [dict get $row $k]]} { error "not a number: $k in: $l" }
        }
        lappend rows $row
    }
    if {![llength $rows]} { error "no sweep line" }
    if {$secs eq ""} { error "no 'ngspice <seconds> s' line" }
    return $rows
}

# the kit cell our flop is set beside
proc sweep::ref_of {subckt} {
    dict for {fam kit} $::sweep::kit_ref {
        if {[string match ${fam}_* $subckt]} { return $kit }
    }
    error "no kit reference for $subckt (sweep::kit_ref)"
}

# worst (largest) and least (smallest) value of a dict key -> number; ties go
# to the key first in sort order, so the answer does not hang on the order
# the dict was filled in.  Returns {key value}.
proc sweep::extreme {which vals} {
    if {$which ni {worst least}} { error "extreme: '$which' is neither worst nor least" }
    if {![dict size $vals]} { error "extreme: no value" }
    set best ""
    foreach k [lsort [dict keys $vals]] {
        set v [dict get $vals $k]
        if {![string is double -strict $v]} { error "extreme: '$v' of $k is not a number" }
        if {$best eq "" || ($which eq "worst" ? $v > $bv : $v < $bv)} { set best $k; set bv $v }
    }
    return [list $best $bv]
}

# ratios ours / kit (model kitmodel) of one quantity at one offset: dict
# subckt -> ratio over our flops
proc sweep::ratios {rows off q kitmodel} {
    set kit {}; set ours {}
    foreach r $rows {
        if {abs([dict get $r offset] - $off) > 1e-9} continue
        switch -- [dict get $r model] {
            oxb_pex { dict set ours [dict get $r dut] [dict get $r $q] }
            default { if {[dict get $r model] eq $kitmodel} { dict set kit [dict get $r dut] [dict get $r $q] } }
        }
    }
    set out {}
    dict for {d v} $ours {
        set ref [sweep::ref_of $d]
        if {![dict exists $kit $ref]} { error "no $kitmodel $ref at offset $off" }
        if {[dict get $kit $ref] <= 0} { error "$kitmodel $ref at offset $off: [dict get $kit $ref] is no positive value" }
        # double(): a value written without a decimal point is no integer division
        dict set out $d [expr {double($v) / [dict get $kit $ref]}]
    }
    if {![dict size $out]} { error "no flop of ours at offset $off" }
    return $out
}

proc sweep::table {rows} {
    set corner [dict get [lindex $rows 0] corner]
    set offs [lsort -real -unique [lmap r $rows {dict get $r offset}]]
    set ours {}
    foreach r $rows { if {[dict get $r model] eq "oxb_pex"} { lappend ours [dict get $r dut] } }
    set ours [lsort -unique $ours]
    set o "# Offset sweep, dynamic half: $corner (build/bias/sweep_$corner.txt)\n\n"
    append o "Ratios ours (PEX) / kit cell at each reverse offset (V): clock-to-Q rise, fall, and energy per\n"
    append o "cycle.  Kit reference: [join [lmap {f k} $::sweep::kit_ref {string cat $f "_* / " [string map {sky130_fd_sc_hd__ ""} $k]}] {, }].\n"
    append o "The kit cells' VNB is the p-substrate (0 V at every offset); only their VPB moves.\n"
    foreach km {kit_pex kit_spice} {
        append o "\n## ours / $km\n\n"
        foreach {q name} {clkq_rise_ns "clock-to-Q rise" clkq_fall_ns "clock-to-Q fall" energy_fJ "energy per cycle"} {
            append o "$name\n\n| cell | [join [lmap x $offs {format %.2f $x}] { | }] |\n|---|[string repeat ---| [llength $offs]]\n"
            set rat {}
            foreach off $offs { dict set rat $off [sweep::ratios $rows $off $q $km] }
            foreach d $ours {
                append o "| $d | [join [lmap off $offs {format %.3f [dict get $rat $off $d]}] { | }] |\n"
            }
            foreach which {worst least} {
                set cells {}
                foreach off $offs {
                    lassign [sweep::extreme $which [dict get $rat $off]] who v
                    lappend cells "[format %.3f $v] [string map {oxb__ ""} $who]"
                }
                append o "| $which | [join $cells { | }] |\n"
            }
            append o "\n"
        }
    }
    append o "Absolute values (ns, ns, fJ) at each offset\n\n| cell | model | [join [lmap x $offs {format %.2f $x}] { | }] |\n|---|---|[string repeat ---| [llength $offs]]\n"
    set seen {}
    foreach r $rows {
        set key "[dict get $r dut] [dict get $r model]"
        if {$key in $seen} continue
        lappend seen $key
        set cells {}
        foreach off $offs {
            foreach r2 $rows {
                if {"[dict get $r2 dut] [dict get $r2 model]" eq $key && abs([dict get $r2 offset]-$off) < 1e-9} {
                    lappend cells "[dict get $r2 clkq_rise_ns] [dict get $r2 clkq_fall_ns] [dict get $r2 energy_fJ]"
                }
            }
        }
        append o "| [dict get $r dut] | [dict get $r model] | [join $cells { | }] |\n"
    }
    return $o
}

# ---------------------------------------------------------------- main
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {$mode eq "run" && [llength $argv] >= 5} {
        lassign $argv - root corner out
        if {[catch {sweep::run $root $corner $out [lrange $argv 4 end]} err]} { puts "FAIL $err"; exit 1 }
    } elseif {$mode eq "table" && [llength $argv] == 3} {
        lassign $argv - txt md
        set o [sweep::table [sweep::parse [oxb::slurp $txt]]]
        set f [open $md.tmp w]; puts -nonewline $f $o; close $f
        file rename -force $md.tmp $md
    } else {
        puts stderr "usage: tclsh bias/sweep.tcl run <root> <corner> <out.txt> <model>:<subckt>:<netlist>...\n       tclsh bias/sweep.tcl table <sweep.txt> <out.md>"
        exit 2
    }
}
