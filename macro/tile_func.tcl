# tile_func.tcl -- function bench of the slice on its extracted netlist (with
# parasitic R and C): the vectors of tests/cases/oxb_cfg_tile.vec drive
# ngspice and the slice's structural Verilog (cells' models, Icarus); every Q
# is compared at the end of every step (where the model knows it), at zero
# body bias and at the deepest reverse bias the library reports (0.3 V).
# usage: tclsh tile_func.tcl <root> <corner> <pex.spice> <outdir>
lassign $argv root corner pex outdir
source $root/char/corners.tcl
source $root/char/cellinfo.tcl
source $root/char/spice.tcl
source $root/macro/bench.tcl
set cell oxb_cfg_tile_flat
set c [oxb::corner $corner]
set vdd [dict get $c vdd]
set ins  {CLK SI SCE WE D0 D1 D2 D3}
set outs {Q0 Q1 Q2 Q3}
if {[catch {oxm::dut $pex $cell} dut]} { puts "FAIL: $dut"; exit 1 }
file mkdir $outdir
set deck $outdir/tile_$corner.spice
set log  $outdir/tile_$corner.log
set rpt  $outdir/tile_$corner.txt
set T 4e-9; set edge 100e-12; set cl 10e-15

set steps {}
set cur {}
foreach i $ins { dict set cur $i 0 }
foreach line [split [oxb::slurp $root/tests/cases/oxb_cfg_tile.vec] \n] {
    set line [string trim [regsub {#.*} $line ""]]
    if {$line eq ""} continue
    foreach kv $line {
        lassign [split $kv =] k v
        if {$k ni $ins} { error "vectors: $k is not an input" }
        dict set cur $k $v
    }
    lappend steps $cur
}

set d [oxb::lean_header $corner $pex]
append d "${dut}VRET RET 0 0\n"
foreach o $outs { append d "C_$o $o 0 $cl\n" }
set tend [expr {[llength $steps] * $T}]
append d [oxb::pwl_sources $steps $ins $T $edge $vdd]
set times {}
for {set k 0} {$k < [llength $steps]} {incr k} { lappend times [expr {($k+1)*$T - 0.2e-9}] }
if {[catch {oxm::simulate $d $vdd $tend [expr {$T/20}] $times $outs $deck $log} out]} { puts "FAIL: $out"; exit 1 }

# Verilog side
set tb $outdir/tile_tb_$corner.v
set f [open $tb w]
puts $f "`timescale 1ps/1ps\nmodule tb;"
foreach i $ins { puts $f "  reg $i;" }
foreach o $outs { puts $f "  wire $o;" }
puts $f "  wire VPWR = 1'b1, VGND = 1'b0, VPB = 1'b1, VNB = 1'b0, RET = 1'b0;"
set conn {}
foreach p [concat $ins $outs VPWR VGND VPB VNB RET] { lappend conn ".$p\($p\)" }
puts $f "  oxb_cfg_tile dut([join $conn {, }]);"
puts $f "  initial begin"
set Tps [expr {round($T*1e12)}]
foreach s $steps {
    foreach i $ins { puts $f "    $i = [dict get $s $i];" }
    puts $f "    #[expr {$Tps - 200}];"
    set fmt {}; set args {}
    foreach o $outs { lappend fmt "$o=%b"; lappend args $o }
    puts $f "    \$display(\"[join $fmt { }]\", [join $args {, }]);"
    puts $f "    #200;"
}
puts $f "    \$finish;\n  end\nendmodule"
close $f
set models {}
foreach cc {oxb__sedfxtp_1 oxb__tapvb_1 oxb__clkbuf_16 oxb__buf_8} { lappend models $root/cells/$cc/$cc.v }
if {[catch {exec iverilog -o $outdir/tile_tb_$corner.vvp $tb $root/macro/oxb_cfg8x8.v {*}$models} err]} {
    puts "FAIL: iverilog: $err"; exit 1
}
set vout [lsearch -all -inline -regexp [split [string trim [exec vvp -n $outdir/tile_tb_$corner.vvp]] \n] {=}]
if {[llength $vout] != [llength $steps]} { puts "FAIL: Verilog printed [llength $vout] steps of [llength $steps]"; exit 1 }

set fails 0; set known 0; set first ""
# mismatches per bias point and output, for the FAIL line: one item failing
# alone is named with the rest clean
set per [dict create]
set r [open $rpt w]
puts $r "oxb_cfg_tile (PEX) at $corner"
foreach bias [oxm::biases] {
    for {set k 0} {$k < [llength $steps]} {incr k} {
        set line "bias $bias step $k [lindex $steps $k] :"
        foreach o $outs {
            lassign [oxm::measured $out $bias $k $o $vdd] v got
            regexp "$o=(\\S)" [lindex $vout $k] -> exp
            append line " $o spice=[expr {$v eq {} ? {?} : [format %.3f $v]}]($got) model=$exp"
            if {$exp in {0 1}} {
                incr known
                if {$got ne $exp} {
                    incr fails; append line " MISMATCH"
                    dict incr per "bias $bias V $o"
                    if {$first eq ""} { set first "$o is $got, model $exp at step $k (bias $bias V)" }
                }
            }
        }
        puts $r $line
    }
}
puts $r "[llength $steps] steps x [llength $outs] outputs x 2 bias points, $known compared, $fails mismatches"
close $r
if {$known < 100} { puts "FAIL: only $known known model values compared (see $rpt)"; exit 1 }
if {$fails} {
    puts "FAIL: $fails mismatches at $corner ([join [lmap {k n} $per {string cat $k " x" $n}] {, }]): first, $first (see $rpt)"; exit 1
}
puts "PASS $known compared"
