# compare.tcl -- the side-by-side bench: one cell (ours from its PEX netlist;
# the kit's counterpart from its own layout extracted by the same Magic flow,
# build/kitext/<cell>/pex.spice, or from the kit's SPICE used in place) at one
# corner, measured with the same code, models, slews and loads.  One ngspice
# session per netlist and corner.
#   delay rise/fall at a light and a heavy load (input slew 0.053 ns),
#   input capacitance, supply energy per input cycle at the light load,
#   leakage at reverse body offsets 0, 0.1, 0.2, 0.3 V (VNB = -off,
#   VPB = VDD + off): VPWR, VNB and VPB currents and total standby power,
#   averaged over the input states.  gmin 1e-18.
# usage: tclsh compare.tcl <root> <cell-as-modelled> <subckt> <netlist> <corner> <out.txt>
lassign $argv root model subckt netlist corner out
source $root/char/corners.tcl
source $root/char/cellinfo.tcl
source $root/char/spice.tcl
source $root/char/ngrun.tcl
source $root/char/arcs.tcl

set vdd [dict get [oxb::corner $corner] vdd]
set info [oxb::verilog_info $root/cells/$model/$model.v]
set ins [dict get $info inputs]; set outs [dict get $info outputs]
set arcs [oxb::comb_arcs $info]
set n [oxb::drive $model]
set slew 0.053
set loads [list 0.005 [expr {0.05*$n}]]
set offsets $oxb::bias_offsets

set d [oxb::lean_header $corner $netlist]
append d "XDUT [oxb::subckt_pins $netlist $subckt] $subckt\n"
foreach i $ins { append d "V_$i $i 0 PULSE(0 0 0 1p 1p 1 2)\n" }
foreach o $outs { append d "C_$o $o 0 1f\n" }
append d [oxb::control]
if {[llength $arcs]} {
    set k 0
    foreach l $loads { append d [oxb::arc_point $model $ins [lindex $arcs 0] $vdd $slew $l "p$k"]; incr k }
}
set ns [expr {1 << [llength $ins]}]
foreach off $offsets {
    append d "alter VNB dc = [expr {-$off}]\nalter VPB dc = [expr {$vdd+$off}]\n"
    for {set k 0} {$k < $ns} {incr k} {
        set b 0
        foreach i $ins {
            set v [expr {(($k >> $b) & 1) * $vdd}]
            append d "alter @V_$i\[pulse\] = \[ $v $v 0 1e-12 1e-12 1 2 \]\n"
            incr b
        }
        set t "o[string map {. _} $off]_$k"
        append d "op\n"
        foreach s {VPWR VNB VPB} { append d "let ${t}_[string tolower $s] = i($s)\nprint ${t}_[string tolower $s]\n" }
    }
}
append d ".endc\n.end\n"
set work [file rootname $out]
set f [open $work.spice w]; puts -nonewline $f $d; close $f
# a killed, failing or silent ngspice stops here, by name (char/ngrun.tcl)
set log [oxb::ngrun $work.spice $work.log]
proc val {log name} {
    if {![regexp -nocase -line "^$name\\s*=\\s*(\\S+)" $log -> v]} { error "no $name in ngspice output" }
    return $v
}
set r [open $out.tmp w]
puts $r "cell $subckt corner $corner"
if {[llength $arcs]} {
    set k 0
    foreach l $loads {
        set m [oxb::arc_result $log [lindex $arcs 0] $vdd $l "p$k"]
        set e [expr {[dict get $m rise_e] + [dict get $m fall_e] + $l*$vdd*$vdd}]
        puts $r [format "load %.4g pF: rise %.4f ns fall %.4f ns; energy/cycle %.5f pJ; cin %.5f pF" \
            $l [dict get $m rise] [dict get $m fall] $e [dict get $m cin]]
        incr k
    }
}
foreach off $offsets {
    set sp 0.0; set sn 0.0; set sb 0.0; set tot 0.0
    for {set k 0} {$k < $ns} {incr k} {
        set t "o[string map {. _} $off]_$k"
        set ip [val $log ${t}_vpwr]; set in [val $log ${t}_vnb]; set ib [val $log ${t}_vpb]
        set sp [expr {$sp + $ip}]; set sn [expr {$sn + $in}]; set sb [expr {$sb + $ib}]
        set tot [expr {$tot - ($vdd*$ip + (-$off)*$in + ($vdd+$off)*$ib)}]
    }
    puts $r [format "offset %.1f V: I(VPWR) %.4g pA  I(VNB) %.4g pA  I(VPB) %.4g pA  standby %.4g pW" \
        $off [expr {-$sp/$ns*1e12}] [expr {$sn/$ns*1e12}] [expr {-$sb/$ns*1e12}] [expr {$tot/$ns*1e12}]]
}
close $r
file rename -force $out.tmp $out
