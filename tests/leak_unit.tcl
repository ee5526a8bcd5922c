# leak_unit.tcl -- the arithmetic of bias/leak.tcl and bias/plane.tcl on
# hand-made inputs: the rise counter, the smallest fall (the step the damage
# cases size by), the lowest of a list (the plane's best pair), each on
# unequal inputs in both orders so that a min and a max swapped fail; the
# switch-level state of a hand-made latch; the leak_monotonic gate on fake
# leak files (PASS; FAIL naming the series and the step; a missing series).
# Prints "ok ..." / "BAD ..."; exit 1 on any BAD.
# usage: tclsh tests/leak_unit.tcl <root>
set root [file normalize [lindex $argv 0]]
source $root/tcl/spec.tcl
source $root/bias/plane.tcl
set bad 0
proc check {what got want} {
    if {$got ne $want} { puts "BAD $what: got '$got', want '$want'"; set ::bad 1 } else { puts "ok $what: $got" }
}

# ---- the rise counter: a step that does not fall counts (equal too)
check "rises: falling" [oxb::leak::rises {5 4 3}] {}
check "rises: rising" [oxb::leak::rises {3 4}] {{0 3 4}}
check "rises: falling the other way round" [oxb::leak::rises {4 3}] {}
check "rises: one rise in the middle" [oxb::leak::rises {5 4 4.5 3}] {{1 4 4.5}}
check "rises: equal counts" [oxb::leak::rises {2 2}] {{0 2 2}}
check "rises: negative values falling" [oxb::leak::rises {1 -2 -3.5}] {}
check "rises: negative values rising" [oxb::leak::rises {-3.5 -2}] {{0 -3.5 -2}}
check "rises: one value, no step" [oxb::leak::rises {7}] {}

# ---- the smallest fall, both orders of the same falls
check "least fall: small step last" [lindex [oxb::leak::least_fall {10 6 5}] 0] 1
check "least fall: small step first" [lindex [oxb::leak::least_fall {10 9 5}] 0] 0
check "least fall: a rise is the least fall" [lindex [oxb::leak::least_fall {10 5 6 1}] 0] 1
check "least fall: no step" [oxb::leak::least_fall {3}] {}

# ---- the lowest item (the plane's best pair), both orders
check "lowest: lower second" [oxb::leak::lowest {{2.0 a} {1.0 b}}] {1.0 b}
check "lowest: lower first" [oxb::leak::lowest {{1.0 b} {2.0 a}}] {1.0 b}
check "lowest: negative" [oxb::leak::lowest {{-1 a} {1 b} {0 c}}] {-1 a}
check "lowest: the first of equal ones" [oxb::leak::lowest {{1 a} {1 b}}] {1 a}
check "plane best: lower at depth" [oxb::plane::best {{0 1.8 3e-11} {-0.4 1.8 2e-11} {0 2.2 5e-11}}] {2e-11 -0.4 1.8}
check "plane best: lower at zero" [oxb::plane::best {{-0.4 1.8 3e-11} {0 1.8 2e-11} {0 2.2 5e-11}}] {2e-11 0 1.8}
check "plane grid: 0.1 V over 0.4 V" [llength [oxb::plane::grid 1.8 0.1 0.4]] 25
check "plane grid: zero bias first, deepest last" [list [lindex [oxb::plane::grid 1.8 0.1 0.4] 0] [lindex [oxb::plane::grid 1.8 0.1 0.4] end]] {{0.0 1.8} {-0.4 2.2}}
check "plane grid: a step that does not divide the span" [catch {oxb::plane::grid 1.8 0.3 0.4}] 1

# ---- the switch-level state of a latch: inverter I1 (S -> SB), I2 (SB ->
# R), a pass gate R -> S open while CK = 0, output inverter SB -> Q; nets
# given as resistor networks the way Magic's PEX writes them
set d [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] leak_unit.[pid]]
file mkdir $d
set h [open $d/latch.spice w]
puts $h {.subckt latch CK Q VGND VPWR VNB VPB
X1 SB.t0 S.t0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 SB.t1 S.t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 R SB.t2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 R SB.t3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 R CKB S.t2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 R CK S.t3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X7 CKB CK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 CKB CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X9 Q SB.t4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 Q SB.t5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
R0 S.t0 S.t1 10
R1 S.t1 S.t2 10
R2 S.t2 S.t3 10
R3 SB.t0 SB.t1 10
R4 SB.t1 SB.t2 10
R5 SB.t2 SB.t3 10
R6 SB.t3 SB.t4 10
R7 SB.t4 SB.t5 10
C0 S.t0 VGND 1f
.ends}
close $h
set ckt [oxb::leak::netlist $d/latch.spice latch]
check "netlist: nets joined through resistors" [lsort [dict keys [dict get $ckt nodes]]] {CK CKB Q R S SB VGND VNB VPB VPWR}
foreach q {0 1} {
    set st [oxb::leak::state $ckt {VPWR 1 VGND 0 CK 0} [list Q $q]]
    set v [dict get $st values]
    check "latch holding Q = $q: S SB R Q" [list [dict get $v S] [dict get $v SB] [dict get $v R] [dict get $v Q]] [list $q [expr {1-$q}] $q $q]
    check "latch holding Q = $q: the latch nets" [lsort [dict get $st latch]] {Q R S SB}
}
check "latch with the clock high: no storage holds Q" [catch {oxb::leak::state $ckt {VPWR 1 VGND 0 CK 1} {Q 0}}] 1

# ---- the gate on fake leak files: a root whose only flop is oxb__f
file mkdir $d/cells/oxb__f $d/cells/oxb__i
set h [open $d/cells/oxb__f/oxb__f.v w]; puts $h "module oxb__f; always @(posedge CLK) q <= D; endmodule"; close $h
set h [open $d/cells/oxb__i/oxb__i.v w]; puts $h "module oxb__i; // always @ in a comment\nassign Y = ~A; endmodule"; close $h
check "our flops: the cells with an always block" [oxb::leak::our_flops $d] oxb__f
set offs [split [spec::value bias.gate_offsets] ,]
proc leakfile {f series} {
    # series: {dut model state {I(VPWR) at each gate offset}}
    set h [open $f w]
    puts $h "# fake"
    foreach s $series {
        lassign $s dut model state vals
        foreach o $::offs v $vals {
            puts $h "dut $dut model $model corner cx state $state offset $o vnb [expr {-$o}] vpb 1.8 i_vpwr_pA $v i_vnb_pA 0 i_vpb_pA 1 i_wells_pA 0 standby_pW 2 standby_nowells_pW 2"
        }
    }
    puts $h "ngspice 1 s"
    close $h
}
set fall {5 4 3 2 1}
set all [list [list oxb__f oxb_pex 0 $fall] [list oxb__f oxb_pex 1 $fall] [list oxb_cfg_tile_flat oxb_pex all0 $fall] [list oxb_cfg_tile_flat oxb_pex all1 $fall] \
             [list sky130_fd_sc_hd__x kit_pex 0 {1 2 3 4 5}]]
leakfile $d/ok.txt $all
lassign [oxb::leak::monotonic $d cx $d/ok.txt] v lines
check "gate: every series falls (a kit series rising is not judged)" $v PASS
set r [lreplace $all 1 1 [list oxb__f oxb_pex 1 {5 4 4.5 2 1}]]
leakfile $d/rise.txt $r
lassign [oxb::leak::monotonic $d cx $d/rise.txt] v lines
check "gate: one rise fails" $v FAIL
set want [format "oxb__f state 1 %s->%s V: 4 -> 4.5 pA" [lindex $offs 1] [lindex $offs 2]]
check "gate: the FAIL names series, step and both values" [expr {[string first $want [lindex $lines end]] >= 0 && [string match "1 rises *" [lindex $lines end]]}] 1
leakfile $d/miss.txt [lrange $all 0 2]
lassign [oxb::leak::monotonic $d cx $d/miss.txt] v lines
check "gate: a missing series fails" [list $v [string match "*no series of oxb_cfg_tile_flat state all1*" [lindex $lines end]]] {FAIL 1}
lassign [oxb::leak::monotonic $d cx $d/none.txt] v lines
check "gate: no leak file fails" $v FAIL
lassign [oxb::leak::monotonic $d cy $d/ok.txt] v lines
check "gate: a file of another corner compares nothing, fails" [list $v [string match "*compared nothing*" [lindex $lines end]]] {FAIL 1}
set h [open $d/broken.txt w]; puts $h "dut oxb__f model oxb_pex corner cx state 0 offset 0 i_vpwr_pA 1"; close $h
lassign [oxb::leak::monotonic $d cx $d/broken.txt] v lines
check "gate: an unparsable line fails" $v FAIL

# ---- an op that took a fallback has no value
set h [open $d/ops.log w]
puts $h "@op 0\ni(va) = 1e-12\n@op 1\nNote: Starting dynamic gmin stepping\ni(va) = 2e-12"
close $h
set ops [oxb::leak::read_ops $d/ops.log]
check "ops: values read" [dict get $ops 0 i(va)] 1e-12
check "ops: a gmin-stepped op is marked" [dict exists $ops 1 fallback] 1
file delete -force $d
exit $bad
