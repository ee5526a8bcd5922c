# bias_sweep_selftest.tcl -- unit test of bias/sweep.tcl's table: the worst
# and least ratio over our flops (both orders of the input, ties), the ratios
# ours / kit, the parser of the sweep text, the D pattern and the hold table
# read from char/compare_seq.tcl, without ngspice.  Prints one line per case and
# "N passed, N failed"; exits 1 on a failure or when nothing was tested.
#
# The run's failures (no false pass, SPEC.md 10.4) on fake flops in a real
# ngspice session: a Q stuck at 0 is a wrong bit, a netlist ngspice cannot
# read stops the run naming ngspice's error; neither writes the output.
#
# usage: tclsh tests/bias_sweep_selftest.tcl <root> <scratch dir>
set root [file normalize [lindex $argv 0]]
set tmp [file normalize [lindex $argv 1]]
if {$root eq "" || $tmp eq "" || ![file exists $root/bias/sweep.tcl]} {
    puts stderr "usage: tclsh tests/bias_sweep_selftest.tcl <root> <scratch dir>"; exit 2
}
file delete -force $tmp
file mkdir $tmp
source $root/bias/sweep.tcl

set npass 0; set nfail 0
proc ok {what cond} {
    if {[uplevel 1 [list expr $cond]]} { puts "PASS $what"; incr ::npass } else { puts "FAIL $what"; incr ::nfail }
}
proc eq {what got want} {
    if {$got eq $want} { puts "PASS $what"; incr ::npass } else { puts "FAIL $what: got '$got', want '$want'"; incr ::nfail }
}
# the case must raise an error whose text matches pattern
proc err {what pattern body} {
    if {[catch {uplevel 1 $body} e]} {
        if {[string match $pattern $e]} { puts "PASS $what ($e)"; incr ::npass } else { puts "FAIL $what: error '$e' is not '$pattern'"; incr ::nfail }
    } else { puts "FAIL $what: no error"; incr ::nfail }
}

# ---------------------------------------------------------------- extreme
set v {oxb__a 1.20 oxb__b 1.45 oxb__c 0.98 oxb__d 1.10}
# the same dict filled in the other order
set vr {}; foreach k [lreverse [dict keys $v]] { dict set vr $k [dict get $v $k] }
eq "worst: the largest" [sweep::extreme worst $v] {oxb__b 1.45}
eq "worst: the largest, other order" [sweep::extreme worst $vr] {oxb__b 1.45}
eq "least: the smallest" [sweep::extreme least $v] {oxb__c 0.98}
eq "least: the smallest, other order" [sweep::extreme least $vr] {oxb__c 0.98}
# the extreme first, last and in the middle of the fill order
foreach pos {0 1 2 3} {
    set keys {k0 k1 k2 k3}; set d {}
    foreach k $keys i {0 1 2 3} { dict set d $k [expr {$i == $pos ? 9.0 : 1.0 + $i*0.1}] }
    eq "worst at fill position $pos" [sweep::extreme worst $d] [list k$pos 9.0]
    set d2 {}; foreach k [lreverse $keys] { dict set d2 $k [dict get $d $k] }
    eq "worst at fill position $pos, other order" [sweep::extreme worst $d2] [list k$pos 9.0]
}
# ties: the same answer whatever the order (the key first in sort order)
set t {oxb__z 1.5 oxb__m 1.5 oxb__a 1.2}
set tr {}; foreach k [lreverse [dict keys $t]] { dict set tr $k [dict get $t $k] }
eq "worst tie" [sweep::extreme worst $t] {oxb__m 1.5}
eq "worst tie, other order" [sweep::extreme worst $tr] {oxb__m 1.5}
set t {oxb__z 0.5 oxb__m 0.5 oxb__a 1.2}
set tr {}; foreach k [lreverse [dict keys $t]] { dict set tr $k [dict get $t $k] }
eq "least tie" [sweep::extreme least $t] {oxb__m 0.5}
eq "least tie, other order" [sweep::extreme least $tr] {oxb__m 0.5}
# negative and one-element dicts, exponent notation
eq "worst of negatives" [sweep::extreme worst {a -3 b -1 c -2}] {b -1}
eq "least of negatives" [sweep::extreme least {a -3 b -1 c -2}] {a -3}
eq "one value is both" [list [sweep::extreme worst {a 2}] [sweep::extreme least {a 2}]] {{a 2} {a 2}}
eq "exponent notation compared as numbers" [sweep::extreme worst {a 9e-1 b 1.0e0 c 0.95}] {b 1.0e0}
err "no value" "*no value*" { sweep::extreme worst {} }
err "a value that is no number" "*not a number*" { sweep::extreme least {a 1 b nan?} }
err "neither worst nor least" "*neither*" { sweep::extreme best {a 1} }

# ---------------------------------------------------------------- sweep text
proc line {dut model off r f e {corner tt_025C_1v80}} {
    set vnb [expr {$model eq "oxb_pex" ? 0.0 - $off : 0.0}]
    return [format "dut %s model %s corner %s offset %.2f clkq_rise_ns %s clkq_fall_ns %s energy_fJ %s vnb %.2f vpb %.2f" \
        $dut $model $corner $off $r $f $e $vnb [expr {1.8 + $off}]]
}
set K1 sky130_fd_sc_hd__sdfxtp_1; set K2 sky130_fd_sc_hd__edfxtp_1
set lines [list "# conditions" \
    [line oxb__sdfxtp_1 oxb_pex 0 0.40 0.44 60] [line oxb__sdfxtp_4 oxb_pex 0 0.30 0.50 80] \
    [line oxb__edfxtp_1 oxb_pex 0 0.50 0.40 70] [line oxb__sdfrtp_1 oxb_pex 0 0.45 0.45 66] \
    [line $K1 kit_pex 0 0.32 0.31 52] [line $K1 kit_spice 0 0.22 0.19 30] \
    [line $K2 kit_pex 0 0.40 0.38 56] [line $K2 kit_spice 0 0.25 0.20 35] \
    [line oxb__sdfxtp_1 oxb_pex 0.2 0.44 0.48 58] [line oxb__sdfxtp_4 oxb_pex 0.2 0.33 0.55 78] \
    [line oxb__edfxtp_1 oxb_pex 0.2 0.52 0.41 69] [line oxb__sdfrtp_1 oxb_pex 0.2 0.47 0.50 64] \
    [line $K1 kit_pex 0.2 0.33 0.32 51] [line $K1 kit_spice 0.2 0.23 0.20 29] \
    [line $K2 kit_pex 0.2 0.41 0.39 55] [line $K2 kit_spice 0.2 0.26 0.21 34] "ngspice 12.5 s"]
set rows [sweep::parse [join $lines \n]]
eq "parse: every DUT line" [llength $rows] 16
eq "parse: fields" [dict get [lindex $rows 0] clkq_fall_ns] 0.44
set rat [sweep::ratios $rows 0 clkq_rise_ns kit_pex]
ok "ratio sdfxtp_1 / kit sdfxtp_1 pex" {abs([dict get $rat oxb__sdfxtp_1] - 0.40/0.32) < 1e-12}
ok "ratio edfxtp_1 / kit edfxtp_1 pex" {abs([dict get $rat oxb__edfxtp_1] - 0.50/0.40) < 1e-12}
ok "ratio sdfrtp_1 / kit sdfxtp_1 pex" {abs([dict get $rat oxb__sdfrtp_1] - 0.45/0.32) < 1e-12}
set rs [sweep::ratios $rows 0.2 energy_fJ kit_spice]
ok "energy ratio at 0.2 V / kit spice" {abs([dict get $rs oxb__sdfxtp_4] - 78.0/29) < 1e-12}
eq "ratios only over our flops" [lsort [dict keys $rs]] {oxb__edfxtp_1 oxb__sdfrtp_1 oxb__sdfxtp_1 oxb__sdfxtp_4}
# worst/least of the ratios: sdfrtp_1 0.45/0.32 = 1.406 is the worst rise at 0
eq "worst rise ratio at 0" [lindex [sweep::extreme worst $rat] 0] oxb__sdfrtp_1
eq "least rise ratio at 0" [lindex [sweep::extreme least $rat] 0] oxb__sdfxtp_4
# the table is the same text whatever the order of the DUT lines
set body [lrange $lines 1 end-1]
set t1 [sweep::table [sweep::parse [join $lines \n]]]
set rows2 [sweep::parse [join [concat [list [lindex $lines 0]] [lreverse $body] [list [lindex $lines end]]] \n]]
set t2 [sweep::table $rows2]
proc wl {t} { return [lsearch -all -inline -regexp [split $t \n] {^\| (worst|least) }] }
eq "table worst/least rows, lines in the other order" [wl $t2] [wl $t1]
ok "table has worst and least rows for 2 models x 3 quantities" {[llength [wl $t1]] == 12}
# the first worst row: ours / kit_pex rise at 0 and 0.2
eq "table: worst rise / kit pex" [lindex [wl $t1] 0] "| worst | [format %.3f [expr {0.45/0.32}]] sdfrtp_1 | [format %.3f [expr {0.47/0.33}]] sdfrtp_1 |"
eq "table: least rise / kit pex" [lindex [wl $t1] 1] "| least | [format %.3f [expr {0.30/0.32}]] sdfxtp_4 | [format %.3f [expr {0.33/0.33}]] sdfxtp_4 |"
ok "table says the kit VNB stays at 0 V" {[string match "*VNB is the p-substrate (0 V at every offset)*" $t1]}
err "parse: a broken line" "*not a sweep line*" { sweep::parse "[line oxb__a oxb_pex 0 1 1 1] extra\nngspice 1 s" }
err "parse: a field that is no number" "*not a number*" { sweep::parse "[string map {0.40 x} [line oxb__sdfxtp_1 oxb_pex 0 0.40 0.44 60]]\nngspice 1 s" }
err "parse: no ngspice line (a session that did not finish)" "*ngspice*" { sweep::parse [line oxb__sdfxtp_1 oxb_pex 0 0.40 0.44 60] }
err "parse: nothing measured" "*no sweep line*" { sweep::parse "# x\nngspice 1 s" }
err "ratio: our flop with no kit cell" "*no kit_pex*" {
    sweep::ratios [sweep::parse "[line oxb__sdfxtp_1 oxb_pex 0 0.4 0.4 60]\nngspice 1 s"] 0 clkq_rise_ns kit_pex
}
err "ratio: a flop family with no kit reference" "*no kit reference*" {
    sweep::ratios [sweep::parse "[line oxb__dlclkp_1 oxb_pex 0 0.4 0.4 60]\n[line $K1 kit_pex 0 0.3 0.3 50]\nngspice 1 s"] 0 clkq_rise_ns kit_pex
}

# ---------------------------------------------------------------- bench set-up
eq "D pattern, activity 0.5 (toggles every second cycle)" [sweep::dseq 0.5] {0 1 1 0 0}
eq "D pattern, activity 1" [sweep::dseq 1] {0 1 0}
eq "D pattern, activity 0.25" [sweep::dseq 0.25] {0 1 1 1 1 0 0 0 0}
err "activity that is not 1/n" "*whole number*" { sweep::dseq 0.3 }
err "activity 0" "*not in*" { sweep::dseq 0 }
set h [sweep::hold_table $root]
eq "hold table of char/compare_seq.tcl" [list [dict get $h SCE] [dict get $h DE] [dict get $h RESET_B]] {0 1 1}
file mkdir $tmp/char
set f [open $tmp/char/compare_seq.tcl w]; puts $f "# no table here"; close $f
err "no hold table in compare_seq.tcl" "*no 'set oxb::cmpseq_hold*" { sweep::hold_table $tmp }
set f [open $tmp/char/compare_seq.tcl w]; puts $f "set oxb::cmpseq_hold {SCE 0 DE 2}"; close $f
err "a hold level that is neither 0 nor 1" "*not 0 or 1*" { sweep::hold_table $tmp }
err "a DUT spec that is not model:subckt:netlist" "*not <model>:<subckt>:<netlist>*" { sweep::parse_dut oxb_pex:x }
err "a DUT of an unknown model" "*is not one of*" { sweep::parse_dut spice:x:$root/bias/sweep.tcl }

# ---------------------------------------------------------------- failing runs
# a "flop" whose Q is tied to VGND through a resistor network: every 1 is wrong
set f [open $tmp/stuck.spice w]
puts $f ".subckt oxb__stuck_1 CLK D Q VGND VPWR VNB VPB\nR1 Q Q.n0 1\nR2 Q.n0 VGND 1k\n.ends"
close $f
err "a wrong bit fails the run" "*oxb_pex oxb__stuck_1 offset 0*wrong bit: Q = * V after edge 1, expected 1*" {
    sweep::run $root tt_025C_1v80 $tmp/stuck.txt [list oxb_pex:oxb__stuck_1:$tmp/stuck.spice]
}
ok "no output after a wrong bit" {![file exists $tmp/stuck.txt]}
# a "flop" that is a wire from D: every bit it holds is right when read, but
# Q moves before the clock edge, so there is no clock-to-Q to measure
set f [open $tmp/wire.spice w]
puts $f ".subckt oxb__wire_1 CLK D Q VGND VPWR VNB VPB\nR1 D Q.n0 1\nR2 Q.n0 Q 1\n.ends"
close $f
err "a missing measured value fails the run, naming it" "*oxb_pex oxb__wire_1 offset 0*ngspice could not measure o0_u0_r*" {
    sweep::run $root tt_025C_1v80 $tmp/wire.txt [list oxb_pex:oxb__wire_1:$tmp/wire.spice]
}
ok "no output after a missing value" {![file exists $tmp/wire.txt]}
# a netlist calling a subcircuit nobody defines: ngspice stops
set f [open $tmp/dead.spice w]
puts $f ".subckt oxb__dead_1 CLK D Q VGND VPWR VNB VPB\nR1 Q Q.n0 1\nX1 Q.n0 VGND no_such_subckt\n.ends"
close $f
err "a dead ngspice stops the run, naming the deck and ngspice's error" "sweep tt_025C_1v80: ngspice failed on $tmp/dead/sweep.spice*no_such_subckt*" {
    sweep::run $root tt_025C_1v80 $tmp/dead.txt [list oxb_pex:oxb__dead_1:$tmp/dead.spice]
}
ok "no output after a dead ngspice" {![file exists $tmp/dead.txt]}
file delete -force $tmp

puts "$npass passed, $nfail failed"
exit [expr {$nfail || !$npass}]
