# arcs.tcl -- timing arcs of a combinational cell and the ngspice commands
# that measure one arc at one (input slew, output load) point.
#
# Measurement definitions (also in every Liberty header):
#   delay      50 % input to 50 % output
#   transition 20 % to 80 % of VDD (slew_derate 1.0); an input ramp of slew s
#              runs 0..VDD in s / 0.6
#   energy     VDD x charge from VPWR over the half period of one input edge,
#              less C_load x VDD^2 for an output rise (the load's own energy)
#   input cap  charge through the input source over its rising and falling
#              edge windows / VDD, the larger of the two
namespace eval oxb {}

# Drive strength from the _N suffix (1 when there is none).
proc oxb::drive {cell} {
    if {[regexp {_(\d+)$} $cell -> n]} { return $n }
    return 1
}

# Table indices.  Slews in ns; loads in pF scale with drive so a 16x buffer
# reaches several pF.
proc oxb::slew_index {} { return {0.01 0.023 0.053 0.122 0.282 0.65 1.5} }
# setup/hold tables: 3 x 3 over data and CLK slew, points of slew_index
# (each point is a bisection; the full 7 x 7 would cost 5x the run time)
proc oxb::load_index {cell} {
    set n [oxb::drive $cell]
    set r {}
    foreach c {0.0005 0.0013 0.0036 0.0095 0.025 0.068 0.18} { lappend r [expr {$c * $n}] }
    return $r
}

# Setup/hold tables of flops: data slew x CLK slew, both from this list (each
# a member of oxb::slew_index).
proc oxb::constraint_slew_index {} { return {0.053} }

# Arcs: list of dicts {in out sense side}.  side holds the other inputs at the
# first assignment under which the output follows the input.
proc oxb::comb_arcs {info} {
    set ins [dict get $info inputs]
    set arcs {}
    dict for {o e} [dict get $info assigns] {
        foreach i $ins {
            set others [lsearch -all -inline -not -exact $ins $i]
            set n [llength $others]
            for {set k 0} {$k < (1 << $n)} {incr k} {
                set side {}
                set b 0
                foreach x $others { dict set side $x [expr {($k >> $b) & 1}]; incr b }
                set v0 [oxb::veval $e [dict merge $side [dict create $i 0]]]
                set v1 [oxb::veval $e [dict merge $side [dict create $i 1]]]
                if {$v0 != $v1} {
                    set sense [expr {$v1 ? "positive_unate" : "negative_unate"}]
                    lappend arcs [dict create in $i out $o sense $sense side $side]
                    break
                }
            }
        }
    }
    return $arcs
}

# Half period long enough for the output to settle at this slew and load.
proc oxb::half_period {cell slew load} {
    set n [oxb::drive $cell]
    return [expr {0.5e-9 + 2.0*$slew/0.6*1e-9 + 60.0e-9*$load/$n}]
}

# Largest time step: a tenth of a lower estimate of the output edge (0.02 ns
# intrinsic + 5 ns/pF per drive unit), and never over 20 ps so the fast inner
# stage of a buffer or mux is resolved under a slow output.  With ngspice's own
# step choice (hp/100) a fast edge got two or three points: its 20-80 % time
# was 6 % off the converged value and moved ~1 % when the step moved 0.1 %
# (which is what a different CPU's rounding does: CI saw 0.8 %).  With this
# step a 0.1 % step change moves delays and transitions < 0.1 %.
proc oxb::max_step {cell slew load hp} {
    set est [expr {0.02e-9 + 5e-9*$load/[oxb::drive $cell]}]
    return [expr {min($hp/100.0, $est/10.0, 20e-12)}]
}

# ngspice .control lines for one arc point; measures are named <tag>_<what>.
# Every input has a PULSE source V_<pin>; every output a load C_<pin>.
proc oxb::arc_point {cell ins arc vdd slew load tag} {
    set i [dict get $arc in]; set o [dict get $arc out]
    set ramp [expr {$slew/0.6*1e-9}]
    set hp [oxb::half_period $cell $slew $load]
    set t0 0.2e-9
    set c ""
    foreach x $ins {
        if {$x eq $i} {
            append c "alter @V_$x\[pulse\] = \[ 0 $vdd $t0 $ramp $ramp [expr {$hp-$ramp}] [expr {2*$hp}] \]\n"
        } else {
            set v [expr {[dict get $arc side $x] * $vdd}]
            append c "alter @V_$x\[pulse\] = \[ $v $v 0 1e-12 1e-12 1 2 \]\n"
        }
    }
    append c "alter C_$o c = [expr {$load*1e-12}]\n"
    set tstop [expr {$t0 + 2*$hp}]
    append c [oxb::tran [expr {$hp/100.0}] $tstop [oxb::max_step $cell $slew $load $hp]]
    set h [expr {$vdd/2.0}]; set lo [expr {0.2*$vdd}]; set hi [expr {0.8*$vdd}]
    # input rises at t0, falls at t0+hp
    if {[dict get $arc sense] eq "positive_unate"} { set oe_r rise; set oe_f fall } else { set oe_r fall; set oe_f rise }
    append c "meas tran ${tag}_d_in_r trig v($i) val=$h rise=1 targ v($o) val=$h $oe_r=1\n"
    append c "meas tran ${tag}_d_in_f trig v($i) val=$h fall=1 targ v($o) val=$h $oe_f=1\n"
    append c "meas tran ${tag}_tr_rise trig v($o) val=$lo rise=1 targ v($o) val=$hi rise=1\n"
    append c "meas tran ${tag}_tr_fall trig v($o) val=$hi fall=1 targ v($o) val=$lo fall=1\n"
    set t1 [format %.4g [expr {$t0 + $hp}]]
    append c "meas tran ${tag}_q_r integ i(VPWR) from=0 to=$t1\n"
    append c "meas tran ${tag}_q_f integ i(VPWR) from=$t1 to=[format %.4g $tstop]\n"
    append c "meas tran ${tag}_qi_r integ i(V_$i) from=0 to=$t1\n"
    append c "meas tran ${tag}_qi_f integ i(V_$i) from=$t1 to=[format %.4g $tstop]\n"
    return $c
}

# Input capacitance (pF) from the charge through the input source over its
# rising (qr) and falling (qf) edge windows (C): the larger of the two
proc oxb::input_cap {qr qf vdd} {
    return [expr {max(abs($qr), abs($qf)) / $vdd * 1e12}]
}

# Turn one arc point's measures into {rise_delay fall_delay rise_tr fall_tr
# rise_energy fall_energy cin} (ns, ns, ns, ns, pJ, pJ, pF), keyed by the
# OUTPUT edge.
proc oxb::arc_result {out arc vdd load tag} {
    set m {}
    foreach k {d_in_r d_in_f tr_rise tr_fall q_r q_f qi_r qi_f} {
        if {![regexp -nocase -line "^${tag}_${k}\\s*=\\s*(\\S+)" $out -> v]} {
            error "measure ${tag}_$k failed"
        }
        dict set m $k $v
    }
    set pos [expr {[dict get $arc sense] eq "positive_unate"}]
    # supply charge: i(VPWR) is negative while VPWR delivers
    set e_in_r [expr {-[dict get $m q_r] * $vdd * 1e12}]
    set e_in_f [expr {-[dict get $m q_f] * $vdd * 1e12}]
    set eload [expr {$load * $vdd * $vdd}]
    if {$pos} {
        set dr [dict get $m d_in_r]; set df [dict get $m d_in_f]
        set er [expr {$e_in_r - $eload}]; set ef $e_in_f
    } else {
        set dr [dict get $m d_in_f]; set df [dict get $m d_in_r]
        set er [expr {$e_in_f - $eload}]; set ef $e_in_r
    }
    set cin [oxb::input_cap [dict get $m qi_r] [dict get $m qi_f] $vdd]
    return [dict create rise [expr {$dr*1e9}] fall [expr {$df*1e9}] \
        rise_tr [expr {[dict get $m tr_rise]*1e9}] fall_tr [expr {[dict get $m tr_fall]*1e9}] \
        rise_e $er fall_e $ef cin $cin]
}
