# leakage.tcl -- standby leakage of the slice (PEX) under reverse body bias.
# The four bits are loaded by scan with 1 0 1 1 (mixed states), then the clock
# stops (CLK, SCE, WE, SI, D all at 0) and VNB/VPB step through reverse offsets
# 0, 0.1, 0.2, 0.3 V (VNB = -off, VPB = VDD + off, 10 ns ramps, 300 ns
# plateaus).  Each supply's current is averaged over the last 150 ns of each
# plateau; power = sum of -V*I over VPWR, VPB, VNB.  The macro figure is the
# slice x 16 (64 bits): the service row (clock/SCE buffers, decaps) and the
# well diodes (nwell/dnwell to substrate, pwell to dnwell: not in Magic's
# extraction) are left out.
# usage: tclsh leakage.tcl <root> <corner> <pex.spice> <outdir>
lassign $argv root corner pex outdir
source $root/char/corners.tcl
source $root/char/cellinfo.tcl
source $root/char/spice.tcl
source $root/macro/bench.tcl
set cell oxb_cfg_tile_flat
set c [oxb::corner $corner]
set vdd [dict get $c vdd]
if {[catch {oxm::dut $pex $cell} dut]} { puts "FAIL: $dut"; exit 1 }
file mkdir $outdir
set deck $outdir/leak_$corner.spice
set log  $outdir/leak_$corner.log
set T 4e-9
set offs {0 0.1 0.2 0.3}
set t0 40e-9; set ramp 10e-9; set plat 300e-9; set win 150e-9

set d [oxb::lean_header $corner $pex]
# the header's bias sources are replaced by stepped ones
regsub {VNB VNB 0 0\n} $d "" d
regsub "VPB VPB 0 $vdd\n" $d "" d
append d "${dut}VRET RET 0 0\n"
foreach i {D0 D1 D2 D3 WE} { append d "V_$i $i 0 0\n" }
# scan load: SI = 1 0 1 1 on four rising edges, then everything at 0
set si {1 0 1 1}
set pw "0 0"; set pc "0 0"
for {set k 0} {$k < 4} {incr k} {
    set ta [expr {2*$k*$T}]
    set v [lindex $si $k]
    append pw " [format %.4g [expr {$ta+1e-10}]] [expr {$v*$vdd}] [format %.4g [expr {$ta+2*$T}]] [expr {$v*$vdd}]"
    append pc " [format %.4g [expr {$ta+$T}]] 0 [format %.4g [expr {$ta+$T+1e-10}]] $vdd [format %.4g [expr {$ta+2*$T}]] $vdd [format %.4g [expr {$ta+2*$T+1e-10}]] 0"
}
append pw " [format %.4g [expr {8*$T+1e-10}]] 0"
append d "V_SI SI 0 PWL($pw)\nV_CLK CLK 0 PWL($pc)\n"
append d "V_SCE SCE 0 PWL(0 $vdd [format %.4g [expr {8*$T+2e-9}]] $vdd [format %.4g [expr {8*$T+2.1e-9}]] 0)\n"
set pn "0 0"; set pp "0 $vdd"
set t $t0
set meas {}
foreach o $offs {
    append pn " [format %.4g $t] [format %.3f [expr {-$o}]]"
    append pp " [format %.4g $t] [format %.3f [expr {$vdd+$o}]]"
    set te [expr {$t + $plat}]
    append pn " [format %.4g $te] [format %.3f [expr {-$o}]]"
    append pp " [format %.4g $te] [format %.3f [expr {$vdd+$o}]]"
    lappend meas $o [expr {$te - $win}] $te
    set t [expr {$te + $ramp}]
}
append d "VNB VNB 0 PWL($pn)\nVPB VPB 0 PWL($pp)\n"
append d [oxb::control]
set tend [lindex $meas end]
append d [oxb::tran 50e-12 $tend 1e-9]
foreach {o ta tb} $meas {
    set n [string map {. p} $o]
    foreach s {VPWR VPB VNB VGND} {
        append d "meas tran i${s}_$n avg i($s) from=[format %.5g $ta] to=[format %.5g $tb]\n"
    }
    append d "meas tran q_$n find v(Q0) at=[format %.5g $tb]\n"
}
append d ".endc\n.end\n"
set f [open $deck w]; puts -nonewline $f $d; close $f
if {[catch {oxb::ngrun $deck $log} out]} { puts "FAIL: $out"; exit 1 }
proc ngval {out name} {
    if {[regexp -nocase -line "^$name\\s*=\\s*(\\S+)" $out -> v]} { return $v }
    return ""
}
set r [open $outdir/leak_$corner.txt w]
puts $r "# oxb_cfg_tile (PEX) standby at $corner, state Q0..Q3 = 1 1 0 1 (scan-loaded 1 0 1 1), inputs at 0"
puts $r "# offset_V  I_VPWR_pA  I_VPB_pA  I_VNB_pA  I_VGND_pA  P_tile_pW  P_macro_x16_pW"
set bad 0
foreach {o ta tb} $meas {
    set n [string map {. p} $o]
    set p 0.0
    set row [format %-10s $o]
    foreach s {VPWR VPB VNB VGND} {
        set v [ngval $out "i${s}_$n"]
        if {$v eq ""} { incr bad; set v 0 }
        set V [dict get [list VPWR $vdd VPB [expr {$vdd+$o}] VNB [expr {-$o}] VGND 0] $s]
        set p [expr {$p - $V*$v}]
        append row [format "  %10.3f" [expr {$v*1e12}]]
    }
    append row [format "  %10.3f  %10.2f" [expr {$p*1e12}] [expr {16*$p*1e12}]]
    puts $r $row
}
close $r
if {$bad} { puts "FAIL: missing measurements (see $log)"; exit 1 }
puts "done"
