# lib_sleep_unit.tcl -- check lib_sleep_unit: the verdict of lib_sleep_confirm
# (tests/lib_sleep_confirm.tcl, lsc::judge and its Liberty reader) on
# hand-made inputs.  Each case prints ok or BAD; exit 1 when any is BAD.
#   a Liberty equal to the bench passes; a state x 2 or x 0.5 fails; x 1.099
#   and x 0.901 pass, x 1.101 and x 0.899 fail (10 %, SPEC.md 8.9); a flop's
#   Q = 0 and Q = 1 swapped fails, with Q = 0 the larger and with Q = 1 the
#   larger, by 30 % and by 7 % (sedfxtp_1's real difference, inside the 10 %
#   of each value); a Liberty at the wrong supply (nom_voltage, VPWR, VNB or
#   VPB) fails; other units read right; a missing state, a state twice, no
#   record fail.
# usage: tclsh tests/lib_sleep_unit.tcl <root>
set root [file normalize [lindex $argv 0]]
source $root/tests/lib_sleep_confirm.tcl
set bad 0
proc ok {m} { puts "ok   $m" }
proc no {m} { global bad; puts "BAD  $m"; set bad 1 }
# expect PASS or FAIL (and a reason regexp for FAIL)
proc expect {want what recs lib point {re ""}} {
    if {[catch {lsc::judge $recs [lsc::read_lib $lib] $point} r]} { no "$what: error $r"; return }
    lassign $r v lines
    set why [lindex $lines end]
    if {$v ne $want} { no "$what: $v, want $want: $why"; return }
    if {$want eq "FAIL" && $re ne "" && ![regexp -- $re $why]} { no "$what: failed, not for /$re/: $why"; return }
    ok "$what: $v[expr {$want eq "FAIL" ? ": $why" : ""}]"
}

set point {0.35 -0.4 0.45}
# a Liberty text: the point, the unit, {cell {when value ...}}
proc lib {cells {vs 0.35} {vnb -0.4} {vpb 0.45} {nom ""} {unit nW}} {
    if {$nom eq ""} { set nom $vs }
    set t "/* a comment with voltage_map (\"VPWR\", 9) in it */\nlibrary (\"u\") \{\n    leakage_power_unit : \"1$unit\";\n    nom_voltage : $nom;\n"
    append t "    voltage_map (\"VPWR\", $vs);\n    voltage_map (\"VGND\", 0);\n    voltage_map (\"VPB\", $vpb);\n    voltage_map (\"VNB\", $vnb);\n"
    foreach {c lk} $cells {
        append t "    cell (\"$c\") \{\n        area : 1;\n"
        set s 0.0
        foreach {w v} $lk { append t "        leakage_power () \{ when : \"$w\"; value : $v; \}\n"; set s [expr {$s+$v}] }
        append t "        cell_leakage_power : [expr {$s/([llength $lk]/2)}];\n        pin (\"Q\") { direction : output; }\n    \}\n"
    }
    append t "\}\n"
    return $t
}
set w0 {!CLK&!D&!DE&!SCD&!SCE&!Q}
set w1 {!CLK&!D&!DE&!SCD&!SCE&Q}
# bench records (W) of the flop's two states and the inverter's
proc recs {p0 p1 {a0 1.75e-15} {a1 1.45e-15}} {
    global w0 w1
    return [list \
        [dict create cell oxb__sedfxtp_1 state q0 when $w0 power_W $p0 level_V 0 want 0] \
        [dict create cell oxb__sedfxtp_1 state q1 when $w1 power_W $p1 level_V 0.35 want 1] \
        [dict create cell oxb__inv_1 state a0 when !A power_W $a0 level_V 0.35 want 1] \
        [dict create cell oxb__inv_1 state a1 when A power_W $a1 level_V 0 want 0]]
}
# nW of the Liberty from W, each factor applied to its state
proc cells {p0 p1 {f0 1} {f1 1} {a0 1.75e-15} {a1 1.45e-15}} {
    global w0 w1
    return [list oxb__sedfxtp_1 [list $w0 [expr {$p0*1e9*$f0}] $w1 [expr {$p1*1e9*$f1}]] \
                 oxb__inv_1 [list !A [expr {$a0*1e9}] A [expr {$a1*1e9}]]]
}

# ---- the Liberty as measured, and each state off by a factor
foreach {p0 p1 order} {1.0e-14 1.3e-14 "Q=1 larger" 1.3e-14 1.0e-14 "Q=0 larger"} {
    set r [recs $p0 $p1]
    expect PASS "equal to the bench ($order)" $r [lib [cells $p0 $p1]] $point
    foreach {f0 f1 want what} {
        2 1 FAIL "Q=0 x 2"       1 2 FAIL "Q=1 x 2"       0.5 1 FAIL "Q=0 x 0.5"
        1.099 1 PASS "Q=0 x 1.099" 1 1.099 PASS "Q=1 x 1.099" 0.901 1 PASS "Q=0 x 0.901" 1 0.901 PASS "Q=1 x 0.901"
        1.101 1 FAIL "Q=0 x 1.101" 1 1.101 FAIL "Q=1 x 1.101" 0.899 1 FAIL "Q=0 x 0.899" 1 0.899 FAIL "Q=1 x 0.899"
    } {
        expect $want "$what ($order)" $r [lib [cells $p0 $p1 $f0 $f1]] $point [expr {$want eq "FAIL" ? {off by more than 10} : ""}]
    }
}
# ---- states swapped: the Liberty's Q=0 value under Q=1's when and back,
# both orders, a large and a small (7 %) difference
foreach {p0 p1 what} {1.0e-14 1.3e-14 "30 %, Q=1 larger" 1.3e-14 1.0e-14 "30 %, Q=0 larger"
                      1.163e-14 1.249e-14 "7 %, Q=1 larger" 1.249e-14 1.163e-14 "7 %, Q=0 larger"} {
    set r [recs $p0 $p1]
    expect PASS "unswapped ($what)" $r [lib [cells $p0 $p1]] $point
    expect FAIL "Q=0 and Q=1 swapped ($what)" $r [lib [cells $p1 $p0]] $point {states swapped}
}
# the inverter's two states swapped (A = 0 leaks 20 % more)
expect FAIL "inv_1 A=0 and A=1 swapped" [recs 1e-14 1.3e-14] [lib [cells 1e-14 1.3e-14 1 1 1.45e-15 1.75e-15]] $point {oxb__inv_1 a1 - a0.*states swapped}
# ---- the wrong supply: the header is not the sleep point
set r [recs 1e-14 1.3e-14]
set c [cells 1e-14 1.3e-14]
expect FAIL "VPWR at the nominal 1.8 V" $r [lib $c 1.8 -0.4 0.45] $point {voltage_map VPWR is 1.8, not 0.35}
expect FAIL "nom_voltage 1.8 V" $r [lib $c 0.35 -0.4 0.45 1.8] $point {nom_voltage is 1.8}
expect FAIL "VNB at 0 (no bias)" $r [lib $c 0.35 0 0.45] $point {voltage_map VNB is 0, not -0.4}
expect FAIL "VPB at VPWR (no bias)" $r [lib $c 0.35 -0.4 0.35] $point {voltage_map VPB is 0.35, not 0.45}
# a Liberty measured at the nominal supply: its leakage x 1000 and more
expect FAIL "leakage of the nominal supply (x 2000)" $r [lib [cells 1e-14 1.3e-14 2000 2000]] $point {off by more than 10}
# ---- units: the same power in pW and in uW
expect PASS "leakage_power_unit 1pW" $r [lib [cells 1e-11 1.3e-11 1 1 1.75e-12 1.45e-12] 0.35 -0.4 0.45 "" pW] $point
expect FAIL "values in nW under a 1pW unit (x 1000)" $r [lib $c 0.35 -0.4 0.45 "" pW] $point {off by more than 10}
# ---- what is not there
expect FAIL "the Q=1 state missing" $r [lib [list oxb__sedfxtp_1 [list $w0 1e-5] oxb__inv_1 {!A 1.75e-6 A 1.45e-6}]] $point {no leakage_power when}
expect FAIL "the inverter missing" $r [lib [list oxb__sedfxtp_1 [list $w0 1e-5 $w1 1.3e-5]]] $point {no cell oxb__inv_1}
expect FAIL "a state twice" $r [lib [list oxb__sedfxtp_1 [list $w0 1e-5 $w1 1.3e-5 $w1 1.3e-5] oxb__inv_1 {!A 1.75e-6 A 1.45e-6}]] $point {2 leakage_power groups}
expect FAIL "no bench record" {} [lib $c] $point {compared nothing}
# ---- the bench file round trip
set rr [lsc::parse_recs [lsc::format_recs $r]]
if {[llength $rr] == 4 && abs([dict get [lindex $rr 1] power_W] - 1.3e-14) < 1e-24 && [dict get [lindex $rr 1] when] eq $w1} { ok "bench records written and read back" } else { no "bench records read back as $rr" }
if {[catch {lsc::parse_recs "state oxb__inv_1 a0 when !A power_W x level_V 0 want 1"}]} { ok "a bad bench line is an error" } else { no "a bad bench line was read" }
exit $bad
