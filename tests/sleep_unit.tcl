# sleep_unit.tcl -- the procs of bias/retention.tcl and bias/sleep.tcl that
# judge, pick and report, on made-up data: every worst/lowest in both orders
# of unequal inputs (a swapped min and max fails here), the supply rule's
# rounding, the retention judge on every way a result can end; and, with
# ngspice, the premise of the mismatch bench: the kit's delvto is linear in
# the draw (AGAUSS redefined to 0, 1 and 2 deviations), and the wells'
# NS = N twins beside the kit's cards.
#
#   tclsh tests/sleep_unit.tcl <root> <work dir>
# Prints ok/BAD lines; exit 1 on any BAD.
lassign $argv root work
set root [file normalize $root]
file mkdir $work
set work [file normalize $work]
source $root/char/corners.tcl
source $root/char/spice.tcl
source $root/bias/wells.tcl
source $root/bias/sleep.tcl
set oxb::leak::root $root
set bad 0; set n 0
proc check {what got want} {
    incr ::n
    if {$got eq $want} { puts "ok   $what" } else { puts "BAD  $what: got '$got', want '$want'"; incr ::bad }
}

# ---- oxb::ret::worst: the highest retention voltage; ">" above any number
check "worst, rising order" [oxb::ret::worst {{0.1 ""} {0.2 ""} {0.3 ""}}] {0.3 {} 2}
check "worst, falling order" [oxb::ret::worst {{0.3 ""} {0.2 ""} {0.1 ""}}] {0.3 {} 0}
check "worst, not held above a number" [oxb::ret::worst {{0.6 ""} {0.05 >} {0.2 ""}}] {0.05 > 1}
check "worst, a < value is a value" [oxb::ret::worst {{0.05 <} {0.07 ""}}] {0.07 {} 1}
# ---- quantiles: nearest rank
check "median of 4" [oxb::ret::quantile {1 2 3 4} 0.5] 2
check "99 % of 200 is the 198th" [oxb::ret::quantile [lmap i [lrange [lsearch -all [lrepeat 200 x] x] 0 end] {expr {$i+1}}] 0.99] 198
# ---- the supply rule: worst + margin, rounded up to the step
set m [spec::value retention.margin]; set st [spec::value retention.step]
check "rule on the grid" [oxb::sleep::rule_supply 0.30] [expr {round((0.30 + $m)*1e6)/1e6}]
check "rule rounds up, never down" [expr {[oxb::sleep::rule_supply [expr {0.30 + $st/4}]] > 0.30 + $m}] 1
# ---- the lowest point of a plane, both orders
check "best, lowest first" [oxb::sleep::best [dict create "0.0000 0.3500" 1e-14 "-0.2000 0.3500" 2e-14]] {1e-14 0.0000 0.3500}
check "best, lowest last" [oxb::sleep::best [dict create "-0.2000 0.3500" 2e-14 "0.0000 0.3500" 1e-14]] {1e-14 0.0000 0.3500}
# ---- the figures: the greatest ratio over the corners, both orders
set bk {}
foreach {c ours kit} {tt_025C_1v80 1.0 4.0 ss_100C_1v60 3.0 4.0} {
    dict set bk $c [dict create ours_sleep $ours kit_sleep $kit kit_nominal 1000.0]
}
check "sleep_vs_kit_sleep, worst last" [dict get [oxb::sleep::figures $bk] sleep_vs_kit_sleep_corner] ss_100C_1v60
set bk2 [dict create ss_100C_1v60 [dict get $bk ss_100C_1v60] tt_025C_1v80 [dict get $bk tt_025C_1v80]]
check "sleep_vs_kit_sleep, worst first" [dict get [oxb::sleep::figures $bk2] sleep_vs_kit_sleep] 0.75
check "sleep_vs_nominal is the tt ratio" [dict get [oxb::sleep::figures $bk] sleep_vs_nominal] 0.001

# ---- the retention judge on made-up result files
set c tt_025C_1v80
set pt [oxb::ret::point sleep.$c]
set v [expr {round(([dict get $pt v] - $m)*1e6)/1e6}]
set ns [spec::value retention.samples]
proc res {file lines} { set h [open $file w]; puts $h [join $lines \n]; close $h }
proc gl {dut q b v n lost {point ""}} {
    if {$point eq ""} { set point sleep.$::c }
    return [list gate dut $dut model oxb_pex corner $::c point $point state $q bias $b vpwr $v vnb 0 vpb $v samples $n lost $lost first [expr {$lost ? {{7 (Q at 0.01 V)}} : {}}]]
}
proc four {dut v n {lost {0 0 0 0}} {point ""}} {
    set l {}
    foreach {q b} {0 zero 0 sleep 1 zero 1 sleep} x $lost { lappend l [gl $dut $q $b $v $n $x $point] }
    return $l
}
res $work/a.txt [four a $v $ns]
res $work/b.txt [four b $v $ns]
check "judge: all held" [lindex [oxb::ret::judge $c [dict create a $work/a.txt b $work/b.txt]] 0] PASS
res $work/b.txt [four b $v $ns {0 0 1 0}]
set j [oxb::ret::judge $c [dict create a $work/a.txt b $work/b.txt]]
check "judge: one sample lost in one set" [list [lindex $j 0] [regexp {b state 1, zero bias.*1 of .* samples lost} [lindex $j 1 end]]] {FAIL 1}
res $work/b.txt [four b [expr {$v + 0.01}] $ns]
check "judge: a result at another supply is stale" [regexp {stale} [lindex [oxb::ret::judge $c [dict create a $work/a.txt b $work/b.txt]] 1 end]] 1
res $work/b.txt [four b $v [expr {$ns - 1}]]
check "judge: fewer samples than retention.samples" [regexp {samples, retention.samples is} [lindex [oxb::ret::judge $c [dict create a $work/a.txt b $work/b.txt]] 1 end]] 1
file delete $work/b.txt
check "judge: a missing result" [regexp {b: no result} [lindex [oxb::ret::judge $c [dict create a $work/a.txt b $work/b.txt]] 1 end]] 1
res $work/b.txt [lrange [four b $v $ns] 0 2]
check "judge: a missing set" [regexp {3 state/bias sets} [lindex [oxb::ret::judge $c [dict create a $work/a.txt b $work/b.txt]] 1 end]] 1
check "judge: nothing to judge" [lindex [oxb::ret::judge $c {}] 0] FAIL
res $work/e.txt {}
check "judge: an empty result" [lindex [oxb::ret::judge $c [dict create e $work/e.txt]] 0] FAIL

# ---- the draws: fixed seed, standard normal
set a [oxb::ret::normals 17 4000]
check "draws repeat with the seed" [expr {[oxb::ret::normals 17 4000] eq $a}] 1
check "another seed, other draws" [expr {[oxb::ret::normals 18 10] ne [lrange $a 0 9]}] 1
set mu [expr {[tcl::mathop::+ {*}$a]/4000.0}]
set sd [expr {sqrt([tcl::mathop::+ {*}[lmap x $a {expr {($x-$mu)**2}}]]/4000.0)}]
check "draws: mean 0, deviation 1 (within 5 %)" [expr {abs($mu) < 0.05 && abs($sd - 1) < 0.05}] 1
check "sample 0 is the nominal device" [oxb::ret::sample {{0.1 0.05} {0.2 0.01}} {1 1} 0] {0.1 0.2}
check "sample 1 adds sigma x draw" [oxb::ret::sample {{0.1 0.05} {0.2 0.01}} {2 -1 9 9} 1] {0.2 0.19}

# ---- the kit's delvto is linear in the draw: 0, 1 and 2 deviations
set cell oxb__sdfxtp_1
set f $root/build/ext/$cell/pex.spice
if {![file exists $f]} {
    puts "BAD  no $f: the linearity test needs a flop's PEX netlist"; incr bad
} else {
    set dut [dict create dut $cell model oxb_pex file $f sub $cell kind flop wells ""]
    set sig [dict get [oxb::ret::sigmas $c [list $dut] $work] $cell]
    set d "* two deviations\n.func agauss(a,b,c) {a+2*b/c}\n[oxb::model_lines tt_mm]"
    set pins [dict get [oxb::leak::netlist $f $cell] pins]
    append d ".include $f\nXs0 [lmap p $pins {string cat s0_ $p}] $cell\nVs0 s_vs 0 0\nRs0 s_vs 0 1\n[oxb::control]"
    set devs [oxb::ret::devices $f $cell]
    foreach dv $devs { append d "print [oxb::ret::param xs0 $dv]\n" }
    append d "quit 0\n.endc\n.end\n"
    set h [open $work/two.spice w]; puts -nonewline $h $d; close $h
    oxb::ngspice $work/two.spice $work/two.log
    set h [open $work/two.log]; set t [read $h]; close $h
    set worst 0.0; set nn 0
    foreach dv $devs s $sig {
        if {![regexp -line "^[string map {[ \\[ ] \\] . \\.} [oxb::ret::param xs0 $dv]] = (\\S+)$" $t -> v2]} { puts "BAD  no delvto of [lindex $dv 0] at 2 deviations"; incr bad; continue }
        lassign $s v0 s1
        set e [expr {abs($v2 - ($v0 + 2*$s1))}]
        if {$e > $worst} { set worst $e }
        incr nn
    }
    check "delvto at 2 deviations = nominal + 2 x sigma, every device ($nn), within 1 uV" [expr {$nn == [llength $devs] && $worst < 1e-6}] 1
    check "sigma of a minimum nfet_01v8 is not zero" [expr {[lindex $sig 0 1] > 0.01}] 1
}
# ---- the kit's nwell diode (its ps2nw, bias/sleep.tcl) beside our dnwell's
# (ps2dn, bias/wells.tcl) at ss 100 C, 0.44 V: both conduct, and the kit's
# model leaks less an um2 and an um of edge (measured: 6x and 68x)
set g [dict create dnw_area 10.0 dnw_perim 10.0 pw_area 0 pw_perim 0]
set d "* nwell and dnwell diodes\n[oxb::model_lines ss]\n.temp 100\n.option gmin=1e-18 abstol=1e-16\nVpb pb 0 0.44\n"
append d [oxb::sleep::ps2nw_lines ss_100C_1v60 k $g 0 pb] [oxb::wells::spice o $g 0 0 pb]
append d [oxb::control] "op\nprint i(vwk_dn) i(vwo_dn)\nquit 0\n.endc\n.end\n"
set h [open $work/nw.spice w]; puts -nonewline $h $d; close $h
if {[catch {oxb::ngspice $work/nw.spice $work/nw.log} e]} { puts "BAD  the nwell diode deck: $e"; incr bad } else {
    set h [open $work/nw.log]; set t [read $h]; close $h
    if {![regexp -line {^i\(vwk_dn\) = (\S+)$} $t -> ik] || ![regexp -line {^i\(vwo_dn\) = (\S+)$} $t -> io]} {
        puts "BAD  the nwell diode deck printed no currents ($work/nw.log)"; incr bad
    } else {
        check "the kit's nwell diode conducts (> 1 fA at 10 um2, 10 um)" [expr {$ik > 1e-15}] 1
        check "the kit's nwell diode leaks less than our dnwell's, same geometry" [expr {$ik < $io/5}] 1
    }
}
check "a corner of no kit library stops by name" [regexp {unknown corner} [catch {oxb::sleep::ps2nw_lines nokit_025C k $g 0 pb} e; set e]] 1
# ---- the wells with NS = N (bias/sleep.tcl, SPEC.md 4.5): the twins of the
# kit's ps2dn, pw2dn and ps2nw beside the cards as given at ss 100 C, 0.44 V
# reverse: the same area current, the dnwell's edge current near half
# (computed from ngspice's sidewall scaling: 0.53)
set ga [dict create dnw_area 100.0 dnw_perim 0 pw_area 0 pw_perim 0]
set ge [dict create dnw_area 100.0 dnw_perim 100.0 pw_area 100.0 pw_perim 100.0]
set d "* NS = N twins\n[oxb::model_lines ss]\n.temp 100\n.option gmin=1e-18 abstol=1e-16 reltol=1e-4\nVpb pb 0 0.44\n[oxb::sleep::nsn_lines ss_100C_1v60]"
append d [oxb::wells::spice a1 $ga 0 0 pb] [oxb::sleep::nsn_wells an $ga 0 0 pb] [oxb::wells::spice e1 $ge 0 0 pb] [oxb::sleep::nsn_wells en $ge 0 0 pb]
append d [oxb::sleep::ps2nw_lines ss_100C_1v60 k1 $ge 0 pb] [oxb::sleep::ps2nw_lines ss_100C_1v60 kn $ge 0 pb 1]
append d [oxb::control] "op\nprint i(vwa1_dn) i(vwan_dn) i(vwe1_dn) i(vwen_dn) i(vwe1_pw) i(vwen_pw) i(vwk1_dn) i(vwkn_dn)\nquit 0\n.endc\n.end\n"
set h [open $work/nsn.spice w]; puts -nonewline $h $d; close $h
if {[catch {oxb::ngspice $work/nsn.spice $work/nsn.log} e]} { puts "BAD  the NS = N deck: $e"; incr bad } else {
    set h [open $work/nsn.log]; set t [read $h]; close $h
    set iv {}
    foreach k {a1_dn an_dn e1_dn en_dn e1_pw en_pw k1_dn kn_dn} {
        if {[regexp -line "^i\\(vw$k\\) = (\\S+)$" $t -> v]} { dict set iv $k $v }
    }
    if {[dict size $iv] != 8} { puts "BAD  the NS = N deck printed [dict size $iv] of 8 currents ($work/nsn.log)"; incr bad } else {
        dict with iv {}
        check "NS = N: the dnwell's area current unchanged (within 1e-6)" [expr {abs($an_dn - $a1_dn) <= 1e-6*abs($a1_dn)}] 1
        set r [expr {($en_dn - $an_dn)/($e1_dn - $a1_dn)}]
        check "NS = N: the dnwell's edge current 0.45 .. 0.6 of NS = 1's at 100 C (got [format %.3g $r])" [expr {$r > 0.45 && $r < 0.6}] 1
        check "NS = N: the pwell's current falls" [expr {$en_pw < 0.9*$e1_pw && $en_pw > 0}] 1
        check "NS = N: the kit's nwell current falls" [expr {$kn_dn < 0.9*$k1_dn && $kn_dn > 0}] 1
    }
}
check "NS = N: a card that gives NS already stops by name" [regexp {gives NS already} [catch {oxb::sleep::nsn_card ".model x d\n+ n = 1.0791\n+ ns = 1\n" x} e; set e]] 1
check "NS = N: a card without an n line stops by name" [regexp {not one n line} [catch {oxb::sleep::nsn_card ".model x d\n+ js = 1\n" x} e; set e]] 1
# ---- the macro's wells apart: the dnwell's area, the pwell, each alone
set sp [oxb::sleep::well_split [dict create dnw_area 5.0 dnw_perim 7.0 pw_area 2.0 pw_perim 3.0]]
check "split: dnwell area alone" [dict get $sp w_dn_area] {dnw_area 5.0 dnw_perim 0 pw_area 0 pw_perim 0}
check "split: pwell alone" [dict get $sp w_pwell] {dnw_area 0 dnw_perim 0 pw_area 2.0 pw_perim 3.0}

puts "[expr {$n - $bad}] of $n checks ok"
exit [expr {$bad ? 1 : 0}]
