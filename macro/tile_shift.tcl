# tile_shift.tcl -- the 101101 shift bench (SPEC.md 6.3) on the slice's netlist extracted
# with parasitic R and C: tests/cases/oxb_cfg_tile_101101.vec shifts 101101 in
# through SI and states, by hand, what Q0..Q3 must be after every clock;
# ngspice at one corner, at zero body bias and at the deepest reverse bias the
# library reports.  Nothing here reads the design's Verilog or netlist: a
# swap carried into layout, netlist and model alike still fails.
# Prints, per bias, each stage's expected and measured value at each clock
# (also in <outdir>/shift_<corner>.txt); the last line is PASS or FAIL.
# usage: tclsh tile_shift.tcl <root> <corner> <pex.spice> <outdir>
lassign $argv root corner pex outdir
source $root/char/corners.tcl
source $root/char/cellinfo.tcl
source $root/char/spice.tcl
source $root/macro/bench.tcl
set cell oxb_cfg_tile_flat
set vdd [dict get [oxb::corner $corner] vdd]
set ins  {SCE WE SI D0 D1 D2 D3}
set outs {Q0 Q1 Q2 Q3}
set vec $root/tests/cases/oxb_cfg_tile_101101.vec
# half a clock period: CLK low (inputs move), then high (the rising edge
# clocks); outputs read 0.2 ns before the next clock
set T 2e-9; set edge 100e-12; set cl 10e-15

# ---- the vectors: inputs (sticky) and the expected stages of each clock
proc read_vectors {vec ins} {
    set clocks {}; set cur {}; set n 0
    foreach i $ins { dict set cur $i 0 }
    foreach line [split [oxb::slurp $vec] \n] {
        incr n
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} continue
        if {![regexp {^([^|]*)\|\s*([01])\s+([01])\s+([01])\s+([01])\s*$} $line -> set q0 q1 q2 q3]} {
            error "$vec:$n: not 'inputs | Q0 Q1 Q2 Q3' with 0/1 values: $line"
        }
        foreach kv $set {
            if {![regexp {^(\w+)=([01])$} $kv -> k v] || $k ni $ins} { error "$vec:$n: '$kv' is not an input set to 0/1 ($ins)" }
            dict set cur $k $v
        }
        lappend clocks [list $cur [list $q0 $q1 $q2 $q3]]
    }
    if {[llength $clocks] == 0} { error "no clock in $vec" }
    return $clocks
}
if {[catch {read_vectors $vec $ins} clocks]} { puts "FAIL: $clocks"; exit 1 }
# the comparison count: ten clocks (SPEC.md 6.3: a write, 101101, three
# flush clocks) x 4 stages x each bias point, every one measured and compared.
# Vectors of another length compare another count: failed here, before the run.
set nclocks [spec::value shift.clocks]
set want [expr {$nclocks * [llength $outs] * [llength [oxm::biases]]}]
if {[llength $clocks] != $nclocks} {
    puts "FAIL: [expr {[llength $clocks] * [llength $outs] * [llength [oxm::biases]]}] values to compare of $want: $vec gives [llength $clocks] clocks, SPEC.md 6.3 shift.clocks $nclocks"; exit 1
}

# ---- the deck: two steps a clock (CLK low with the inputs, CLK high)
set steps {}
foreach c $clocks {
    lappend steps [dict merge [lindex $c 0] {CLK 0}] [dict merge [lindex $c 0] {CLK 1}]
}
file mkdir $outdir
set deck $outdir/shift_$corner.spice
set log  $outdir/shift_$corner.log
set rpt  $outdir/shift_$corner.txt
if {[catch {oxm::dut $pex $cell} dut]} { puts "FAIL: $dut"; exit 1 }
set d [oxb::lean_header $corner $pex]
append d "${dut}VRET RET 0 0\n"
foreach o $outs { append d "C_$o $o 0 $cl\n" }
append d [oxb::pwl_sources $steps [concat CLK $ins] $T $edge $vdd]
set tend [expr {[llength $steps] * $T}]
set times {}
for {set k 0} {$k < [llength $clocks]} {incr k} { lappend times [expr {(2*$k+2)*$T - 0.2e-9}] }
if {[catch {oxm::simulate $d $vdd $tend [expr {$T/20}] $times $outs $deck $log} out]} { puts "FAIL: $out"; exit 1 }

# ---- expected against measured, every stage at every clock and bias
set compared 0; set fails 0; set first ""
set r "oxb_cfg_tile: 101101 shifted in through SI, PEX netlist, $corner (tests/cases/oxb_cfg_tile_101101.vec)\n"
foreach bias [oxm::biases] {
    append r "bias $bias V (VNB = [expr {-$bias}] V, VPB = [expr {$vdd+$bias}] V): stage expected/measured (V)\n"
    for {set k 0} {$k < [llength $clocks]} {incr k} {
        lassign [lindex $clocks $k] in exp
        set line [format "  clock %2d SCE=%s WE=%s SI=%s D=%s%s%s%s:" [expr {$k+1}] {*}[lmap i $ins {dict get $in $i}]]
        foreach o $outs e $exp {
            lassign [oxm::measured $out $bias $k $o $vdd] v got
            append line [format " %s %s/%s (%s)" $o $e $got [expr {$v eq "" ? "-" : [format %.3f $v]}]]
            # a value ngspice did not measure is no comparison (and a mismatch)
            if {$v ne ""} { incr compared }
            if {$got ne $e} {
                incr fails; append line " MISMATCH"
                if {$first eq ""} { set first "$o is $got, must be $e after clock [expr {$k+1}] (bias $bias V)" }
            }
        }
        append r "$line\n"
    }
}
append r "[llength $clocks] clocks x [llength $outs] stages x [llength [oxm::biases]] biases: $compared compared, $fails mismatches\n"
set f [open $rpt w]; puts -nonewline $f $r; close $f
puts -nonewline $r
if {$compared != $want} { puts "FAIL: $compared values compared of $want"; exit 1 }
if {$fails} { puts "FAIL: $fails of $compared stage values wrong at $corner: first, $first"; exit 1 }
puts "PASS $compared stage values as a 4-bit shift register must give them"
