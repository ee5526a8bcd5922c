# compare_seq.tcl -- the side-by-side bench for flops: one flop at one corner,
# one ngspice session, measured with the same code, models, slews and loads.
# The netlist is any of: ours from PEX, ours from the hand-written schematic,
# the kit's counterpart from its own layout extracted by the same Magic flow
# (build/kitext/<cell>/pex.spice), or the kit's SPICE used in place (and, for
# char/parasitics.tcl, the extraction steps in between).  The combinational
# cells have char/compare.tcl.
#
# Every input is a PWL source V_<pin> (ramps 0..VDD in 0.053/0.6 ns, i.e. a
# 0.053 ns 20-80 % slew, on CLK and D).  Pins other than CLK and D are held at
# the level under which Q <= D (oxb::cmpseq_hold below, e.g. SCE = 0, DE = 1,
# RESET_B = 1); an input not in that table stops the bench.  Bodies are driven
# by sources of this bench (VNBX, VPBX), VDD and 0 V except in the leakage run.
#
#   clock-to-Q  100 MHz clock (10 ns period, 50 % high), D changes a quarter
#               period before each rising edge; D = 0 1 0 1 0 0 0 1 1 1 at
#               edges 0..9.  Rise: CLK 50 % at edge 1 to Q 50 %; fall: edge 2.
#               Once at the light load (5 fF) and once at the heavy load
#               (50 fF x drive).  Q after every edge is checked (10 %/90 % of
#               VDD a quarter period before the next edge); a wrong bit stops
#               the bench.
#   energy      in the light-load run, VDD x charge from VPWR per clock cycle
#               (window: a quarter period before an edge to a quarter period
#               before the next, so it holds one D change and one CLK cycle):
#               toggling = mean of cycles 1..4 (Q 0->1->0->1->0, the 5 fF
#               load's C VDD^2 / 2 per cycle included); not toggling = mean of
#               cycles 5, 6 (D = Q = 0) and 8, 9 (D = Q = 1).  Input drivers'
#               energy is not counted.
#   setup of D  light load; old value loaded by a CLK edge at 0.3 ns (CLK high
#               2 ns), D moves old -> new with its 50 % point S before the 50 %
#               point of the tested CLK edge at 5 ns.  Pass: Q is on the new
#               side of VDD/2 over the whole window from the edge + 1.1 x the
#               clock-to-Q (light load, this session, same direction) to the
#               end of the run (3 ns at tt, 4 ns at ss after the edge): Q
#               arrives with at most 10 % clock-to-Q push-out and does not
#               glitch back.  The bracket -0.5 .. 2.0 ns is simulated first:
#               its upper end must pass and its lower end fail, or the bench
#               stops; then bisection to 2 ps.  The reported value is the
#               smallest simulated S that passed, for D rising and falling.
#   leakage     per stored state (Q = 0, Q = 1; D = Q; CLK low, stopped): the
#               bit is loaded by a CLK pulse, then held in one Gear transient
#               of 4 ms whose bodies step (10 us ramps) through the reverse
#               offsets 0, 0.1, 0.2, 0.3 V (VNB = -off, VPB = VDD + off), 1 ms
#               each; currents are read at the end of each millisecond, and
#               once half-way through it (settling check, printed).  Q must
#               still hold its bit at every reading.  gmin 1e-18, abstol
#               1e-16.  A DC operating point cannot hold the bistable state.
#               Signs: I(VPWR) and I(VPB) flow into the cell, I(VNB) out of
#               it; standby power = VDD I(VPWR) + |VNB| I(VNB) + VPB I(VPB),
#               all supplied power (VGND and the substrate are at 0 V).
#
# parts: "all" (the default: everything above) or "light": the light-load
# clock-to-Q/energy run and the leakage runs only, with the same deck lines
# as in "all" (no heavy-load run, no setup): the same numbers for a third of
# the time (tcl/figures.tcl, FIGURES.md); the output says "parts light".
#
# usage: tclsh compare_seq.tcl <root> <cell-as-modelled> <subckt> <netlist> <corner> <out.txt> ?<parts>?
lassign $argv root model subckt netlist corner out parts
if {$parts eq ""} { set parts all }
if {$parts ni {all light}} { error "parts '$parts' is neither all nor light" }
source $root/char/corners.tcl
source $root/char/cellinfo.tcl
source $root/char/spice.tcl
source $root/char/ngrun.tcl
source $root/char/arcs.tcl

namespace eval oxb {}
# level of every flop input that is neither CLK nor D, so that Q <= D
set oxb::cmpseq_hold {SCE 0 SCD 0 DE 1 RESET_B 1 SET_B 1}

set vdd [dict get [oxb::corner $corner] vdd]
set h [expr {$vdd/2.0}]
set pins [oxb::subckt_pins $netlist $subckt]
set ins {}
foreach p $pins {
    if {$p in {VPWR VGND VNB VPB Q}} continue
    if {$p eq "Q_N"} { error "$subckt: Q_N outputs are not handled" }
    lappend ins $p
}
if {"CLK" ni $ins || "D" ni $ins || "Q" ni $pins} { error "$subckt: no CLK, D or Q pin" }
set side {}
foreach p $ins {
    if {$p in {CLK D}} continue
    if {![dict exists $oxb::cmpseq_hold $p]} { error "$subckt: no hold level for pin $p (add it to oxb::cmpseq_hold)" }
    dict set side $p [dict get $oxb::cmpseq_hold $p]
}
set n [oxb::drive $model]
set slew 0.053
set r [expr {$slew/0.6*1e-9}]
set loads [list 0.005 [expr {0.05*$n}]]
# the loads of the clock-to-Q runs (light: the light load only)
set tloads [expr {$parts eq "all" ? $loads : [lrange $loads 0 0]}]
set offsets $oxb::bias_offsets
set P 10e-9
set dseq {0 1 0 1 0 0 0 1 1 1}
set t0 1e-9
proc tt {x} { format %.6g $x }

# ---------------------------------------------------------------- deck
set d [oxb::deck_header $corner $netlist]
# bodies on sources of this bench (the header's VNB/VPB are left unloaded)
set dpins [string map {VNB VNBX VPB VPBX} $pins]
append d "XDUT $dpins $subckt\n"
append d "VNBX VNBX 0 PWL(0 0 1 0)\nVPBX VPBX 0 PWL(0 $vdd 1 $vdd)\n"
foreach i $ins { append d "V_$i $i 0 PWL(0 0 1 0)\n" }
append d "C_Q Q 0 5f\n"
append d [oxb::control]
# vectors in the const plot, kept across `destroy all`
foreach v {k lo hi mid ok tx tx2 w0 tcq_r tcq_f npass bad hiok look} { append d "let $v = 0\n" }
dict for {p v} $side { append d "alter @V_$p\[pwl\] = \[ 0 [expr {$v*$vdd}] 1 [expr {$v*$vdd}] \]\n" }
# timing runs: ngspice's default abstol (1e-16 is for the leakage run)
append d "option abstol=1e-12 trtol=1\n"

# ---- clock-to-Q and energy
set tend [expr {$t0 + 10*$P - $P/4}]
set cpts {0 0}
for {set k 0} {$k < 10} {incr k} {
    set tr [expr {$t0 + $k*$P}]; set tf [expr {$tr + $P/2}]
    lappend cpts [expr {$tr-$r/2}] 0 [expr {$tr+$r/2}] $vdd [expr {$tf-$r/2}] $vdd [expr {$tf+$r/2}] 0
}
lappend cpts [expr {$tend + 1e-9}] 0
set dpts [list 0 [expr {[lindex $dseq 0]*$vdd}]]
for {set k 1} {$k < 10} {incr k} {
    set a [lindex $dseq [expr {$k-1}]]; set b [lindex $dseq $k]
    if {$a == $b} continue
    set tc [expr {$t0 + $k*$P - $P/4}]
    lappend dpts [expr {$tc-$r/2}] [expr {$a*$vdd}] [expr {$tc+$r/2}] [expr {$b*$vdd}]
}
lappend dpts [expr {$tend + 1e-9}] [expr {[lindex $dseq end]*$vdd}]
proc pwl {pts} { set s {}; foreach x $pts { lappend s [tt $x] }; return "\[ [join $s] \]" }
append d "alter @V_CLK\[pwl\] = [pwl $cpts]\nalter @V_D\[pwl\] = [pwl $dpts]\n"
set li 0
foreach l $tloads {
    append d "alter C_Q c = [expr {$l*1e-12}]\n"
    append d [oxb::tran 10e-12 $tend [oxb::max_step $model $slew $l 1e-9]]
    set w1 [tt [expr {$t0 + $P - $r}]]; set w2 [tt [expr {$t0 + 2*$P - $r}]]
    append d "meas tran l${li}_rise trig v(CLK) val=$h rise=2 targ v(Q) val=$h td=$w1 rise=1\n"
    append d "meas tran l${li}_fall trig v(CLK) val=$h rise=3 targ v(Q) val=$h td=$w2 fall=1\n"
    for {set k 0} {$k < 10} {incr k} {
        append d "meas tran l${li}_q$k find v(Q) at=[tt [expr {$t0 + ($k+1)*$P - $P/4 - $r}]]\n"
    }
    if {$li == 0} {
        append d "let tcq_r = l0_rise\nlet tcq_f = l0_fall\n"
        for {set k 1} {$k < 10} {incr k} {
            set from [expr {$t0 + $k*$P - $P/4 - $r}]
            append d "meas tran e$k integ i(VPWR) from=[tt $from] to=[tt [expr {$from + $P}]]\n"
        }
    }
    append d "destroy all\n"
    incr li
}

# ---- setup of D (light load; not in parts light)
if {$parts eq "all"} {
    set tc0 0.3e-9; set tf0 [expr {$tc0 + 2e-9}]; set tc1 5e-9
    set tail [expr {$corner eq "ss_100C_1v60" ? 4e-9 : 3e-9}]
    set tend [expr {$tc1 + $tail}]
    set slo -0.5e-9; set shi 2.0e-9; set res 2e-12
    set rounds [expr {int(ceil(log(($shi-$slo)/$res)/log(2)))}]
    append d "alter C_Q c = [expr {[lindex $loads 0]*1e-12}]\n"
    append d "alter @V_CLK\[pwl\] = [pwl [list 0 0 [expr {$tc0-$r/2}] 0 [expr {$tc0+$r/2}] $vdd [expr {$tf0-$r/2}] $vdd \
        [expr {$tf0+$r/2}] 0 [expr {$tc1-$r/2}] 0 [expr {$tc1+$r/2}] $vdd [expr {$tend+1e-9}] $vdd]]\n"
    foreach dir {rise fall} {
        set old [expr {$dir eq "rise" ? 0 : 1}]; set new [expr {1-$old}]
        set vo [expr {$old*$vdd}]; set vn [expr {$new*$vdd}]
        set tcq [expr {$dir eq "rise" ? "tcq_r" : "tcq_f"}]
        append d "let lo = [tt $slo]\nlet hi = [tt $shi]\nlet k = 0\nlet bad = 0\nlet npass = 0\n"
        append d "while k < [expr {$rounds + 2}]\n"
        append d "  if k = 0\n    let mid = hi\n  else\n    if k = 1\n      let mid = lo\n    else\n      let mid = (lo + hi)/2\n    end\n  end\n"
        append d "  let tx = [tt [expr {$tc1 - $r/2}]] - mid\n  let tx2 = tx + [tt $r]\n"
        append d "  alter @V_D\[pwl\] = \[ 0 $vo \$&tx $vo \$&tx2 $vn [tt [expr {$tend+1e-9}]] $vn \]\n"
        append d [oxb::tran 1e-11 $tend 5e-12 "  "]
        append d "  meas tran q0 find v(Q) at=[tt [expr {$tc1 - $r}]]\n"
        append d "  if q0 [expr {$old ? "<" : ">"}] $h\n    let bad = bad + 1\n  end\n"
        append d "  let w0 = [tt $tc1] + 1.1*$tcq\n"
        if {$new} {
            append d "  meas tran qx min v(Q) from=\$&w0 to=[tt $tend]\n  let ok = qx - $h\n"
        } else {
            append d "  meas tran qx max v(Q) from=\$&w0 to=[tt $tend]\n  let ok = $h - qx\n"
        }
        append d "  if k = 0\n    let hiok = ok\n  end\n  if k = 1\n    let look = ok\n  end\n"
        append d "  if ok > 0\n    let hi = mid\n    let npass = npass + 1\n  else\n    let lo = mid\n  end\n"
        append d "  let k = k + 1\n  destroy all\nend\n"
        append d "let su_$dir = hi\nlet su_${dir}_hiok = hiok\nlet su_${dir}_look = look\nlet su_${dir}_bad = bad\n"
        append d "print su_$dir\nprint su_${dir}_hiok\nprint su_${dir}_look\nprint su_${dir}_bad\n"
    }
}

# ---- leakage: one Gear transient per stored state, bodies stepping
append d "option abstol=1e-16 trtol=7 method=gear\n"
set Th 1e-3; set rb 10e-6
set nbp {0 0}; set pbp [list 0 $vdd]
set k 0
foreach off $offsets {
    if {$k > 0} {
        lappend nbp [expr {$k*$Th + $rb}] [expr {-$off}]
        lappend pbp [expr {$k*$Th + $rb}] [expr {$vdd + $off}]
    }
    lappend nbp [expr {($k+1)*$Th}] [expr {-$off}]
    lappend pbp [expr {($k+1)*$Th}] [expr {$vdd + $off}]
    incr k
}
set tend [expr {[llength $offsets]*$Th}]
lappend nbp [expr {$tend + 1}] [lindex $nbp end]; lappend pbp [expr {$tend + 1}] [lindex $pbp end]
append d "alter @VNBX\[pwl\] = [pwl $nbp]\nalter @VPBX\[pwl\] = [pwl $pbp]\n"
append d "alter @V_CLK\[pwl\] = [pwl [list 0 0 0.15e-9 0 0.25e-9 $vdd 1.15e-9 $vdd 1.25e-9 0 [expr {$tend+1}] 0]]\n"
foreach q {0 1} {
    append d "alter @V_D\[pwl\] = [pwl [list 0 [expr {$q*$vdd}] [expr {$tend+1}] [expr {$q*$vdd}]]]\n"
    append d "tran 1n [tt $tend] 0 [tt [expr {$Th/10}]]\n"
    set k 0
    foreach off $offsets {
        set tag "lk${q}_$k"
        foreach {when tm} [list e [expr {($k+1)*$Th - 1e-9}] m [expr {$k*$Th + $Th/2}]] {
            foreach {s src} {vpwr VPWR vnb VNBX vpb VPBX} {
                append d "meas tran ${tag}${when}_$s find i($src) at=[tt $tm]\n"
            }
            append d "meas tran ${tag}${when}_q find v(Q) at=[tt $tm]\n"
        }
        incr k
    }
    append d "destroy all\n"
}
append d ".endc\n.end\n"

set work [file rootname $out]
set f [open $work.spice w]; puts -nonewline $f $d; close $f
set tstart [clock milliseconds]
# a killed, failing or silent ngspice stops here, by name, deck and signal or
# status, before any value is read (char/ngrun.tcl)
set log [oxb::ngrun $work.spice $work.log]
set secs [expr {([clock milliseconds] - $tstart)/1000.0}]

# ---------------------------------------------------------------- results
set vals {}
foreach {m k v} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)} $log] { dict set vals [string tolower $k] $v }
proc val {name} {
    set k [string tolower $name]
    if {![dict exists $::vals $k]} { error "no $name in ngspice output ($::work.log)" }
    return [dict get $::vals $k]
}
set o "cell $subckt corner $corner\n"
append o "hold [join [lmap {p v} $side {string cat $p = $v}] { }]\n"
if {$parts eq "light"} { append o "parts light: the light-load run and the leakage runs only (no heavy load, no setup)\n" }
set li 0
foreach l $tloads {
    for {set k 0} {$k < 10} {incr k} {
        set q [val l${li}_q$k]; set want [lindex $dseq $k]
        if {($want && $q < 0.9*$vdd) || (!$want && $q > 0.1*$vdd)} {
            error "load $l pF: Q = $q V after edge $k, expected $want"
        }
    }
    append o [format "clkq load %.4g pF: rise %.4f ns fall %.4f ns\n" $l [expr {[val l${li}_rise]*1e9}] [expr {[val l${li}_fall]*1e9}]]
    incr li
}
if {$parts eq "all"} {
    foreach dir {rise fall} {
        if {[val su_${dir}_bad] > 0} { error "setup $dir: Q was not at its old value at the tested edge" }
        if {[val su_${dir}_hiok] <= 0} { error "setup $dir: the bracket's upper end ($shi s) fails" }
        if {[val su_${dir}_look] > 0} { error "setup $dir: the bracket's lower end ($slo s) passes" }
    }
    append o [format "setup D: rise %.4f ns fall %.4f ns\n" [expr {[val su_rise]*1e9}] [expr {[val su_fall]*1e9}]]
}
set e {}
for {set k 1} {$k < 10} {incr k} { dict set e $k [expr {-[val e$k]*$vdd*1e15}] }
set etog [expr {([dict get $e 1]+[dict get $e 2]+[dict get $e 3]+[dict get $e 4])/4.0}]
set e0 [expr {([dict get $e 5]+[dict get $e 6])/2.0}]
set e1 [expr {([dict get $e 8]+[dict get $e 9])/2.0}]
append o [format "energy 100 MHz load 0.005 pF: toggling %.2f fJ/cycle; not toggling %.2f fJ/cycle (Q=0 %.2f, Q=1 %.2f)\n" \
    $etog [expr {($e0+$e1)/2.0}] $e0 $e1]
set k 0
foreach off $offsets {
    set sp 0.0; set sn 0.0; set sb 0.0
    foreach q {0 1} {
        set tag "lk${q}_$k"
        foreach when {e m} {
            set qv [val ${tag}${when}_q]
            if {($q && $qv < 0.9*$vdd) || (!$q && $qv > 0.1*$vdd)} { error "leakage Q=$q offset $off: Q is $qv V" }
        }
        set ip [expr {-[val ${tag}e_vpwr]}]; set in [val ${tag}e_vnb]; set ib [expr {-[val ${tag}e_vpb]}]
        set tot [expr {$vdd*$ip + $off*$in + ($vdd+$off)*$ib}]
        set mp [expr {-[val ${tag}m_vpwr]}]; set mn [val ${tag}m_vnb]; set mb [expr {-[val ${tag}m_vpb]}]
        set mtot [expr {$vdd*$mp + $off*$mn + ($vdd+$off)*$mb}]
        append o [format "leak Q=%d offset %.1f V: I(VPWR) %.4g pA  I(VNB) %.4g pA  I(VPB) %.4g pA  standby %.4g pW (half-way %.4g pW)\n" \
            $q $off [expr {$ip*1e12}] [expr {$in*1e12}] [expr {$ib*1e12}] [expr {$tot*1e12}] [expr {$mtot*1e12}]]
        set sp [expr {$sp + $ip}]; set sn [expr {$sn + $in}]; set sb [expr {$sb + $ib}]
    }
    set tot [expr {$vdd*$sp + $off*$sn + ($vdd+$off)*$sb}]
    append o [format "offset %.1f V: I(VPWR) %.4g pA  I(VNB) %.4g pA  I(VPB) %.4g pA  standby %.4g pW\n" \
        $off [expr {$sp/2*1e12}] [expr {$sn/2*1e12}] [expr {$sb/2*1e12}] [expr {$tot/2*1e12}]]
    incr k
}
append o [format "ngspice %.1f s\n" $secs]
set f [open $out.tmp w]; puts -nonewline $f $o; close $f
file rename -force $out.tmp $out
