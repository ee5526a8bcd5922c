# macro.tcl -- damage cases of the slice (oxb_cfg_tile) and the bank
# (oxb_cfg8x8): bodies joined by drawn metal only, and the 101101 shift bench (SPEC.md 6.3).
#
# C1a the tap's VNB stack (p-tap up to the met2 strap) removed; C1b the VNB
# strap cut on both sides of each tap; C1c every flop's pwell an island (nwell
# across both ends of the flop) that carries the flop's own VNB label, and a
# stray VNB label on one island in the top cell; C2 no deep nwell under one
# flop.  Each must make netgen report a mismatch (<top>.lvs, the netlist
# extracted flat with the top level's labels only) and fail the body check
# (<top>.bodies, on the same netlist).  C3 on the slice: F0's SI and D
# swapped in layout, netlist and Verilog alike: LVS matches, the 101101 shift
# bench (tile.shift_<corner>, expected values written by hand) fails at tt and
# ss.  C3 in the cell: oxb__sedfxtp_1's D and SCD swapped in its layout and
# schematic alike: its LVS matches, its function bench against its model (the
# cell's specification) fails at tt and ss.
namespace eval damage::mc {
    variable tile macro/oxb_cfg_tile.tcl
    variable bank macro/oxb_cfg8x8.tcl
    variable tap  cells/oxb__tapvb_1/oxb__tapvb_1.tcl
    variable flop cells/oxb__sedfxtp_1/oxb__sedfxtp_1.tcl
    # the lines each edit is hooked on
    variable tile_end   "select top cell\nsave \$out/\$name.mag"
    variable tile_strap "oxb::rect metal2 0 \$oxb::vnb_y0 \$W \$oxb::vnb_y1\n"
    variable tap_end    "oxb::end_cell oxb__tapvb_1 \$outdir"
    variable flop_end   "oxb::end_cell oxb__sedfxtp_1 \$outdir"
    variable bank_end   "select top cell\nproperty LEFclass BLOCK"
}

# ---- edits (run in the copy; each file gets its text back after the case)
# C1a: the tap's VNB stack removed; with 1, one stack drawn again in the
# slice over the second tap's p-tap (the first tap alone is left untied)
proc damage::mc::no_tap_via {{again 0}} {
    damage::replace $::damage::mc::tap "oxb::via_to_m2 0.67 1.50\n" ""
    if {$again} {
        damage::replace $::damage::mc::tile $::damage::mc::tile_end \
            "oxb::via_to_m2 \[expr {\[lindex \$oxm::tx 1\]+0.67}\] 1.50\n$::damage::mc::tile_end"
    }
}
# C1b: the VNB strap cut 0.10 um wide at the tap's edges (sides: left, or
# left and right), in the tap and in the slice's own strap over it
proc damage::mc::cut_straps {sides} {
    set cuts {}
    foreach s $sides { lappend cuts [dict get {left {0 0.10} right {0.82 0.92}} $s] }
    set c ""; set t ""
    foreach cut $cuts {
        lassign $cut a b
        append c "oxb::erase_rect metal2 $a \$oxb::vnb_y0 $b \$oxb::vnb_y1\n"
        append t "foreach x \$oxm::tx { oxb::erase_rect metal2 \[expr {\$x+$a}\] \$oxb::vnb_y0 \[expr {\$x+$b}\] \$oxb::vnb_y1 }\n"
    }
    damage::replace $::damage::mc::tap $::damage::mc::tap_end "$c$::damage::mc::tap_end"
    damage::replace $::damage::mc::tile $::damage::mc::tile_strap "$::damage::mc::tile_strap$t"
}
# C1c: nwell across both ends of the flop's pwell (0.12 um, clear of its
# diffusion from x 0.18 to 7.64): every flop's pwell is an island
proc damage::mc::flop_islands {} {
    damage::replace $::damage::mc::flop $::damage::mc::flop_end \
        "oxb::rect nwell 0 0.90 0.12 3.50\noxb::rect nwell 7.70 0.90 7.82 3.50\n$::damage::mc::flop_end"
}
# a VNB label (not a pin) in a top cell, on the pwell of a flop at x, y (um)
proc damage::mc::stray_label {file hook x y} {
    damage::replace $file $hook "box \[expr {$x}\]um \[expr {$y}\]um \[expr {$x+0.2}\]um \[expr {$y+0.2}\]um\nlabel VNB FreeSans 0.1um 0 0 0 c pwell\n$hook"
}
# C2: F1 of the slice is a copy of the flop without its dnwell (written by
# the slice's script from the cells' .mag); with 1 the slice's own dnwell
# skips F1 too, so that no dnwell is under it
proc damage::mc::f1_no_dnwell {{slice_too 0}} {
    set tile $::damage::mc::tile
    damage::replace $tile {foreach x $oxm::fx i {0 1 2 3} { lappend uses [list oxb__sedfxtp_1 F$i $x 0 R0 $oxm::fw] }} \
        {set h [open $::env(OXB_MAG)/oxb__sedfxtp_1.mag]; set t [read $h]; close $h
regsub {<< dnwell >>\n(rect[^\n]*\n)+} $t "" t
set h [open $out/oxb__sedfxtp_1_nodnw.mag w]; puts -nonewline $h $t; close $h
foreach x $oxm::fx i {0 1 2 3} { lappend uses [list [expr {$i == 1 ? "oxb__sedfxtp_1_nodnw" : "oxb__sedfxtp_1"}] F$i $x 0 R0 $oxm::fw] }}
    damage::replace $tile {[llength [cellname list children]] != 2} {[llength [cellname list children]] != 3}
    if {$slice_too} {
        damage::replace $tile {$uses [list [list 0 0 $W $H]]} \
            {$uses [list [list 0 0 [lindex $oxm::fx 1] $H] [list [expr {[lindex $oxm::fx 1]+$oxm::fw}] 0 $W $H]]}
    }
}

# ---------------------------------------------------------------- the slice
damage::group macro_tile {
    what "oxb_cfg_tile: the tap, flop and slice layouts edited; flat extraction (top-level labels only), netgen and the body check in the copy"
    prebuild {build/macro/flat/tile.spice}
}
damage::pair tile_c1a_tap_via {
    group macro_tile gate "slice LVS and bodies" kind "C1a: tap's VNB via" limit "every pwell reaches VNB through a drawn tap"
} {
    value "the VNB stack removed from the tap cell, drawn again in the slice over the second tap only (the pwell still reaches VNB through it)"
    edit {damage::mc::no_tap_via 1}
    expect {tile.lvs {} tile.bodies {}}
} {
    value "the VNB stack removed from the tap cell (no tap of the slice reaches the strap)"
    edit {damage::mc::no_tap_via}
    expect {tile.lvs {pin matching failed \(\(no pin, node is [aw]_\S+#\)/VNB, VNB/\(no matching pin\)\)} tile.bodies {76 bodies not on their straps \(on [aw]_\S+# x76\)}}
}
damage::pair tile_c1b_strap_cut {
    group macro_tile gate "slice LVS and bodies" kind "C1b: VNB strap cut" limit "every pwell reaches VNB through a drawn tap"
} {
    value "the VNB strap cut 0.10 um left of each tap, in the tap and in the slice (the strap still joins the taps on their right)"
    edit {damage::mc::cut_straps left}
    expect {tile.lvs {} tile.bodies {}}
} {
    value "the VNB strap cut 0.10 um on both sides of each tap, in the tap and in the slice"
    edit {damage::mc::cut_straps {left right}}
    expect {tile.lvs {pin matching failed \(\(no pin, node is [aw]_\S+#\)/VNB, VNB/\(no matching pin\)\)} tile.bodies {76 bodies not on their straps \(on [aw]_\S+# x76\)}}
}
damage::pair tile_c1c_island {
    group macro_tile gate "slice LVS and bodies" kind "C1c: floating pwell island with a stray VNB label" limit "names from the top level only"
} {
    value "a stray VNB label in the slice on F2's pwell, which is tapped (the label names the node VNB already is)"
    edit {damage::mc::stray_label $::damage::mc::tile $::damage::mc::tile_end {[lindex $oxm::fx 2]+3.9} 2.0}
    expect {tile.lvs {} tile.bodies {}}
} {
    value "every flop's pwell an island (nwell across both ends) labelled VNB by the flop, and a stray VNB label in the slice on F2's island"
    edit {
        damage::mc::flop_islands
        damage::mc::stray_label $::damage::mc::tile $::damage::mc::tile_end {[lindex $oxm::fx 2]+3.9} 2.0
    }
    expect {tile.lvs {net counts differ \(\d+ vs 80\);.* netlists do not match} tile.bodies {\(on VNB_uq\d+ x19, }}
}
damage::pair tile_c2_no_dnwell {
    group macro_tile gate "slice LVS and bodies" kind "C2: deep nwell under a flop" limit "every pwell isolated by dnwell"
} {
    value "F1 drawn without its dnwell, the slice's dnwell still over it"
    edit {damage::mc::f1_no_dnwell}
    expect {tile.lvs {} tile.bodies {}}
} {
    value "F1 drawn without its dnwell and the slice's dnwell cut out under it: no dnwell under one flop"
    edit {damage::mc::f1_no_dnwell 1}
    expect {tile.lvs {net counts differ \(\d+ vs 80\);.* netlists do not match} tile.bodies {\(on VSUBS x19\)}}
}

# ---------------------------------------------------------------- the bank
# (past cases: the intact bank is macro.lvs / macro.bodies of the build)
damage::group macro_bank {
    what "oxb_cfg8x8: the tap, flop, slice and bank layouts edited; flat extraction (top-level labels only), netgen and the body check in the copy"
    prebuild {build/macro/flat/macro.spice}
}
damage::case bank_c1a_tap_via {
    group macro_bank side past gate "bank LVS and bodies" kind "C1a: tap's VNB via" limit "every pwell reaches VNB through a drawn tap"
    value "the VNB stack removed from the tap cell (every tap of the bank)"
    edit {damage::mc::no_tap_via}
    expect {macro.lvs {pin matching failed \(.*\(no pin, node is [aw]_\S+#\)/VNB, VNB/\(no matching pin\)\)} macro.bodies {1318 bodies not on their straps \(on [aw]_\S+# x\d+}}
}
damage::case bank_c1b_strap_cut {
    group macro_bank side past gate "bank LVS and bodies" kind "C1b: VNB strap cut" limit "every pwell reaches VNB through a drawn tap"
    value "the VNB strap cut 0.10 um on both sides of each tap, in the tap and in every slice"
    edit {damage::mc::cut_straps {left right}}
    expect {macro.lvs {pin matching failed \(.*\(no pin, node is [aw]_\S+#\)/VNB, VNB/\(no matching pin\)\)} macro.bodies {1318 bodies not on their straps \(on [aw]_\S+# x\d+}}
}
damage::case bank_c1c_island {
    group macro_bank side past gate "bank LVS and bodies" kind "C1c: floating pwell island with a stray VNB label" limit "names from the top level only"
    value "every flop's pwell an island labelled VNB by the flop (the slice's labels are not the bank's), and a stray VNB label in the bank on word 0's bit-2 island"
    edit {
        damage::mc::flop_islands
        damage::mc::stray_label $::damage::mc::bank $::damage::mc::bank_end {$oxm::xa+[lindex $oxm::fx 2]+3.9} {[oxm::gy 1 2.0]-0.1}
    }
    expect {macro.lvs {net counts differ \(\d+ vs 1175\);.* netlists do not match} macro.bodies {\(on VNB_uq\d+ x19, }}
}
damage::case bank_c2_no_dnwell {
    group macro_bank side past gate "bank LVS and bodies" kind "C2: deep nwell under a flop" limit "every pwell isolated by dnwell"
    value "no dnwell under word 0's bit 1: F1 drawn without dnwell, cut out of the slice's and of the bank's dnwell there"
    edit {
        damage::mc::f1_no_dnwell 1
        damage::replace $::damage::mc::bank {lappend dnw [list 0.40 [oxm::rowy $k] [expr {$W-0.40}] [oxm::rowy [expr {$k+1}]]]} \
            {set y0 [oxm::rowy $k]; set y1 [oxm::rowy [expr {$k+1}]]
    set f1 [expr {$oxm::xa + [lindex $oxm::fx 1]}]
    if {$k == 1} {
        lappend dnw [list 0.40 $y0 $f1 $y1] [list [expr {$f1+$oxm::fw}] $y0 [expr {$W-0.40}] $y1]
    } else {
        lappend dnw [list 0.40 $y0 [expr {$W-0.40}] $y1]
    }}
    }
    expect {macro.lvs {net counts differ \(\d+ vs 1175\);.* netlists do not match} macro.bodies {\(on VSUBS x19\)}}
}

# ---------------------------------------------------------------- C3
# the slice: F0's scan input and data input swapped by swapping the slice's
# SI and D0 pins (the strip at the left edge is D0, F0's D pad is SI)
proc damage::mc::swap_si_d0 {} {
    set tile $::damage::mc::tile
    damage::replace $tile {oxm::pin SI metal3 0 $oxm::sc_y0 0.10 $oxm::sc_y1 1 input} \
        {oxm::pin D0 metal3 0 $oxm::sc_y0 0.10 $oxm::sc_y1 2 input}
    damage::replace $tile {oxm::pin D$i metal3 [expr {$fx+6.85}] [expr {$oxm::d_y-0.165}] [expr {$fx+7.60}] [expr {$oxm::d_y+0.165}] [expr {2+$i}] input} \
        {oxm::pin [expr {$i ? "D$i" : "SI"}] metal3 [expr {$fx+6.85}] [expr {$oxm::d_y-0.165}] [expr {$fx+7.60}] [expr {$oxm::d_y+0.165}] [expr {$i ? 2+$i : 1}] input}
    damage::replace macro/oxb_cfg_tile.spice "XF0 CLK D0 WE SI SCE" "XF0 CLK SI WE D0 SCE"
    damage::replace macro/oxb_cfg8x8.v {oxb__sedfxtp_1 F0 (.Q(Q0), .CLK(CLK), .D(D0), .DE(WE), .SCD(SI),} \
        {oxb__sedfxtp_1 F0 (.Q(Q0), .CLK(CLK), .D(SI), .DE(WE), .SCD(D0),}
}
# the flop: its D and SCD pins swapped in its layout labels and schematic
# alike (its Verilog model, the cell's specification, unchanged)
proc damage::mc::swap_flop_d_scd {} {
    set flop $::damage::mc::flop
    damage::replace $flop "oxb::pin D locali 7.08 2.685 7.25 4.235 2 input signal" "oxb::pin SCD locali 7.08 2.685 7.25 4.235 4 input signal"
    damage::replace $flop "oxb::sdf::pin_pad0 SCD 4" "oxb::sdf::pin_pad0 D 2"
    set sp cells/oxb__sedfxtp_1/oxb__sedfxtp_1.spice
    foreach {a b} {"XNTD D " "XNTD SCD " "XPTD D " "XPTD SCD " "XNM4 ns SCD " "XNM4 ns D " "XPM4 ps SCD " "XPM4 ps D "} {
        damage::replace $sp $a $b
    }
}
damage::group macro_c3_slice {
    what "oxb_cfg_tile: F0's SI and D swapped in the slice (layout, netlist and Verilog alike); flat LVS, PEX and the 101101 bench in the copy"
    prebuild {build/macro/flat/tile.spice build/macro/pex/oxb_cfg_tile.pex.spice}
}
damage::group macro_c3_cell {
    what "oxb__sedfxtp_1: D and SCD swapped in its layout and schematic alike; LVS, PEX and its function bench in the copy"
    prebuild {build/ext/oxb__sedfxtp_1/pex.spice}
}
# ---- one stage at one clock, at one corner and one bias point: F3's D
# input (used at clock 1 alone, the write of 0000; scan mode after it, and
# F3 is the last stage, so nothing downstream repeats its value) pulled up
# in the copy's PEX netlist: the pin's resistor to the net made 10 kOhm and
# a resistor from the net to VPWR.  F3 writes 1 instead of 0 when the net
# sits above its trip point, first at tt and zero bias (Rp 13.20 kOhm; tt at
# 0.3 V 12.72, ss 12.37 / 12.00 kOhm at 0 / 0.3 V, found by bisection on
# clock 1 alone).  These run before C3, whose layout edit rebuilds the PEX
# netlist.  to: the node pulled to (VPB, at VDD + the bias, makes the pull-up
# stronger at the deepest bias point than at zero); pass: with a length, the
# pin reaches the net through a narrow nfet (w 0.42 um, gate on VPWR, body on
# VGND) instead of 10 kOhm: weaker at ss (100 C, 1.6 V) than at tt, so the
# pull-up wins at ss first.
proc damage::mc::d3_pullup {rp {to VPWR} {pass ""}} {
    set f build/macro/pex/oxb_cfg_tile.pex.spice
    damage::keep $f
    set t [damage::slurp [damage::path $f]]
    # the one resistor from the port D3 to its net
    set hits [regexp -all -inline -line {^R\S+ D3 D3\.\S+ \S+$} $t]
    if {[llength $hits] != 1} { error "[llength $hits] resistors from port D3 in $f, want 1" }
    lassign [lindex $hits 0] r - n
    set line [lindex $hits 0]
    set i [string first $line $t]
    set feed [expr {$pass eq "" ? "$r D3 $n 10k" : "Xfault D3 VPWR $n VGND sky130_fd_pr__nfet_01v8 w=0.42 l=$pass"}]
    damage::spit [damage::path $f] [string replace $t $i [expr {$i+[string length $line]-1}] "$feed\nRfault $n $to $rp"]
}
set common {group macro_c3_slice gate "101101 shift bench" kind "one stage at one clock, one corner, one bias point: F3's write of 0 at clock 1, tt, 0 V"
    limit "every stage at every clock as written by hand, each corner and bias point"}
damage::pair shift_one_item $common {
    value "F3's D net 10 kOhm from its pin and 13.4 kOhm to VPWR (1.5 % weaker than the tt 0 V trip, 13.20 kOhm)"
    edit {damage::mc::d3_pullup 13.4k}
    expect {tile.shift_tt_025C_1v80 {}}
} {
    value "F3's D net 10 kOhm from its pin and 13.0 kOhm to VPWR (1.5 % stronger than the tt 0 V trip, 13.20 kOhm)"
    edit {damage::mc::d3_pullup 13.0k}
    expect {tile.shift_tt_025C_1v80 {FAIL: 1 of 80 stage values wrong at tt_025C_1v80: first, Q3 is 1, must be 0 after clock 1 \(bias 0 V\)}}
}
damage::case shift_one_item_ss_inside [dict merge $common {side inside
    kind "the other corner (ss) with the fault that fails tt at 0 V"
    value "the 13.0 kOhm pull-up of shift_one_item_past: ss writes 0 at both bias points (its trips 12.37 / 12.00 kOhm)"
    edit {damage::mc::d3_pullup 13.0k}
    expect {tile.shift_ss_100C_1v60 {}}
}]
unset common
# ---- the same fault in the other terms of the shift bench, one item each:
# one corner (ss fails, tt passes) and one bias point (0.3 V fails, 0 V
# passes); calibrated on the whole bench by bisection on the pull-up
set common {group macro_c3_slice gate "101101 shift bench" kind "one stage at one clock, one corner, one bias point: F3's write of 0 at clock 1, ss, 0 V"
    limit "every stage at every clock as written by hand, each corner and bias point"}
damage::pair shift_ss_only $common {
    value "F3's D net reached through an nfet (w 0.42, l 2 um, gate on VPWR) and 75.5 kOhm to VPWR (1.3 % weaker than the ss 0 V trip, 74.5 kOhm)"
    edit {damage::mc::d3_pullup 75.5k VPWR 2}
    expect {tile.shift_ss_100C_1v60 {}}
} {
    value "F3's D net reached through an nfet (w 0.42, l 2 um, gate on VPWR) and 73.5 kOhm to VPWR (1.3 % stronger than the ss 0 V trip, 74.5 kOhm)"
    edit {damage::mc::d3_pullup 73.5k VPWR 2}
    expect {tile.shift_ss_100C_1v60 {FAIL: 1 of 80 stage values wrong at ss_100C_1v60: first, Q3 is 1, must be 0 after clock 1 \(bias 0 V\)}}
}
damage::case shift_ss_only_tt_inside [dict merge $common {side inside
    kind "the other corner (tt) with the fault that fails ss at 0 V"
    value "the nfet and 73.5 kOhm pull-up of shift_ss_only_past: tt writes 0 at both bias points (it passes with 50 kOhm)"
    edit {damage::mc::d3_pullup 73.5k VPWR 2}
    expect {tile.shift_tt_025C_1v80 {}}
}]
set common {group macro_c3_slice gate "101101 shift bench" kind "one stage at one clock, one corner, one bias point: F3's write of 0 at clock 1, tt, 0.3 V"
    limit "every stage at every clock as written by hand, each corner and bias point"}
damage::pair shift_deep_bias_only $common {
    value "F3's D net 10 kOhm from its pin and 17.0 kOhm to VPB (1.5 % weaker than the tt 0.3 V trip, 16.75 kOhm)"
    edit {damage::mc::d3_pullup 17.0k VPB}
    expect {tile.shift_tt_025C_1v80 {}}
} {
    value "F3's D net 10 kOhm from its pin and 16.5 kOhm to VPB (1.5 % stronger than the tt 0.3 V trip, 16.75 kOhm; zero bias, VPB at VDD, trips at 13.2 kOhm)"
    edit {damage::mc::d3_pullup 16.5k VPB}
    expect {tile.shift_tt_025C_1v80 {FAIL: 1 of 80 stage values wrong at tt_025C_1v80: first, Q3 is 1, must be 0 after clock 1 \(bias 0.3 V\)}}
}
unset common
# ---- the slice's function bench (tile.sim_tt_025C_1v80, its vectors
# tests/cases/oxb_cfg_tile.vec): F3's write of 0 (D=0110, step 17) with the
# pull-up to VPWR, at tt and 0 V alone (the function bench's trip 12.64
# kOhm, by bisection: 12.58 fails, 12.70 passes; 0.3 V still passes at 12.0).
# Q3 then holds the wrong 1 through the hold steps until shifted out.
damage::pair tile_sim_one_item {
    group macro_c3_slice gate "slice function bench" kind "one output at one bias point: F3's write of 0, tt, 0 V"
    limit "PEX = the structural Verilog at every step, zero and deepest bias"
} {
    value "F3's D net 10 kOhm from its pin and 12.83 kOhm to VPWR (1.5 % weaker than the trip, 12.64 kOhm)"
    edit {damage::mc::d3_pullup 12.83k}
    expect {tile.sim_tt_025C_1v80 {}}
} {
    value "F3's D net 10 kOhm from its pin and 12.45 kOhm to VPWR (1.5 % stronger than the trip, 12.64 kOhm)"
    edit {damage::mc::d3_pullup 12.45k}
    expect {tile.sim_tt_025C_1v80 {FAIL: \d+ mismatches at tt_025C_1v80 \(bias 0 V Q3 x\d+\): first, Q3 is 1, model 0 at step \d+ \(bias 0 V\)}}
}
# ---- the shift bench's comparison count: ten clocks (SPEC.md 6.3) x 4
# stages x 2 bias points = 80, each measured.  Vectors one clock short are
# failed before ngspice runs (no simulation in this case).  Its twin is every
# passing run of the bench with the vectors as written (shift_one_item_inside:
# 80 compared).
damage::case shift_count_past {group macro_c3_slice side past gate "101101 shift bench" kind "comparison count"
    limit "shift.clocks 10 clocks x 4 stages x 2 bias points = 80 values (SPEC.md 6.3)"
    value "the last flush clock removed from tests/cases/oxb_cfg_tile_101101.vec: 9 clocks, 72 values"
    edit {damage::replace tests/cases/oxb_cfg_tile_101101.vec "SI=0                                       | 0 0 0 1     # the last 1 of the pattern leaves Q3\n" ""}
    expect {tile.shift_tt_025C_1v80 {FAIL: 72 values to compare of 80: \S+oxb_cfg_tile_101101\.vec gives 9 clocks, SPEC\.md 6\.3 shift\.clocks 10}}
}
damage::pair c3_slice {
    group macro_c3_slice gate "101101 shift bench" kind "C3: scan and data inputs of one flop swapped, LVS clean" limit "every stage at every clock as written by hand"
    value "F0's SI and D0 swapped in the slice's layout, netlist and Verilog alike"
    edit {damage::mc::swap_si_d0}
} {
    expect {tile.lvs {}}
} {
    expect {tile.shift_tt_025C_1v80 {stage values wrong at tt_025C_1v80: first, Q0 is} tile.shift_ss_100C_1v60 {stage values wrong at ss_100C_1v60: first, Q0 is}}
}
damage::pair c3_cell {
    group macro_c3_cell gate "flop function vectors" kind "C3: scan and data inputs swapped inside the flop, LVS clean" limit "PEX = the Verilog model at every step, tt and ss"
    value "D and SCD swapped in oxb__sedfxtp_1's layout labels and schematic alike (its model unchanged)"
    edit {damage::mc::swap_flop_d_scd}
} {
    expect {oxb__sedfxtp_1.lvs {}}
} {
    expect {oxb__sedfxtp_1.sim_tt_025C_1v80 {output mismatch: Q} oxb__sedfxtp_1.sim_ss_100C_1v60 {output mismatch: Q}}
}
