# bench.tcl -- what the slice's ngspice benches (tile_func.tcl,
# tile_shift.tcl) share; sourced after char/corners.tcl, char/cellinfo.tcl
# and char/spice.tcl.
source [file join [file dirname [file normalize [info script]]] .. tcl spec.tcl]
source [file join [file dirname [file normalize [info script]]] .. char ngrun.tcl]
namespace eval oxm {}

# The bias points: zero and the deepest reverse offset the library reports
# (char/corners.tcl)
proc oxm::biases {} { return [list 0 [oxb::deepest_bias]] }

# Run deck d (header, DUT, sources) at each bias point: a transient to tend
# (largest step tmax), every output of outs read at every time of times.
# Writes deck and log; returns ngspice's output; a failed or killed run is
# an error naming the deck and ngspice's first error line.
proc oxm::simulate {d vdd tend tmax times outs deck log} {
    append d [oxb::control]
    # logic levels only: ngspice's default tolerances (char/spice.tcl's tighter
    # ones are the characterizer's, for tables: 4x the time for the same
    # levels here) and its own step control
    append d "option reltol=1e-3 chgtol=1e-14\n"
    foreach bias [oxm::biases] {
        append d [oxb::bias_alter $bias $vdd]
        append d [oxb::tran 50e-12 $tend $tmax]
        set k 0
        foreach t $times {
            foreach o $outs { append d "meas tran [oxm::mname $bias $k $o] find v($o) at=[format %.4g $t]\n" }
            incr k
        }
    }
    append d ".endc\n.end\n"
    set f [open $deck w]; puts -nonewline $f $d; close $f
    # a dead, killed or failing ngspice is an error naming it (char/ngrun.tcl)
    return [oxb::ngrun $deck $log]
}
# The DUT line of a bench: cell's pins from netlist, or an error naming the
# netlist (an empty or truncated one has no .subckt line)
proc oxm::dut {netlist cell} {
    if {![file exists $netlist]} { error "no netlist $netlist" }
    if {[string trim [oxb::slurp $netlist]] eq ""} { error "netlist $netlist is empty" }
    if {[catch {oxb::subckt_pins $netlist $cell} pins]} { error "netlist $netlist: $pins" }
    return "XDUT $pins $cell\n"
}
proc oxm::mname {bias k o} { return "m_[string map {. p} $bias]_${k}_[string tolower $o]" }

# Output o at read k and bias in ngspice's output: {volts level}, the level
# 1 above 0.8 VDD, 0 below 0.2 VDD, else X; {"" ?} when nothing was measured
proc oxm::measured {out bias k o vdd} {
    if {![regexp -nocase -line "^[oxm::mname $bias $k $o]\\s*=\\s*(\\S+)" $out -> v]} { return {"" ?} }
    return [list $v [expr {$v > [spec::value func.high_level]*$vdd ? 1 : ($v < [spec::value func.low_level]*$vdd ? 0 : "X")}]]
}
