# liberty_seq.tcl -- sequential characterization (rising-edge flops), one
# ngspice session per cell and corner.  char/liberty.tcl sources this file and
# calls oxb::liberty_seq when the cell's Verilog model has an `always @`;
# char/arccheck.tcl uses the CLK->Q bench of this file.
#
# The flop's function comes from its Verilog model: `always @(posedge CLK)
# r <= E;` or `always @(posedge CLK) if (C) r <= E;` (next state C ? E : r),
# and `assign Q = r;` (or ~r).  The Liberty ff variables are IQ/IQN.
#
# Measurements (every input is a PWL source V_<pin>, altered between `tran`s):
#   CLK->Q      NLDM over CLK slew x Q load (oxb::slew_index x oxb::load_index);
#               three rising CLK edges (CLK high for a quarter period): the
#               first (half a period and a ramp before the next) sets Q to
#               0, the second takes it to 1 (cell_rise, rise_transition), the
#               third back to 0 (cell_fall, fall_transition).  The data pin
#               rises a quarter period before the second edge and falls half
#               a period after it (>= 1.2 ns of setup and hold), with the
#               other data/control pins at a state in which Q follows it.
#   energy      VPWR charge x VDD from the start of the CLK rise that switches
#               Q to the data change half a period later (the CLK fall is
#               included), less C_load x VDD^2 for a Q rise.
#   setup/hold  per data/control pin and its rising/falling edge, over data
#               slew x CLK slew (oxb::constraint_slew_index), Q load at load
#               index 2.  Setup S: data 50% crossing at S before the CLK 50%
#               crossing; hold H: data 50% at H after it.  Pass criterion: Q is
#               on the side of VDD/2 of the value the flop must take (setup:
#               from the new data; hold: from the old data) over the whole
#               window from CLK + 1.1 x t_cq to the end of the run, where t_cq
#               is the CLK->Q delay (toward that value) of the same session at
#               this CLK slew and that load with data changed long before: Q
#               must arrive within a clock-to-Q degraded by at most 10 % and
#               must not glitch back.  The state before the edge is set by an
#               earlier CLK edge so that Q switches when the flop captures the
#               expected value whenever the function allows it (for a data
#               enable changing where Q must hold, the test is that Q never
#               crosses VDD/2).
#               Bisection runs inside ngspice (control-language `while`/`if`,
#               one `tran` per round), from a failing lower bound to a
#               passing upper bound; the reported value is the smallest setup
#               (hold) that was simulated and passed, 5 ps resolution.  A result
#               at either bound (no passing round, or within two steps of the
#               failing bound) means the bracket was wrong, and Q not holding
#               its loaded value at the tested edge means the set-up was
#               wrong: either stops the run.  Timing runs use ngspice's default
#               abstol and trtol=1; on a step-size study the bisection results
#               moved by ~5 ps and CLK->Q delays by < 1 %, transitions of a few
#               10 ps by up to ~7 %.
#   pulse width CLK high and low by the same bisection and criterion, Q
#               taking 0 and 1, the larger of the two (CLK slew at index 2).
#   input cap   charge through each input source over its rising and its
#               falling edge / VDD, the larger (slew at index 2; the inputs
#               toggle one after another, the others at 0).
#   leakage     per state (every input combination x Q): Q is set by a CLK
#               edge, the inputs go to the state, and the state is held for
#               1 ms with Gear integration; the value is VPWR + VPB power at
#               the last time point (bodies at zero bias, gmin 1e-18).  A DC
#               operating point cannot be used: the stored bit is bistable.
namespace eval oxb {}

# ---------------------------------------------------------------- function
# Verilog expression -> Liberty expression (& | ^ ! ?: parentheses), with
# the flop's reg renamed to IQ.  `c ? a : b` becomes (a&c) | (b&!c).
proc oxb::vtok {s} {
    set toks {}
    set s [string map {"1'b1" " 1 " "1'b0" " 0 "} $s]
    foreach {m t} [regexp -all -inline {\s*(\w+|[~!&|^?:()])} $s] { lappend toks $t }
    if {[string length [string trim [regsub -all {\s*(\w+|[~!&|^?:()])} $s ""]]]} {
        error "cannot read Verilog expression: $s"
    }
    return $toks
}
proc oxb::vp_peek {} { upvar #0 oxb::vp_toks toks oxb::vp_i i; return [lindex $toks $i] }
proc oxb::vp_next {} { upvar #0 oxb::vp_toks toks oxb::vp_i i; set t [lindex $toks $i]; incr i; return $t }
# e in parentheses unless it is a name, !name or already enclosed
proc oxb::vp_wrap {e} {
    if {[regexp {^!?\w+$} $e]} { return $e }
    if {[regexp {^!?\((.*)\)$} $e -> in] && [oxb::balanced $in]} { return $e }
    return "($e)"
}
proc oxb::vp_ternary {} {
    set c [oxb::vp_or]
    if {[oxb::vp_peek] ne "?"} { return $c }
    oxb::vp_next
    set a [oxb::vp_ternary]
    if {[oxb::vp_next] ne ":"} { error "expected : in ?: expression" }
    set b [oxb::vp_ternary]
    return "([oxb::vp_wrap $a]&[oxb::vp_wrap $c]) | ([oxb::vp_wrap $b]&![oxb::vp_wrap $c])"
}
proc oxb::vp_or {} {
    set l [list [oxb::vp_xor]]
    while {[oxb::vp_peek] eq "|"} { oxb::vp_next; lappend l [oxb::vp_xor] }
    if {[llength $l] == 1} { return [lindex $l 0] }
    set w {}; foreach x $l { lappend w [oxb::vp_wrap $x] }
    return [join $w { | }]
}
proc oxb::vp_xor {} {
    set l [list [oxb::vp_and]]
    while {[oxb::vp_peek] eq "^"} { oxb::vp_next; lappend l [oxb::vp_and] }
    if {[llength $l] == 1} { return [lindex $l 0] }
    set w {}; foreach x $l { lappend w [oxb::vp_wrap $x] }
    return [join $w ^]
}
proc oxb::vp_and {} {
    set l [list [oxb::vp_unary]]
    while {[oxb::vp_peek] eq "&"} { oxb::vp_next; lappend l [oxb::vp_unary] }
    return [join $l &]
}
proc oxb::vp_unary {} {
    set t [oxb::vp_next]
    if {$t in {~ !}} { return "![oxb::vp_wrap [oxb::vp_unary]]" }
    if {$t eq "("} {
        set e [oxb::vp_ternary]
        if {[oxb::vp_next] ne ")"} { error "expected )" }
        return [oxb::vp_wrap $e]
    }
    if {![regexp {^\w+$} $t]} { error "unexpected token '$t'" }
    upvar #0 oxb::vp_names names
    if {[dict exists $names $t]} { return [dict get $names $t] }
    return $t
}
proc oxb::vlib {expr names} {
    set ::oxb::vp_toks [oxb::vtok $expr]
    set ::oxb::vp_i 0
    set ::oxb::vp_names $names
    set e [oxb::vp_ternary]
    if {$::oxb::vp_i != [llength $::oxb::vp_toks]} { error "trailing tokens in $expr" }
    if {[regexp {^\((.*)\)$} $e -> in] && [oxb::balanced $in]} { set e $in }
    return $e
}
proc oxb::balanced {s} {
    set d 0
    foreach ch [split $s ""] {
        if {$ch eq "("} { incr d } elseif {$ch eq ")"} { incr d -1; if {$d < 0} { return 0 } }
    }
    return [expr {$d == 0}]
}

# dict: clock reg next (Verilog next-state expression of inputs and reg)
# next_lib (Liberty, reg as IQ) data (inputs other than the clock and clear)
# qfunc (output -> IQ or IQN) clear (active-low asynchronous clear pin or "")
proc oxb::seq_info {vfile info} {
    set t [oxb::slurp $vfile]
    regsub -all {//[^\n]*} $t "" t
    # asynchronous active-low clear:
    #   always @(posedge CLK or negedge RESET_B) if (!RESET_B) q <= 1'b0; else <statement>;
    set clear ""
    if {[regexp {always\s*@\s*\(\s*posedge\s+(\w+)\s+or\s+negedge\s+(\w+)\s*\)\s*if\s*\(\s*[!~]\s*(\w+)\s*\)\s*(\w+)\s*<=\s*1'b0\s*;\s*else\s+([^;]*;)} $t -> clk clear c2 r0 stmt]} {
        if {$c2 ne $clear} { error "$vfile: the reset branch tests $c2, not $clear" }
    } elseif {[regexp {always\s*@\s*\([^)]*\bor\b} $t]} {
        error "$vfile: only an active-low clear `always @(posedge CLK or negedge R) if (!R) q <= 1'b0; else ...` is characterized"
    } elseif {![regexp {always\s*@\s*\(\s*posedge\s+(\w+)\s*\)\s*([^;]*;)} $t -> clk stmt]} {
        error "$vfile: only `always @(posedge CLK) <one statement>;` models are characterized"
    }
    set stmt [string trim $stmt]
    if {[regexp {^if\s*\((.*)\)\s*(\w+)\s*<=\s*(.*);$} $stmt -> c r e]} {
        set next "($c) ? ($e) : $r"
    } elseif {[regexp {^(\w+)\s*<=\s*(.*);$} $stmt -> r e]} {
        set next $e
    } else {
        error "$vfile: cannot read the always statement `$stmt`"
    }
    if {[regexp {\m(begin|else|case)\M} $stmt]} { error "$vfile: unsupported always statement" }
    set qfunc {}
    foreach o [dict get $info outputs] {
        set e [string trim [dict get $info assigns $o]]
        if {$e eq $r} { dict set qfunc $o IQ } elseif {[regexp "^\[~!\]\\s*$r\$" $e]} { dict set qfunc $o IQN } else {
            error "$vfile: output $o is not the flop's reg $r or its inverse"
        }
    }
    if {$clear ne "" && $r0 ne $r} { error "$vfile: the reset branch assigns $r0, not $r" }
    set data [lsearch -all -inline -not -exact [dict get $info inputs] $clk]
    set data [lsearch -all -inline -not -exact $data $clear]
    return [dict create clock $clk reg $r next $next next_lib [oxb::vlib $next [dict create $r IQ]] \
        data $data qfunc $qfunc clear $clear]
}

# next state for values (dict over data pins and IQ)
proc oxb::seq_next {seq vals} {
    set v $vals
    dict set v [dict get $seq reg] [dict get $vals IQ]
    dict unset v IQ
    return [oxb::veval [dict get $seq next] $v]
}
proc oxb::bitsdict {names k} {
    set d {}; set b 0
    foreach n $names { dict set d $n [expr {($k >> $b) & 1}]; incr b }
    return $d
}
# an assignment of the data pins under which the flop captures value v
# whatever it held (prefer one that agrees with `like`)
proc oxb::seq_loader {seq v {like {}}} {
    set data [dict get $seq data]
    set best {}; set bestscore -1
    for {set k 0} {$k < (1 << [llength $data])} {incr k} {
        set a [oxb::bitsdict $data $k]
        if {[oxb::seq_next $seq [dict merge $a {IQ 0}]] != $v} continue
        if {[oxb::seq_next $seq [dict merge $a {IQ 1}]] != $v} continue
        set score 0
        dict for {n x} $like { if {[dict exists $a $n] && [dict get $a $n] == $x} { incr score } }
        if {$score > $bestscore} { set best $a; set bestscore $score }
    }
    if {$bestscore < 0} { error "no input state loads $v into the flop" }
    return $best
}
# the pin the CLK->Q arc is measured through: the first data pin that Q
# follows (positively) under some assignment of the others, whatever IQ
proc oxb::seq_arc_config {seq} {
    set data [dict get $seq data]
    foreach p $data {
        set others [lsearch -all -inline -not -exact $data $p]
        for {set k 0} {$k < (1 << [llength $others])} {incr k} {
            set side [oxb::bitsdict $others $k]
            set ok 1
            foreach iq {0 1} {
                foreach v {0 1} {
                    if {[oxb::seq_next $seq [dict merge $side [dict create $p $v IQ $iq]]] != $v} { set ok 0 }
                }
            }
            if {$ok} { return [dict create pin $p side $side] }
        }
    }
    error "no data pin that Q follows"
}
# constraint configuration of pin p, kind setup/hold, dir rise/fall:
# side values, IQ before the edge, the value Q must take (e), loader
proc oxb::seq_cons_config {seq p kind dir} {
    set data [dict get $seq data]
    set old [expr {$dir eq "rise" ? 0 : 1}]; set new [expr {1 - $old}]
    set others [lsearch -all -inline -not -exact $data $p]
    set found {}
    for {set k 0} {$k < (1 << [llength $others])} {incr k} {
        set side [oxb::bitsdict $others $k]
        foreach iq {0 1} {
            set nold [oxb::seq_next $seq [dict merge $side [dict create $p $old IQ $iq]]]
            set nnew [oxb::seq_next $seq [dict merge $side [dict create $p $new IQ $iq]]]
            if {$nold == $nnew} continue
            set e [expr {$kind eq "setup" ? $nnew : $nold}]
            set c [dict create side $side iq $iq e $e old $old new $new switch [expr {$iq != $e}]]
            if {[dict get $c switch]} { return [dict merge $c [dict create load [oxb::seq_loader $seq $iq [dict merge $side [dict create $p $old]]]]] }
            if {$found eq ""} { set found $c }
        }
    }
    if {$found eq ""} { error "pin $p never changes the next state" }
    dict set found load [oxb::seq_loader $seq [dict get $found iq] [dict merge [dict get $found side] [dict create $p $old]]]
    return $found
}

# ---------------------------------------------------------------- ngspice text
proc oxb::t {x} { format %.6g $x }
# PWL vector for alter: list of {time value} pairs (times may be $&vectors)
proc oxb::pwl {pts} {
    set s {}
    foreach {t v} $pts {
        lappend s [expr {[string is double $t] ? [oxb::t $t] : $t}] [oxb::t $v]
    }
    return "\[ [join $s] \]"
}
proc oxb::alter_pwl {pin pts} { return "alter @V_$pin\[pwl\] = [oxb::pwl $pts]\n" }
# a level that starts at v0 and steps to v1 (50 % at t, ramp r)
proc oxb::step {v0 v1 t r tend} {
    if {$v0 == $v1} { return [list 0 $v0 $tend $v0] }
    return [list 0 $v0 [expr {$t - $r/2}] $v0 [expr {$t + $r/2}] $v1 $tend $v1]
}

# Largest time step of a flop's CLK->Q and RESET_B->Q runs: ngspice's own
# choice at the edges (it sees them since chgtol=1e-16, char/spice.tcl) and
# at most 50 ps on the long flat parts.  The combinational cells' cap (a tenth
# of the expected edge, oxb::max_step) made a CLK->Q point 2.6 s instead of
# 1.2 s; the tables agree within 0.3 %, and a 3 % smaller step moves them
# < 0.3 % (the buffers need the tighter cap: their fast inner stage).
proc oxb::seq_max_step {hp} {
    return [expr {min($hp/100.0, 50e-12)}]
}

# CLK->Q period at (clock slew, load): four clock ramps (CLK is high for a
# quarter period and must settle) plus six times the load part of the
# combinational cells' half period: a flop's Q pull-up is weak, and the
# energy window must hold the whole Q swing (at 0.18 pF and ss, 2x left ~4 %
# of C VDD^2 out).  The ramps are not multiplied: at slow CLK slews that
# made the period three times longer than needed.
proc oxb::clkq_period {cell slew load} {
    set r [expr {$slew/0.6*1e-9}]
    return [expr {6.0*[oxb::half_period $cell 0 $load] + 4.0*$r + 2.0e-9}]
}
# .control lines for one CLK->Q point; measures <tag>_*
proc oxb::clkq_point {cell seq vdd slew load tag {steps 300}} {
    set cfg [oxb::seq_arc_config $seq]
    set p [dict get $cfg pin]
    set clk [dict get $seq clock]
    set o [lindex [dict keys [dict get $seq qfunc]] 0]
    set inv [expr {[dict get $seq qfunc $o] eq "IQN"}]
    set rc [expr {$slew/0.6*1e-9}]
    set rd [expr {0.053/0.6*1e-9}]
    set P [oxb::clkq_period $cell $slew $load]
    set t0 [expr {0.1e-9 + $rc/2}]
    # CLK edges: edge 0 only loads 0 (half a period and a ramp suffice for Q
    # to settle), edges 1 and 2 a full period apart are measured
    set E [list $t0 [expr {$t0 + $P/2 + $rc}]]
    lappend E [expr {[lindex $E 1] + $P}]
    set tend [expr {[lindex $E 2] + 0.5*$P}]
    set c ""
    # clock: rising at edge k, falling P/4 later
    set pts {0 0}
    foreach k {0 1 2} {
        set tr [lindex $E $k]; set tf [expr {$tr + $P/4}]
        lappend pts [expr {$tr-$rc/2}] 0 [expr {$tr+$rc/2}] $vdd [expr {$tf-$rc/2}] $vdd [expr {$tf+$rc/2}] 0
    }
    lappend pts [expr {$tend + 1e-9}] 0
    append c [oxb::alter_pwl $clk $pts]
    # data: 0 at edge 0, 1 at edge 1, 0 at edge 2 (changes a quarter period
    # before edge 1 and half a period after it: >= 1.2 ns of setup and hold)
    set ta [expr {[lindex $E 1] - 0.25*$P}]; set tb [expr {[lindex $E 1] + 0.5*$P}]
    append c [oxb::alter_pwl $p [list 0 0 [expr {$ta-$rd/2}] 0 [expr {$ta+$rd/2}] $vdd \
        [expr {$tb-$rd/2}] $vdd [expr {$tb+$rd/2}] 0 [expr {$tend+1e-9}] 0]]
    dict for {x v} [dict get $cfg side] { append c [oxb::alter_pwl $x [list 0 [expr {$v*$vdd}] 1 [expr {$v*$vdd}]]] }
    append c "alter C_$o c = [expr {$load*1e-12}]\n"
    # largest step: oxb::seq_max_step (edges resolved by ngspice's step
    # control, chgtol in char/spice.tcl)
    append c [oxb::tran [expr {$P/$steps}] $tend [oxb::seq_max_step [expr {$P/3.0}]]]
    set h [expr {$vdd/2.0}]; set lo [expr {0.2*$vdd}]; set hi [expr {0.8*$vdd}]
    set e1 [expr {$inv ? "fall" : "rise"}]; set e2 [expr {$inv ? "rise" : "fall"}]
    set w1 [oxb::t [expr {[lindex $E 1] - $rc}]]; set w2 [oxb::t [expr {[lindex $E 2] - $rc}]]
    append c "meas tran ${tag}_d1 trig v($clk) val=$h rise=2 targ v($o) val=$h td=$w1 $e1=1\n"
    append c "meas tran ${tag}_d2 trig v($clk) val=$h rise=3 targ v($o) val=$h td=$w2 $e2=1\n"
    append c "meas tran ${tag}_tr_rise trig v($o) val=$lo td=$w1 rise=1 targ v($o) val=$hi td=$w1 rise=1\n"
    append c "meas tran ${tag}_tr_fall trig v($o) val=$hi td=$w1 fall=1 targ v($o) val=$lo td=$w1 fall=1\n"
    # energy windows: from the start of CLK rise k to the data change after it
    foreach k {1 2} q {q1 q2} {
        set from [oxb::t [expr {[lindex $E $k] - $rc/2 - 1e-12}]]
        set to [oxb::t [expr {[lindex $E $k] + 0.5*$P - $rd/2}]]
        append c "meas tran ${tag}_$q integ i(VPWR) from=$from to=$to\n"
    }
    append c "destroy all\n"
    return $c
}
# {rise fall rise_tr fall_tr rise_e fall_e} in ns, pJ, pF (Q edges)
proc oxb::clkq_result {out seq vdd load tag} {
    set m {}
    foreach k {d1 d2 tr_rise tr_fall q1 q2} {
        if {[catch {oxb::ngval $out ${tag}_$k} v]} { error "measure ${tag}_$k failed" }
        dict set m $k $v
    }
    set o [lindex [dict keys [dict get $seq qfunc]] 0]
    set inv [expr {[dict get $seq qfunc $o] eq "IQN"}]
    set e1 [expr {-[dict get $m q1]*$vdd*1e12}]; set e2 [expr {-[dict get $m q2]*$vdd*1e12}]
    set eload [expr {$load*$vdd*$vdd}]
    if {!$inv} {
        set dr [dict get $m d1]; set df [dict get $m d2]; set er [expr {$e1-$eload}]; set ef $e2
    } else {
        set df [dict get $m d1]; set dr [dict get $m d2]; set ef $e1; set er [expr {$e2-$eload}]
    }
    return [dict create rise [expr {$dr*1e9}] fall [expr {$df*1e9}] \
        rise_tr [expr {[dict get $m tr_rise]*1e9}] fall_tr [expr {[dict get $m tr_fall]*1e9}] \
        rise_e $er fall_e $ef]
}

# ---------------------------------------------------------------- bisection
# .control text: bisect vector <res> between lo (fails) and hi (passes).
# body: lines run per round with vector `mid` set; they must leave vector
# `ok` > 0 on pass.  The result is the smallest passing value simulated.
# body may count set-up errors (Q not at its loaded value before the tested
# edge) in vector `bad`, printed as <res>_bad.
proc oxb::bisect {res lo hi rounds body} {
    set c "let lo = $lo\nlet hi = $hi\nlet k = 0\nlet npass = 0\nlet bad = 0\n"
    append c "while k < $rounds\n  let mid = (lo + hi)/2\n$body"
    append c "  if ok > 0\n    let hi = mid\n    let npass = npass + 1\n  else\n    let lo = mid\n  end\n"
    append c "  let k = k + 1\n  destroy all\nend\n"
    append c "let $res = hi\nlet ${res}_np = npass\nlet ${res}_bad = bad\nprint $res\nprint ${res}_np\nprint ${res}_bad\n"
    return $c
}
# Pass margin `ok` of a constraint round: Q must be on the side of VDD/2 of
# value e from time vector w0 to tend.  Q's value at w0 itself is found by
# interpolation: `meas min/max from=` starts at the first time point after
# w0, and with Q still moving there its margin moved with the step size (a
# hold time by 15 ps for a 0.1 % change of the largest step).
proc oxb::qwindow {o e tend h} {
    set c "  meas tran qa find v($o) at=\$&w0\n"
    if {$e} {
        append c "  meas tran qx min v($o) from=\$&w0 to=[oxb::t $tend]\n  if qa < qx\n    let qx = qa\n  end\n  let ok = qx - $h\n"
    } else {
        append c "  meas tran qx max v($o) from=\$&w0 to=[oxb::t $tend]\n  if qa > qx\n    let qx = qa\n  end\n  let ok = $h - qx\n"
    }
    return $c
}
# Q must hold its loaded value iq at the tested edge
proc oxb::q0check {o t iq h} {
    set c "  meas tran q0 find v($o) at=[oxb::t $t]\n"
    append c "  if q0 [expr {$iq ? "<" : ">"}] $h\n    let bad = bad + 1\n  end\n"
    return $c
}
proc oxb::rounds {lo hi res} { return [expr {int(ceil(log(($hi-$lo)/$res)/log(2)))}] }

# the input sources of a flop bench: every input at 0 but an asynchronous
# clear, which is held inactive (high)
proc oxb::seq_sources {ins seq vdd} {
    set d ""
    foreach i $ins {
        set v [expr {$i eq [dict get $seq clear] ? $vdd : 0}]
        append d "V_$i $i 0 PWL(0 $v 1 $v)\n"
    }
    return $d
}

# result of one constraint bisection (s): stops on a set-up error or a
# bracket that did not hold the threshold
proc oxb::bisect_result {out pt res what} {
    set tag [dict get $pt tag]
    set v [oxb::ngval $out $tag]
    set np [oxb::ngval $out ${tag}_np]
    if {[oxb::ngval $out ${tag}_bad] > 0} { error "$what: Q was not at its loaded value before the tested edge" }
    set lo [dict get $pt lo]; set hi [dict get $pt hi]
    set span [expr {$hi - $lo}]
    if {$np < 1 || $v <= $lo + 2*$span/(1<<[oxb::rounds $lo $hi $res])} {
        error "$what: bisection did not bracket (result [oxb::num $v], $np passing rounds); widen the range"
    }
    return $v
}

# A clock level's minimum pulse width: the larger of its bisections' values
# (Q -> 1 and Q -> 0), each the smallest passing width of that direction: a
# pulse must pass in both
proc oxb::mpw_of {vals} {
    if {![llength $vals]} { error "no pulse width to take the larger of" }
    return [tcl::mathfunc::max {*}$vals]
}

# ---------------------------------------------------------------- main
proc oxb::liberty_seq {root cell corner pex outlib work info} {
    set c [oxb::corner $corner]
    set vdd [dict get $c vdd]
    set seq [oxb::seq_info $root/cells/$cell/$cell.v $info]
    set ins [dict get $info inputs]
    set clk [dict get $seq clock]
    set data [dict get $seq data]
    set o [lindex [dict keys [dict get $seq qfunc]] 0]
    if {[dict size [dict get $seq qfunc]] != 1} { error "one output per flop is supported" }
    set h [expr {$vdd/2.0}]
    set pins [oxb::subckt_pins $pex $cell]
    set deck $work/char_$corner.spice
    set log  $work/char_$corner.log

    set mag [oxb::slurp $root/build/mag/$cell.mag]
    regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $mag -> x0 y0 x1 y1
    set area [expr {($x1-$x0)*($y1-$y0)*0.005*0.005}]

    set slews [oxb::slew_index]
    set loads [oxb::load_index $cell]
    set cslews [oxb::constraint_slew_index]
    set cload [lindex $loads 2]
    set res 5e-12 ;# bisection resolution target

    set d [oxb::lean_header $corner $pex]
    append d "XDUT $pins $cell\n"
    append d [oxb::seq_sources $ins $seq $vdd]
    append d "C_$o $o 0 1f\n[oxb::control]"
    # vectors kept in the const plot across `destroy all`
    append d "let lo = 0\nlet hi = 0\nlet k = 0\nlet mid = 0\nlet npass = 0\nlet ok = 0\nlet w0 = 0\nlet tx = 0\nlet tx2 = 0\nlet bad = 0\nlet ref_clr = 0\n"
    # timing runs: ngspice's default abstol (the header's 1e-16 is for
    # leakage and costs 4x the Newton iterations) and a tight truncation-
    # error tolerance instead of a small fixed step
    append d "option abstol=1e-12 trtol=1 noinit\n"
    # CLK slews (indices) at which the undisturbed CLK->Q delay is kept:
    # the constraint slews and index 2 (pulse widths)
    set refk {2}
    foreach s $cslews {
        set sk [lsearch $slews $s]
        if {$sk < 0} { error "constraint slew $s is not in oxb::slew_index" }
        lappend refk $sk
    }
    set refk [lsort -integer -unique $refk]
    foreach sk $refk { append d "let ref_${sk}_1 = 0\nlet ref_${sk}_0 = 0\n" }

    # ------------------------------------------------ CLK->Q tables
    set si 0
    foreach s $slews {
        set li 0
        foreach l $loads {
            append d [oxb::clkq_point $cell $seq $vdd $s $l "a_${si}_${li}"]
            incr li
        }
        incr si
    }
    # -- the delays that the constraint criterion degrades by 10 %: same
    # session, same CLK slews, load index 2 (re-simulated and kept in const)
    foreach sk $refk {
        set body [oxb::clkq_point $cell $seq $vdd [lindex $slews $sk] $cload "r_$sk"]
        set body [string map [list "destroy all\n" ""] $body]
        append d $body
        set inv [expr {[dict get $seq qfunc $o] eq "IQN"}]
        append d "let ref_${sk}_[expr {$inv ? 0 : 1}] = r_${sk}_d1\nlet ref_${sk}_[expr {$inv ? 1 : 0}] = r_${sk}_d2\ndestroy all\n"
        append d "print ref_${sk}_1\nprint ref_${sk}_0\n"
    }

    # ------------------------------------------------ setup / hold
    # time line (per data slew sd, CLK slew sc): CLK edge 0 at tc0 loads IQ;
    # the pins go from the loader state to the test state at ta (CLK high,
    # 1 ns + rc after edge 0); CLK falls; edge 1 at tc1 is the tested edge;
    # the window runs to tend with CLK high.
    set cons {}
    foreach p $data {
        foreach kind {setup hold} {
            foreach dir {rise fall} {
                set cfg [oxb::seq_cons_config $seq $p $kind $dir]
                dict set cons $p $kind $dir cfg $cfg
                set i1 0
                foreach sd $cslews {
                    set i2 0
                    foreach sc $cslews {
                        set sk [lsearch $slews $sc]
                        set rc [expr {$sc/0.6*1e-9}]; set rd [expr {$sd/0.6*1e-9}]
                        set tail [expr {$corner eq "ss_100C_1v60" ? 2.0e-9 : 1.2e-9}]
                        set span [expr {($corner eq "ss_100C_1v60" ? 1.5e-9 : 1.0e-9) + $rc + $rd}]
                        set lo [expr {-$span/2}]; set hi $span
                        set tc0 [expr {0.05e-9 + $rc/2}]
                        set ta  [expr {$tc0 + $rc/2 + 0.6e-9}]
                        set tf0 [expr {$ta + $rd + 0.2e-9}]
                        set tc1 [expr {max($ta + 1.5*$rd + 0.05e-9 + $hi, $tf0 + $rc + 0.5e-9)}]
                        set tend [expr {$tc1 + ($kind eq "setup" ? -$lo : $hi) + $rd + $tail}]
                        set e [dict get $cfg e]
                        set tag "c_[string tolower $p]_${kind}_${dir}_${i1}_${i2}"
                        # fixed waveforms: clock and the pins that do not toggle at tc1
                        set body ""
                        set cpts [list 0 0 [expr {$tc0-$rc/2}] 0 [expr {$tc0+$rc/2}] $vdd [expr {$tf0-$rc/2}] $vdd \
                            [expr {$tf0+$rc/2}] 0 [expr {$tc1-$rc/2}] 0 [expr {$tc1+$rc/2}] $vdd [expr {$tend+1e-9}] $vdd]
                        append d [oxb::alter_pwl $clk $cpts]
                        foreach x $data {
                            if {$x eq $p} continue
                            set v0 [expr {[dict get $cfg load $x]*$vdd}]; set v1 [expr {[dict get $cfg side $x]*$vdd}]
                            append d [oxb::alter_pwl $x [oxb::step $v0 $v1 [expr {$ta + $rd/2}] $rd [expr {$tend+1e-9}]]]
                        }
                        append d "alter C_$o c = [expr {$cload*1e-12}]\n"
                        # the toggling pin: loader value -> old at ta, old -> new at the tested time
                        set vl [expr {[dict get $cfg load $p]*$vdd}]
                        set vo [expr {[dict get $cfg old]*$vdd}]; set vn [expr {[dict get $cfg new]*$vdd}]
                        if {$kind eq "setup"} {
                            append body "  let tx = [oxb::t [expr {$tc1 - $rd/2}]] - mid\n"
                        } else {
                            append body "  let tx = [oxb::t [expr {$tc1 - $rd/2}]] + mid\n"
                        }
                        append body "  let tx2 = tx + [oxb::t $rd]\n"
                        set pts [list 0 $vl]
                        if {$vl != $vo} { lappend pts [expr {$ta}] $vl [expr {$ta + $rd}] $vo } 
                        lappend pts {$&tx} $vo {$&tx2} $vn [expr {$tend + 1e-9}] $vn
                        append body "  [oxb::alter_pwl $p $pts]"
                        append body [oxb::tran 1e-10 $tend 1e-11 "  "]
                        append body "  let w0 = [oxb::t $tc1] + 1.1*ref_${sk}_$e\n"
                        append body [oxb::q0check $o $tc1 [dict get $cfg iq] $h]
                        append body [oxb::qwindow $o $e $tend $h]
                        append d [oxb::bisect $tag [oxb::t $lo] [oxb::t $hi] [oxb::rounds $lo $hi $res] $body]
                        dict set cons $p $kind $dir pts "$i1 $i2" [dict create tag $tag lo $lo hi $hi]
                        incr i2
                    }
                    incr i1
                }
            }
        }
    }

    # ------------------------------------------------ min pulse width
    set arc [oxb::seq_arc_config $seq]
    set dp [dict get $arc pin]
    set sc [lindex $slews 2]; set sk 2
    set rc [expr {$sc/0.6*1e-9}]; set rd [expr {0.053/0.6*1e-9}]
    set mpw {}
    foreach kind {high low} {
        foreach e {1 0} {
            set tag "mpw_${kind}_$e"
            set lo [expr {1.05*$rc}]; set hi 2.0e-9
            set tc0 [expr {0.05e-9 + $rc/2}]
            dict for {x v} [dict get $arc side] { append d [oxb::alter_pwl $x [list 0 [expr {$v*$vdd}] 1 [expr {$v*$vdd}]]] }
            append d "alter C_$o c = [expr {$cload*1e-12}]\n"
            set v0 [expr {(1-$e)*$vdd}]; set v1 [expr {$e*$vdd}]
            set body ""
            if {$kind eq "high"} {
                # edge 0 loads !e; data -> e in the low phase; tested pulse: rise at tc1, fall at tc1 + w
                set tf0 [expr {$tc0 + 1.0e-9}]
                set tdat [expr {$tf0 + 0.3e-9}]
                set tc1 [expr {$tdat + 1.0e-9}]
                set tend [expr {$tc1 + $hi + 2.0e-9}]
                append body "  let tx = [oxb::t [expr {$tc1 - $rc/2}]] + mid\n  let tx2 = tx + [oxb::t $rc]\n"
                append body "  [oxb::alter_pwl $clk [list 0 0 [expr {$tc0-$rc/2}] 0 [expr {$tc0+$rc/2}] $vdd [expr {$tf0-$rc/2}] $vdd \
                    [expr {$tf0+$rc/2}] 0 [expr {$tc1-$rc/2}] 0 [expr {$tc1+$rc/2}] $vdd {$&tx} $vdd {$&tx2} 0 [expr {$tend+1e-9}] 0]]"
            } else {
                # edge 0 loads !e; data -> e while CLK is high; tested low pulse: fall at tc1 - w, rise at tc1
                set tdat [expr {$tc0 + 1.0e-9}]
                set tc1 [expr {$tdat + 0.5e-9 + $hi + $rc}]
                set tend [expr {$tc1 + 2.0e-9}]
                append body "  let tx = [oxb::t [expr {$tc1 - $rc/2}]] - mid\n  let tx2 = tx + [oxb::t $rc]\n"
                append body "  [oxb::alter_pwl $clk [list 0 0 [expr {$tc0-$rc/2}] 0 [expr {$tc0+$rc/2}] $vdd {$&tx} $vdd {$&tx2} 0 \
                    [expr {$tc1-$rc/2}] 0 [expr {$tc1+$rc/2}] $vdd [expr {$tend+1e-9}] $vdd]]"
            }
            append d [oxb::alter_pwl $dp [oxb::step $v0 $v1 $tdat $rd [expr {$tend+1e-9}]]]
            append body [oxb::tran 1e-10 $tend 1e-11 "  "]
            append body "  let w0 = [oxb::t $tc1] + 1.1*ref_${sk}_$e\n"
            append body [oxb::q0check $o $tc1 [expr {1-$e}] $h]
            append body [oxb::qwindow $o $e $tend $h]
            append d [oxb::bisect $tag [oxb::t $lo] [oxb::t $hi] [oxb::rounds $lo $hi $res] $body]
            dict set mpw $kind $e [dict create tag $tag lo $lo hi $hi]
        }
    }

    # ------------------------------------------------ asynchronous clear
    # (flops with a clear pin R, active low; R is high everywhere else)
    #   R->Q     cell_fall/fall_transition over R slew x Q load: Q is loaded
    #            with 1 by a CLK edge (CLK then low), R falls, Q falls.
    #   recovery R rises at S before the CLK 50% crossing, the data pins
    #            loading 1: pass when Q reaches 1 as after a plain edge (the
    #            setup criterion: on the 1 side of VDD/2 from CLK + 1.1 t_cq).
    #   removal  R rises at H after the CLK crossing: pass when Q stays 0
    #            (never crosses VDD/2) to the end of the run.
    #   pulse    R low for w with Q at 1 before: pass when Q falls and stays 0.
    set clr [dict get $seq clear]
    set clrtab {}; set clrcons {}; set clrmpw {}
    if {$clr ne ""} {
        set ld1 [oxb::seq_loader $seq 1]
        foreach x $data { append d [oxb::alter_pwl $x [list 0 [expr {[dict get $ld1 $x]*$vdd}] 1 [expr {[dict get $ld1 $x]*$vdd}]]] }
        # R->Q tables: CLK edge at 0.2 ns + rc loads 1, CLK low again 1 ns later
        set si 0
        foreach s $slews {
            set li 0
            foreach l $loads {
                set tag "clr_${si}_${li}"
                set rr [expr {$s/0.6*1e-9}]
                set hp [oxb::half_period $cell $s $l]
                set tc0 0.3e-9; set tf0 1.3e-9; set rc0 [expr {0.053/0.6*1e-9}]
                # Q must have risen fully before R falls: three half periods
                set tr [expr {$tc0 + 3.0*$hp + $rr/2}]
                set tend [expr {$tr + 2.0*$hp + $rr}]
                append d [oxb::alter_pwl $clk [list 0 0 [expr {$tc0-$rc0/2}] 0 [expr {$tc0+$rc0/2}] $vdd \
                    [expr {$tf0-$rc0/2}] $vdd [expr {$tf0+$rc0/2}] 0 [expr {$tend+1e-9}] 0]]
                append d [oxb::alter_pwl $clr [oxb::step $vdd 0 $tr $rr [expr {$tend+1e-9}]]]
                append d "alter C_$o c = [expr {$l*1e-12}]\n"
                append d [oxb::tran [expr {$hp/100.0}] $tend [oxb::seq_max_step $hp]]
                set lo20 [expr {0.2*$vdd}]; set hi80 [expr {0.8*$vdd}]
                append d "meas tran ${tag}_d trig v($clr) val=$h fall=1 targ v($o) val=$h fall=1\n"
                append d "meas tran ${tag}_tr trig v($o) val=$hi80 fall=1 targ v($o) val=$lo20 fall=1\n"
                append d "meas tran ${tag}_q0 find v($o) at=[oxb::t [expr {$tr - $rr/2}]]\n"
                if {$si == 2 && $li == 2} { append d "let ref_clr = ${tag}_d\n" }
                append d "destroy all\n"
                incr li
            }
            incr si
        }
        # recovery / removal: R low from the start (Q = 0), data pins load 1
        foreach kind {recovery removal} {
            set i1 0
            foreach sd $cslews {
                set i2 0
                foreach sc $cslews {
                    set sk [lsearch $slews $sc]
                    set rc [expr {$sc/0.6*1e-9}]; set rd [expr {$sd/0.6*1e-9}]
                    set tail [expr {$corner eq "ss_100C_1v60" ? 2.0e-9 : 1.2e-9}]
                    set span [expr {($corner eq "ss_100C_1v60" ? 1.5e-9 : 1.0e-9) + $rc + $rd}]
                    set lo [expr {-$span/2}]; set hi $span
                    set tc1 [expr {0.5e-9 + $rd + $hi + $rc}]
                    set tend [expr {$tc1 + ($kind eq "recovery" ? -$lo : $hi) + $rd + $tail}]
                    set tag "${kind}_${i1}_${i2}"
                    append d [oxb::alter_pwl $clk [list 0 0 [expr {$tc1-$rc/2}] 0 [expr {$tc1+$rc/2}] $vdd [expr {$tend+1e-9}] $vdd]]
                    append d "alter C_$o c = [expr {$cload*1e-12}]\n"
                    set body ""
                    if {$kind eq "recovery"} {
                        append body "  let tx = [oxb::t [expr {$tc1 - $rd/2}]] - mid\n"
                    } else {
                        append body "  let tx = [oxb::t [expr {$tc1 - $rd/2}]] + mid\n"
                    }
                    append body "  let tx2 = tx + [oxb::t $rd]\n"
                    append body "  [oxb::alter_pwl $clr [list 0 0 {$&tx} 0 {$&tx2} $vdd [expr {$tend + 1e-9}] $vdd]]"
                    append body [oxb::tran 1e-10 $tend 1e-11 "  "]
                    append body [oxb::q0check $o [expr {$tc1 - $rc/2}] 0 $h]
                    if {$kind eq "recovery"} {
                        append body "  let w0 = [oxb::t $tc1] + 1.1*ref_${sk}_1\n"
                        append body [oxb::qwindow $o 1 $tend $h]
                    } else {
                        append body "  let w0 = [oxb::t [expr {$tc1 - $rc/2}]]\n"
                        append body [oxb::qwindow $o 0 $tend $h]
                    }
                    append d [oxb::bisect $tag [oxb::t $lo] [oxb::t $hi] [oxb::rounds $lo $hi $res] $body]
                    dict set clrcons $kind "$i1 $i2" [dict create tag $tag lo $lo hi $hi]
                    incr i2
                }
                incr i1
            }
        }
        # minimum low pulse on R: Q loaded with 1 by a CLK edge, then R low for w
        set sc [lindex $slews 2]; set rc [expr {$sc/0.6*1e-9}]
        set tag "mpw_clear"
        set lo [expr {1.05*$rc}]; set hi 2.0e-9
        set tc0 0.3e-9; set tf0 1.3e-9; set rc0 [expr {0.053/0.6*1e-9}]
        set t1 [expr {2.0e-9}]
        set tend [expr {$t1 + $hi + 2.0e-9}]
        append d [oxb::alter_pwl $clk [list 0 0 [expr {$tc0-$rc0/2}] 0 [expr {$tc0+$rc0/2}] $vdd \
            [expr {$tf0-$rc0/2}] $vdd [expr {$tf0+$rc0/2}] 0 [expr {$tend+1e-9}] 0]]
        append d "alter C_$o c = [expr {$cload*1e-12}]\n"
        set body "  let tx = [oxb::t [expr {$t1 + $rc/2}]] + mid\n  let tx2 = tx + [oxb::t $rc]\n"
        append body "  [oxb::alter_pwl $clr [list 0 $vdd [expr {$t1-$rc/2}] $vdd [expr {$t1+$rc/2}] 0 {$&tx} 0 {$&tx2} $vdd [expr {$tend+1e-9}] $vdd]]"
        append body [oxb::tran 1e-10 $tend 1e-11 "  "]
        append body [oxb::q0check $o [expr {$t1 - $rc/2}] 1 $h]
        # Q must be 0 from 1.1 x the R->Q delay after R fell (and R high again) on
        append body "  let w0 = [oxb::t $t1] + 1.1*ref_clr\n  if tx2 > w0\n    let w0 = tx2\n  end\n"
        append body [oxb::qwindow $o 0 $tend $h]
        append d [oxb::bisect $tag [oxb::t $lo] [oxb::t $hi] [oxb::rounds $lo $hi $res] $body]
        set clrmpw [dict create tag $tag lo $lo hi $hi]
        # R high again for what follows
        append d [oxb::alter_pwl $clr [list 0 $vdd 1 $vdd]]
    }

    # ------------------------------------------------ input capacitance
    set sc [lindex $slews 2]; set r [expr {$sc/0.6*1e-9}]
    set k 0
    set tend [expr {[llength $ins]*2.0e-9 + 0.5e-9}]
    foreach i $ins {
        set t1 [expr {0.5e-9 + 2.0e-9*$k}]; set t2 [expr {$t1 + 1.0e-9}]
        append d [oxb::alter_pwl $i [list 0 0 $t1 0 [expr {$t1+$r}] $vdd $t2 $vdd [expr {$t2+$r}] 0 [expr {$tend+1e-9}] 0]]
        incr k
    }
    append d [oxb::tran 10e-12 $tend 10e-12]
    set k 0
    foreach i $ins {
        set t1 [expr {0.5e-9 + 2.0e-9*$k}]; set t2 [expr {$t1 + 1.0e-9}]
        append d "meas tran cin_[string tolower $i]_r integ i(V_$i) from=[oxb::t [expr {$t1-1e-12}]] to=[oxb::t [expr {$t2-1e-12}]]\n"
        append d "meas tran cin_[string tolower $i]_f integ i(V_$i) from=[oxb::t [expr {$t2-1e-12}]] to=[oxb::t [expr {$t2+0.99e-9}]]\n"
        incr k
    }
    append d "destroy all\n"
    if {$clr ne ""} { append d [oxb::alter_pwl $clr [list 0 $vdd 1 $vdd]] }

    # ------------------------------------------------ leakage (Gear, last)
    append d "option abstol=1e-16 trtol=7 method=gear\n"
    set nd [llength $data]
    set leakstates {}
    foreach q {0 1} {
        set ld [oxb::seq_loader $seq $q]
        foreach cv {0 1} {
            for {set k 0} {$k < (1 << $nd)} {incr k} {
                set st [oxb::bitsdict $data $k]
                set tag "lk_${q}_${cv}_$k"
                # load q at 0.2 ns (CLK rises), CLK falls at 1.2 ns when the state has CLK = 0,
                # the data pins move to the state at 1.5 ns
                set cpts [list 0 0 0.15e-9 0 0.25e-9 $vdd]
                if {!$cv} { lappend cpts 1.15e-9 $vdd 1.25e-9 0 }
                lappend cpts 2 [expr {$cv*$vdd}]
                append d [oxb::alter_pwl $clk $cpts]
                foreach x $data {
                    append d [oxb::alter_pwl $x [oxb::step [expr {[dict get $ld $x]*$vdd}] [expr {[dict get $st $x]*$vdd}] 1.5e-9 0.1e-9 2]]
                }
                append d "tran 1n 1m 0 100u\nlet e = length(time) - 1\n"
                append d "let ${tag}_p = -(i(VPWR)\[e\] + i(VPB)\[e\]) * $vdd\nlet ${tag}_q = v($o)\[e\]\n"
                append d "print ${tag}_p\nprint ${tag}_q\ndestroy all\n"
                set when {}
                foreach x $ins {
                    set v [expr {$x eq $clk ? $cv : ($x eq $clr ? 1 : [dict get $st $x])}]
                    lappend when [expr {$v ? $x : "!$x"}]
                }
                set qv [expr {[dict get $seq qfunc $o] eq "IQN" ? 1-$q : $q}]
                lappend when [expr {$qv ? $o : "!$o"}]
                lappend leakstates [list $tag [join $when &] $qv]
            }
        }
    }
    append d ".endc\n.end\n"
    set f [open $deck w]; puts -nonewline $f $d; close $f

    set t0 [clock milliseconds]
    # a killed, failing or silent ngspice stops here, by name (char/ngrun.tcl)
    set out [oxb::ngrun $deck $log]
    puts "ngspice: [expr {([clock milliseconds]-$t0)/1000.0}] s"

    # ------------------------------------------------ results
    set tables {}
    foreach q {rise fall rise_tr fall_tr rise_e fall_e} { set t($q) {} }
    set si 0
    foreach s $slews {
        foreach q {rise fall rise_tr fall_tr rise_e fall_e} { set row($q) {} }
        set li 0
        foreach l $loads {
            set r [oxb::clkq_result $out $seq $vdd $l "a_${si}_${li}"]
            foreach q {rise fall rise_tr fall_tr rise_e fall_e} { lappend row($q) [dict get $r $q] }
            incr li
        }
        foreach q {rise fall rise_tr fall_tr rise_e fall_e} { lappend t($q) $row($q) }
        incr si
    }
    set clkq [dict create cell_rise $t(rise) cell_fall $t(fall) rise_transition $t(rise_tr) \
        fall_transition $t(fall_tr) rise_power $t(rise_e) fall_power $t(fall_e)]

    set ctab {}
    dict for {p kinds} $cons {
        dict for {kind dirs} $kinds {
            dict for {dir x} $dirs {
                set rows {}
                for {set i1 0} {$i1 < [llength $cslews]} {incr i1} {
                    set crow {}
                    for {set i2 0} {$i2 < [llength $cslews]} {incr i2} {
                        set v [oxb::bisect_result $out [dict get $x pts "$i1 $i2"] $res "$kind $p $dir point $i1,$i2"]
                        lappend crow [expr {$v*1e9}]
                    }
                    lappend rows $crow
                }
                dict set ctab $p $kind $dir $rows
            }
        }
    }
    set mpwv {}
    foreach kind {high low} {
        set ms {}
        foreach e {1 0} {
            set pt [dict get $mpw $kind $e]
            set v [oxb::ngval $out [dict get $pt tag]]
            set np [oxb::ngval $out [dict get $pt tag]_np]
            if {[oxb::ngval $out [dict get $pt tag]_bad] > 0} { error "min pulse width $kind: Q was not at its loaded value before the tested edge" }
            # a pass at every round means the lower bound (a pulse as short as its
            # two edges) already works: the bound is then the value
            if {$np < 1} { error "min pulse width $kind (Q -> $e): no passing pulse up to [dict get $pt hi]" }
            lappend ms $v
        }
        dict set mpwv $kind [expr {[oxb::mpw_of $ms]*1e9}]
    }
    # asynchronous clear: R->Q tables, recovery/removal, R pulse width
    set clrres {}
    if {$clr ne ""} {
        foreach q {fall fall_tr} { set t($q) {} }
        for {set si 0} {$si < [llength $slews]} {incr si} {
            set rf {}; set rt {}
            for {set li 0} {$li < [llength $loads]} {incr li} {
                set tag "clr_${si}_${li}"
                if {[catch {oxb::ngval $out ${tag}_d} dv] || [catch {oxb::ngval $out ${tag}_tr} tv]} {
                    error "$clr->$o point $si,$li: measure failed (see $log)"
                }
                if {[oxb::ngval $out ${tag}_q0] < $h} { error "$clr->$o point $si,$li: Q was not 1 before $clr fell" }
                lappend rf [expr {$dv*1e9}]; lappend rt [expr {$tv*1e9}]
            }
            lappend t(fall) $rf; lappend t(fall_tr) $rt
        }
        dict set clrres arc [dict create cell_fall $t(fall) fall_transition $t(fall_tr)]
        foreach kind {recovery removal} {
            set rows {}
            for {set i1 0} {$i1 < [llength $cslews]} {incr i1} {
                set crow {}
                for {set i2 0} {$i2 < [llength $cslews]} {incr i2} {
                    lappend crow [expr {1e9*[oxb::bisect_result $out [dict get $clrcons $kind "$i1 $i2"] $res "$kind of $clr point $i1,$i2"]}]
                }
                lappend rows $crow
            }
            dict set clrres $kind $rows
        }
        set pt $clrmpw
        if {[oxb::ngval $out [dict get $pt tag]_bad] > 0} { error "min pulse width of $clr: Q was not 1 before $clr fell" }
        if {[oxb::ngval $out [dict get $pt tag]_np] < 1} { error "min pulse width of $clr: no passing pulse up to [dict get $pt hi]" }
        dict set clrres mpw [expr {1e9*[oxb::ngval $out [dict get $pt tag]]}]
    }
    set cin {}
    foreach i $ins {
        set qr [oxb::ngval $out cin_[string tolower $i]_r]; set qf [oxb::ngval $out cin_[string tolower $i]_f]
        dict set cin $i [oxb::input_cap $qr $qf $vdd]
    }
    set leak {}
    foreach ls $leakstates {
        lassign $ls tag when qv
        set qs [oxb::ngval $out ${tag}_q]
        if {($qv && $qs < 0.9*$vdd) || (!$qv && $qs > 0.1*$vdd)} { error "leakage state $when: Q is $qs V" }
        lappend leak [list $when [expr {[oxb::ngval $out ${tag}_p]*1e9}]]
    }

    set f [open $outlib.tmp w]
    puts -nonewline $f [oxb::lib_seq_cell $cell $area $info $seq $leak $cin $clkq $ctab $mpwv $slews $loads $cslews $clrres]
    close $f
    file rename -force $outlib.tmp $outlib
}

# values printed by ngspice (`name = value` lines), read once: the log is
# searched hundreds of times
proc oxb::ngval {out name} {
    variable ngvals
    variable ngvals_of
    if {![info exists ngvals_of] || $ngvals_of ne [string length $out]} {
        set ngvals {}
        foreach {m n v} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)} $out] { dict set ngvals [string tolower $n] $v }
        set ngvals_of [string length $out]
    }
    set k [string tolower $name]
    if {![dict exists $ngvals $k]} { error "no value $name in ngspice output" }
    return [dict get $ngvals $k]
}
