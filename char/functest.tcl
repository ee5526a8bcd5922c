# functest.tcl -- function bench of one cell at one corner.
#
# Logic cells: the same input vectors drive ngspice (on the Magic-extracted
# netlist with parasitic R and C) and the cell's Verilog model (Icarus); every
# output is compared at the end of every step, at zero body bias and again at
# the deepest reverse bias the library reports (oxb::deepest_bias, 0.3 V:
# VNB = -0.3, VPB = VDD + 0.3).  Vectors: every input
# combination (twice, so each input toggles both ways) or tests/cases/<cell>.vec.
# Tie cells: output level under a 1 uA load to the opposite rail must be within
# 0.1 V of its rail.  Decaps: VPWR-VGND capacitance from an AC run at 1 MHz,
# must reach half the drawn gate-oxide estimate.  Cells with no devices: the
# four supplies at distinct voltages must draw < 1 nA (no shorts).
# One ngspice session per cell and corner.
#
# usage: tclsh functest.tcl <root> <cell> <corner> <pex.spice> <outdir>
lassign $argv root cell corner pex outdir
source $root/char/corners.tcl
source $root/char/cellinfo.tcl
source $root/char/spice.tcl
source $root/char/ngrun.tcl

set c [oxb::corner $corner]
set vdd [dict get $c vdd]
set info [oxb::verilog_info $root/cells/$cell/$cell.v]
set ins  [dict get $info inputs]
set outs [dict get $info outputs]
# an empty or truncated netlist fails by name, not with a Tcl stack
if {[catch {oxb::subckt_pins $pex $cell} pins]} {
    puts "FAIL: netlist $pex[expr {[file exists $pex] && [file size $pex] == 0 ? " is empty" : ""}]: $pins"; exit 1
}
file mkdir $outdir
set deck $outdir/func_$corner.spice
set log  $outdir/func_$corner.log
set rpt  $outdir/func_$corner.txt

set T    4e-9      ;# step length
set edge 100e-12   ;# input edge
set cl   10e-15    ;# load on every output
set iload 1e-6     ;# tie cells: load current with the output at its rail
# limits of SPEC.md 5.4 (spec/limits.txt)
source $root/tcl/spec.tcl
set tielim [spec::value tie.level]        ;# tie cells: output level within this of its rail (V)
set cmin   [spec::value decap.ratio]      ;# decaps: measured C at least this part of the oxide estimate
set inomax [spec::value nodevice.current] ;# cells with no device: each supply current under this (A)
set vhi    [spec::value func.high_level]  ;# a logic 1 above this part of VDD
set vlo    [spec::value func.low_level]   ;# a logic 0 below this part of VDD
set ncmin  [spec::value func.compared]    ;# a bench compares at least this many values

proc bits {n w} { set r {}; for {set i [expr {$w-1}]} {$i >= 0} {incr i -1} { lappend r [expr {($n >> $i) & 1}] }; return $r }

# ---------------------------------------------------------------- vectors
set steps {}
set vecfile $root/tests/cases/$cell.vec
if {[file exists $vecfile]} {
    # one step a line: NAME=0/1 ...; unnamed inputs keep their value
    set cur {}
    foreach i $ins { dict set cur $i 0 }
    foreach line [split [oxb::slurp $vecfile] \n] {
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} continue
        foreach kv $line {
            lassign [split $kv =] k v
            if {$k ni $ins} { error "$vecfile: $k is not an input of $cell" }
            dict set cur $k $v
        }
        lappend steps $cur
    }
} elseif {[llength $ins] > 0} {
    set n [llength $ins]
    foreach rep {0 1} {
        for {set k 0} {$k < (1 << $n)} {incr k} {
            set s {}
            foreach i $ins b [bits $k $n] { dict set s $i $b }
            lappend steps $s
        }
    }
}

# ---------------------------------------------------------------- deck
set kind logic
if {[llength $ins] == 0 && [llength $outs] > 0} { set kind tie }
if {[llength $ins] == 0 && [llength $outs] == 0} {
    set kind [expr {[regexp {sky130_fd_pr__} [oxb::slurp $pex]] ? "decap" : "nodevice"}]
}

set d [oxb::lean_header $corner $pex]
append d "XDUT $pins $cell\n"

switch $kind {
    logic {
        foreach o $outs { append d "C_$o $o 0 $cl\n" }
        set tend [expr {[llength $steps] * $T}]
        append d [oxb::pwl_sources $steps $ins $T $edge $vdd]
        append d [oxb::control]
        # logic levels only: ngspice's default tolerances (char/spice.tcl's
        # tighter ones are the characterizer's, for tables: they cost 3-4x the
        # time for the same levels, as on the slice, macro/bench.tcl)
        append d "option reltol=1e-3 chgtol=1e-14\n"
        foreach bias [list 0 [oxb::deepest_bias]] {
            append d [oxb::bias_alter $bias $vdd]
            # logic levels only: ngspice's own step control (no 10 ps cap)
            append d "tran 50p [format %.4g $tend] 0 [format %.4g [expr {$T/20}]]\n"
            for {set k 0} {$k < [llength $steps]} {incr k} {
                set ts [format %.4g [expr {($k+1)*$T - 0.2e-9}]]
                foreach o $outs {
                    append d "meas tran s_${bias}_${k}_$o find v($o) at=$ts\n"
                }
            }
        }
        append d ".endc\n.end\n"
    }
    tie {
        # a load to the opposite rail that draws iload with the output at its
        # rail (a resistor, not a current source: during power-up a current
        # source would drive the unpowered output far outside the rails)
        set rload [expr {$vdd/$iload}]
        foreach o $outs {
            if {$o eq "HI"} { append d "R_$o $o 0 $rload\n" } else { append d "R_$o $o VPWR $rload\n" }
        }
        append d "[oxb::control]op\n"
        foreach o $outs { append d "print v($o)\n" }
        # power-up: a feedback tie could settle in its other state; ramp
        # VPWR and VPB from 0 in 1 ns and in 10 us and read the output at the end
        foreach {tag ramp} {pu_fast 1e-9 pu_slow 10e-6} {
            set tend [expr {2*$ramp + 1e-9}]
            append d "alter @VPWR\[pwl\] = \[ 0 0 $ramp $vdd [expr {$tend+1e-9}] $vdd \]\n"
            append d "alter @VPB\[pwl\] = \[ 0 0 $ramp $vdd [expr {$tend+1e-9}] $vdd \]\n"
            append d "tran [expr {$ramp/200}] $tend\n"
            foreach o $outs { append d "meas tran ${tag}_$o find v($o) at=[expr {0.999*$tend}]\n" }
        }
        append d ".endc\n.end\n"
        # the supplies as PWL sources, at VDD for the operating point
        set d [string map [list "VPWR VPWR 0 $vdd\n" "VPWR VPWR 0 PWL(0 $vdd 1 $vdd)\n" \
                                "VPB VPB 0 $vdd\n" "VPB VPB 0 PWL(0 $vdd 1 $vdd)\n"] $d]
    }
    decap {
        # VPWR source gets an AC stimulus: C = |Im(I)| / (2 pi f V)
        set d [string map [list "VPWR VPWR 0 $vdd" "VPWR VPWR 0 DC $vdd AC 1"] $d]
        append d "[oxb::control]ac lin 1 1meg 1meg\nlet cdecap = abs(imag(i(VPWR)))/(2*3.14159265*1e6)\nprint cdecap\n.endc\n.end\n"
    }
    nodevice {
        # distinct voltages on all four supplies: a short shows as current
        append d "[oxb::control]alter VNB dc = -0.3\nalter VPB dc = [expr {$vdd+0.3}]\nop\n"
        append d "print i(VPWR) i(VGND) i(VNB) i(VPB)\n.endc\n.end\n"
    }
}
set f [open $deck w]; puts -nonewline $f $d; close $f

# ---------------------------------------------------------------- run ngspice
# a killed, failing or silent ngspice fails the bench by name (char/ngrun.tcl)
if {[catch {oxb::ngrun $deck $log} out]} { puts "FAIL: $out"; exit 1 }

proc ngval {out name} {
    if {[regexp -nocase -line "^$name\\s*=\\s*(\\S+)" $out -> v]} { return $v }
    return ""
}

# every fault, in words: the last line names the first ones (the check's reason)
set faults {}
proc fault {msg} { lappend ::faults $msg; puts $::r $msg }
set r [open $rpt w]
puts $r "$cell at $corner ($kind bench)"
switch $kind {
    logic {
        # Verilog side: same steps through Icarus
        set tb $outdir/tb_$corner.v
        set f [open $tb w]
        puts $f "`timescale 1ps/1ps\nmodule tb;"
        foreach i $ins { puts $f "  reg $i;" }
        foreach o $outs { puts $f "  wire $o;" }
        set conn {}
        foreach p [concat $ins $outs] { lappend conn ".$p\($p\)" }
        puts $f "  $cell dut([join $conn {, }]);"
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
        if {[catch {exec iverilog -o $outdir/tb_$corner.vvp $tb $root/cells/$cell/$cell.v} err]} {
            puts "FAIL: iverilog: $err"; exit 1
        }
        set vout [split [string trim [exec vvp -n $outdir/tb_$corner.vvp]] \n]
        set vout [lsearch -all -inline -regexp $vout {=}]
        if {[llength $vout] != [llength $steps]} { puts "FAIL: Verilog printed [llength $vout] steps of [llength $steps]"; exit 1 }
        # The model must give 0 or 1: a combinational model at every step, a
        # flop's from its first defined value on (before the first clock its
        # state is x).  Any other x is a fault, and a run that compared
        # nothing fails.
        set seq [dict get $info seq]
        set compared 0
        foreach bias [list 0 [oxb::deepest_bias]] {
            set defined {}
            for {set k 0} {$k < [llength $steps]} {incr k} {
                set line "bias $bias step $k [lindex $steps $k] :"
                foreach o $outs {
                    set v [ngval $out "s_${bias}_${k}_[string tolower $o]"]
                    set exp ?
                    regexp "$o=(\\S)" [lindex $vout $k] -> exp
                    if {$v eq ""} { set got "?" } elseif {$v > $vhi*$vdd} { set got 1 } elseif {$v < $vlo*$vdd} { set got 0 } else { set got X }
                    append line " $o spice=[format %.3f [expr {$v eq {} ? -1 : $v}]]($got) model=$exp"
                    if {$exp in {0 1}} {
                        incr compared; dict set defined $o 1
                        if {$got ne $exp} { fault "output mismatch: $o spice $got model $exp (bias $bias step $k)"; append line " MISMATCH" }
                    } elseif {!$seq || [dict exists $defined $o]} {
                        fault "model undefined: $o = $exp (bias $bias step $k)"; append line " MODEL-UNDEFINED"
                    }
                }
                puts $r $line
            }
        }
        puts $r "[llength $steps] steps x [llength $outs] outputs x 2 bias points: $compared compared, [llength $faults] faults"
        if {$compared < $ncmin} { fault "no output was compared (the model gave no 0/1 value)" }
    }
    tie {
        set ua [format %g [expr {$iload*1e6}]]
        foreach o $outs {
            foreach {tag what} [list "" "with a $ua uA load" pu_fast "after a 1 ns power-up ramp, same load" pu_slow "after a 10 us power-up ramp, same load"] {
                set v [ngval $out [expr {$tag eq "" ? "v\\([string tolower $o]\\)" : "${tag}_[string tolower $o]"}]]
                if {$v eq ""} { fault "$o $what: no value"; continue }
                set off [expr {$o eq "HI" ? $vdd - $v : $v}]
                set ok [expr {$off <= $tielim}]
                puts $r "$o = [format %.4f $v] V $what: [format %.4f $off] V from its rail (limit $tielim V): [expr {$ok ? "ok" : "FAIL"}]"
                if {!$ok} { fault "$o [format %.3f $off] V from its rail $what (limit $tielim V)" }
            }
        }
    }
    decap {
        set cval [ngval $out cdecap]
        # drawn gate area from the extracted devices, Cox ~ 8.4 fF/um2 (tox 4.1 nm)
        set area 0.0
        foreach {m w l} [regexp -all -inline {w=([\d.]+) l=([\d.]+)} [oxb::slurp $pex]] { set area [expr {$area + $w*$l}] }
        set est [expr {$area * 8.4e-15}]
        if {$cval eq "" || $est <= 0} {
            fault "no capacitance measured or no gate area extracted"
        } else {
            set ratio [expr {$cval/$est}]
            puts $r "C(VPWR-VGND) = [format %.2f [expr {$cval*1e15}]] fF; gate area [format %.2f $area] um2, oxide estimate [format %.2f [expr {$est*1e15}]] fF; [format %.1f [expr {100*$ratio}]]% of it (pass at >= [expr {100*$cmin}]%)"
            puts $r "decap_fF [format %.3f [expr {$cval*1e15}]]"
            if {$ratio < $cmin} { fault "decap C [format %.1f [expr {100*$ratio}]]% of the oxide estimate (limit [expr {100*$cmin}]%)" }
        }
    }
    nodevice {
        foreach s {vpwr vgnd vnb vpb} {
            set v [ngval $out "i\\($s\\)"]
            if {$v eq "" || abs($v) > $inomax} { fault "I($s) = $v A (limit [format %g $inomax] A)" }
            puts $r "I($s) = $v A (limit [format %g $inomax] A)"
        }
    }
}
close $r
if {[llength $faults]} {
    set more [expr {[llength $faults] > 2 ? " ..." : ""}]
    # a logic bench names each bias point's count: a fault at one bias alone
    # shows the other clean (the first two faults name one bias only)
    set per ""
    if {$kind eq "logic"} {
        set per " ([join [lmap b [list 0 [oxb::deepest_bias]] {string cat "bias $b V: " [llength [lsearch -all $faults "*(bias $b step *"]]}] {, }])"
    }
    puts "FAIL: [llength $faults] faults$per: [join [lrange $faults 0 1] {; }]$more"; exit 1
}
puts "PASS"
