# liberty.tcl -- characterize one cell at one corner from its PEX netlist in
# one ngspice session, and write its Liberty cell group.
#   NLDM cell_rise/fall and rise/fall_transition over slew x load, input
#   capacitance, internal power, leakage per input state (total of VPWR and
#   both body pins at zero body bias, gmin 1e-18).
# usage: tclsh liberty.tcl <root> <cell> <corner> <pex.spice> <out.lib> <workdir>
lassign $argv root cell corner pex outlib work
source $root/char/corners.tcl
source $root/char/cellinfo.tcl
source $root/char/spice.tcl
source $root/char/ngrun.tcl
source $root/char/arcs.tcl
source $root/char/libfmt.tcl

set c [oxb::corner $corner]
set vdd [dict get $c vdd]
set info [oxb::verilog_info $root/cells/$cell/$cell.v]
set ins  [dict get $info inputs]
set outs [dict get $info outputs]
file mkdir $work
if {[dict get $info seq]} {
    # flops: char/liberty_seq.tcl (its own deck, same session rule)
    source $root/char/liberty_seq.tcl
    oxb::liberty_seq $root $cell $corner $pex $outlib $work $info
    exit 0
}
set pins [oxb::subckt_pins $pex $cell]
set deck $work/char_$corner.spice
set log  $work/char_$corner.log

# area from the LEF-equivalent boundary: the .mag FIXED_BBOX
set mag [oxb::slurp $root/build/mag/$cell.mag]
regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $mag -> x0 y0 x1 y1
set area [expr {($x1-$x0)*($y1-$y0)*0.005*0.005}]

set arcs [oxb::comb_arcs $info]
set slews [oxb::slew_index]
set loads [oxb::load_index $cell]

# ---------------------------------------------------------------- deck
set d [oxb::lean_header $corner $pex]
append d "XDUT $pins $cell\n"
foreach i $ins { append d "V_$i $i 0 PULSE(0 0 0 1p 1p 1 2)\n" }
foreach o $outs { append d "C_$o $o 0 1f\n" }
append d [oxb::control]
set a 0
foreach arc $arcs {
    set si 0
    foreach s $slews {
        set li 0
        foreach l $loads {
            append d [oxb::arc_point $cell $ins $arc $vdd $s $l "a${a}_${si}_${li}"]
            incr li
        }
        incr si
    }
    incr a
}
# leakage: every input state, DC
set n [llength $ins]
for {set k 0} {$k < (1 << $n)} {incr k} {
    set b 0
    foreach i $ins {
        set v [expr {(($k >> $b) & 1) * $vdd}]
        append d "alter @V_$i\[pulse\] = \[ $v $v 0 1e-12 1e-12 1 2 \]\n"
        incr b
    }
    append d "op\n"
    foreach s {VPWR VNB VPB VGND} {
        append d "let lk${k}_[string tolower $s] = i($s)\nprint lk${k}_[string tolower $s]\n"
    }
}
append d ".endc\n.end\n"
set f [open $deck w]; puts -nonewline $f $d; close $f

# a killed, failing or silent ngspice stops here, by name (char/ngrun.tcl)
set t0 [clock milliseconds]
set out [oxb::ngrun $deck $log]
# the session's seconds, as char/liberty_seq.tcl prints them (tcl/cost.tcl)
puts "ngspice: [expr {([clock milliseconds]-$t0)/1000.0}] s"

# ---------------------------------------------------------------- results
proc val {out name} {
    if {![regexp -nocase -line "^$name\\s*=\\s*(\\S+)" $out -> v]} { error "no value $name in ngspice output" }
    return $v
}
set leak {}
for {set k 0} {$k < (1 << $n)} {incr k} {
    # power delivered by the sources (VGND at 0 V adds nothing)
    set p [expr {-($vdd*[val $out lk${k}_vpwr] + 0.0*[val $out lk${k}_vnb] + $vdd*[val $out lk${k}_vpb])}]
    set when {}
    set b 0
    foreach i $ins { lappend when [expr {(($k >> $b) & 1) ? $i : "!$i"}]; incr b }
    lappend leak [list [join $when &] [expr {$p*1e9}]]
}
set tables {}
set cin {}
set a 0
foreach arc $arcs {
    foreach q {rise fall rise_tr fall_tr rise_e fall_e} { set t($q) {} }
    set si 0
    foreach s $slews {
        foreach q {rise fall rise_tr fall_tr rise_e fall_e} { set row($q) {} }
        set li 0
        foreach l $loads {
            set r [oxb::arc_result $out $arc $vdd $l "a${a}_${si}_${li}"]
            foreach q {rise fall rise_tr fall_tr rise_e fall_e} { lappend row($q) [dict get $r $q] }
            set i [dict get $arc in]
            # input capacitance at a nominal point (slew index 2, load index 2)
            if {$si == 2 && $li == 2} { dict set cin $i [dict get $r cin] }
            incr li
        }
        foreach q {rise fall rise_tr fall_tr rise_e fall_e} { lappend t($q) $row($q) }
        incr si
    }
    lappend tables [dict create arc $arc cell_rise $t(rise) cell_fall $t(fall) \
        rise_transition $t(rise_tr) fall_transition $t(fall_tr) rise_power $t(rise_e) fall_power $t(fall_e)]
    incr a
}

set f [open $outlib.tmp w]
puts -nonewline $f [oxb::lib_comb_cell $cell $area $info $leak $cin $tables $slews $loads]
close $f
file rename -force $outlib.tmp $outlib
