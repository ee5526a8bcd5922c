# liberty_sleep.tcl -- the Liberty at a corner's sleep point (SPEC.md 8.8,
# item view.lib_sleep): what a power tool needs to price the sleeping bank.
#
#   tclsh char/liberty_sleep.tcl cell <root> <corner> <cell> <nominal.lib> <out.lib> <workdir>
#       one cell's group, one ngspice session: the cell's pins, directions,
#       functions and ff group copied from its group in <nominal.lib> (the
#       corner's nominal Liberty), and its leakage per state measured at the
#       sleep point sleep.<corner> (VPWR_sleep, VNB, VPB; read at run time)
#   tclsh char/liberty_sleep.tcl merge <root> <corner> <out.lib> <group.lib>...
#       the library: the header at the sleep point, then every cell's group
#   tclsh char/liberty_sleep.tcl name <corner>
#       the library's name (oxbiasscan__tt_025C_sleep for tt_025C_1v80)
#   tclsh char/liberty_sleep.tcl states <regenerated.lib> <committed.lib>
#       every leakage value (cell, `when` state) that differs by more than
#       lib.leakage_rel_tol between the two, named (check lib_sleep_equal)
#
# No timing, internal power or pin capacitance is characterized at the sleep
# point: the bank does not switch while asleep (clock stopped, inputs held,
# SPEC.md 8.8); the nominal Liberty's values hold at VDD only, so they are
# left out rather than copied.
#
# Leakage: every state of every cell with a device by DC operating point,
# models of the corner (oxb::model_lines: the kit section's transistor and
# diode models only), node 0 at VPWR (bias/leak.tcl oxb::leak::circuits says
# why), ngspice's fallbacks off (oxb::leak::op_options).  States:
#   flops        Q = 0 and Q = 1, clock stopped low, the other inputs at their
#                isolation levels (SPEC.md 8.7, 8.8: CLK 0, SCE 0, DE 0,
#                RESET_B 1, data 0), and for the scan flops the same with
#                SCD = 1: in the bank's scan chain a flop's SCD is its
#                neighbour's Q, so half the sleeping bits see SCD = 1.  Each
#                state is one copy of the flop started from .nodeset values of
#                the state (bias/leak.tcl oxb::leak::copy, switch level); after
#                the op Q and the latch nets are read back (SPEC.md 5.4
#                levels): a copy on the wrong side is an error naming it.
#   combinational every input state, each one copy; the output read back
#                against the cell's Verilog function.
#   tie, decap   one state (the tie's output read back).
#   no device    0 (fill, end caps, the tap: nothing is simulated; their
#                well diodes are not counted: at tt's sleep point 0.04 fW a
#                fill site, 0.09 fW the tap, 1.0 fW an end cap, whose dnwell
#                edge faces out of the array; a flop leaks 10-13 fW).
# Power per state = VPWR I(VPWR) + |VNB| I(VNB) + VPB I(VPB), with the well
# diodes of the cell as it sits in an array (bias/wells.tcl, read at their
# cathodes, oxb::wells::power through oxb::leak::power); nW, the library's
# leakage_power_unit.  cell_leakage_power: the mean of the states
# (oxb::lib_leakage, as in the nominal Liberty).
set here [file dirname [file normalize [info script]]]
source $here/corners.tcl
source $here/cellinfo.tcl
source $here/spice.tcl
source $here/libfmt.tcl
source $here/../bias/wells.tcl
source $here/../bias/leak.tcl

namespace eval oxb::slib {
    # isolation levels of a sleeping flop's inputs (SPEC.md 8.7, 8.8):
    # pattern -> level; SCD is set per state (scd below)
    variable inputs {{^CLK$} 0 {^SCE$} 0 {^DE$} 0 {^(RESET_B|SET_B)$} 1 {^D$} 0}
}

# the sleep point of a corner: dict vdd vnb vpb (spec sleep.<corner>)
proc oxb::slib::point {corner} {
    set id sleep.$corner
    if {[catch {spec::value $id} v]} { error "no sleep point $id in spec/limits.txt (SPEC.md 8.8): $v" }
    set l [split $v ,]
    if {[llength $l] != 3} { error "$id = '$v': not VPWR_sleep,VNB,VPB" }
    foreach x $l { if {![string is double -strict $x]} { error "$id = '$v': '$x' is not a number" } }
    lassign $l vdd vnb vpb
    if {$vdd <= 0} { error "$id = '$v': VPWR_sleep must be above 0 V" }
    return [dict create vdd $vdd vnb $vnb vpb $vpb]
}

# the library's name at the sleep point: oxbiasscan__tt_025C_sleep for
# corner tt_025C_1v80 (the supply of the name replaced by "sleep")
proc oxb::slib::libname {corner} {
    if {![regsub {_[0-9]+v[0-9]+$} $corner _sleep n]} { error "corner '$corner' does not end in its supply (_1v80)" }
    return oxbiasscan__$n
}

# the group of cell in a Liberty text, from its cell line to its closing brace
proc oxb::slib::group {text cell} {
    set i [string first "    cell (\"$cell\") \{" $text]
    if {$i < 0} { error "no group of cell $cell" }
    set depth 0
    for {set j [string first "\{" $text $i]} {$j < [string length $text]} {incr j} {
        switch -- [string index $text $j] { "\{" { incr depth } "\}" { if {[incr depth -1] == 0} break } }
    }
    if {$depth != 0} { error "the group of cell $cell is not closed" }
    return [string range $text $i $j]
}

# The nominal group with what holds at VDD only left out: leakage, timing
# and internal power groups, capacitances, pulse widths.  What stays: area,
# pg_pins, is_clock_cell, the ff group, every pin with its direction,
# function, clock flag and related power pins.  Returns the lines before the
# first pg_pin (cell line, area) and the rest, without the closing brace.
proc oxb::slib::strip {group cell} {
    set head {}; set body {}; set skip 0; set seen_pg 0
    foreach l [split $group \n] {
        if {$skip} {
            incr skip [expr {[regexp -all {\{} $l] - [regexp -all {\}} $l]}]
            continue
        }
        if {[regexp {^\s*(timing|internal_power) \(\) \{} $l]} {
            set skip [expr {[regexp -all {\{} $l] - [regexp -all {\}} $l]}]
            continue
        }
        if {[regexp {^\s*leakage_power \(\) \{.*\}\s*$} $l]} continue
        if {[regexp {^\s*(cell_leakage_power|capacitance|rise_capacitance|fall_capacitance|max_capacitance|max_transition|min_pulse_width_high|min_pulse_width_low) :} $l]} continue
        if {[regexp {^\s*pg_pin } $l]} { set seen_pg 1 }
        if {$seen_pg} { lappend body $l } else { lappend head $l }
    }
    if {!$seen_pg} { error "$cell: no pg_pin in its nominal group" }
    # the closing brace of the cell
    if {[string trim [lindex $body end]] ne "\}"} { error "$cell: its nominal group does not end with a brace" }
    set body [lrange $body 0 end-1]
    set t [join [concat $head $body] \n]
    foreach w {values index_1 related_pin timing_type} {
        if {[string first $w $t] >= 0} { error "$cell: '$w' left in the group after stripping (its nominal group has a form not known here)" }
    }
    return [list [join $head \n] [join $body \n]]
}

# the deck head: the corner's models (lean), the netlist, node 0 at VPWR:
# the substrate and the level-0 inputs at -vdd (bias/leak.tcl's convention)
proc oxb::slib::deck_head {corner netlist vdd} {
    set c [oxb::corner $corner]
    set d [oxb::deck_header $corner $netlist]
    set lib $::env(PDK_ROOT)/$::env(PDK)/libs.tech/combined/sky130.lib.spice
    set old ".lib $lib [dict get $c lib]\n"
    if {[string first $old $d] < 0} { error "oxb::deck_header no longer includes the models as '.lib <kit> <section>'" }
    set d [string map [list $old [oxb::model_lines [dict get $c lib]]] $d]
    set n [regsub "VPWR VPWR 0 \[^\n\]*\nVGND VGND 0 0\nVNB VNB 0 0\nVPB VPB 0 \[^\n\]*\nVSUBS VSUBS 0 0\n" $d \
        "* node 0 is VPWR: the substrate and the input level 0 at -VPWR_sleep\nVSUBS VSUBS 0 [expr {-$vdd}]\nVLV0 lv0 0 [expr {-$vdd}]\nVLV1 lv1 0 0\n" d]
    if {$n != 1} { error "oxb::deck_header no longer ends with the VPWR VGND VNB VPB VSUBS sources this bench replaces" }
    return $d
}

# One copy of a combinational (or tie, or decap) cell with the inputs of
# values (pin -> 0/1) on the shared levels, its own supplies named as
# oxb::leak::copy names them (so that oxb::leak::op_lines, point and power
# read it), its well diodes, and its outputs read back at the levels the
# Verilog function gives.  Returns the copy dict.
proc oxb::slib::comb_copy {dut info values tag vdd} {
    set pins [oxb::subckt_pins [dict get $dut file] [dict get $dut sub]]
    set checks {}
    set map {}
    foreach p $pins {
        switch -- $p {
            VPWR { dict set map $p ${tag}_pwr } VGND { dict set map $p ${tag}_gnd }
            VNB  { dict set map $p ${tag}_nbc } VPB  { dict set map $p ${tag}_pb }
            default {
                if {[dict exists $values $p]} {
                    dict set map $p lv[dict get $values $p]
                } elseif {$p in [dict get $info outputs]} {
                    set node [string tolower ${tag}_$p]
                    dict set map $p $node
                    lappend checks [list $p $node [oxb::veval [dict get $info assigns $p] $values]]
                } else { error "[dict get $dut dut]: pin $p is neither an input nor an output of its Verilog model" }
            }
        }
    }
    set d "* [dict get $dut dut], inputs [expr {[dict size $values] ? $values : {none}}]\n"
    append d "V${tag}_pwr ${tag}_pwr 0 0\nV${tag}_gnd ${tag}_gnd 0 [expr {-$vdd}]\nV${tag}_nb ${tag}_nb 0 [expr {-$vdd}]\nV${tag}_pb ${tag}_pb 0 0\n"
    append d "V${tag}_inb ${tag}_nb ${tag}_nbc 0\n"
    append d "X$tag [lmap p $pins {dict get $map $p}] [dict get $dut sub]\n"
    set g [dict get $dut wells]
    append d [oxb::wells::spice $tag $g VSUBS ${tag}_nb ${tag}_pb]
    set sense [oxb::wells::sources $tag $g]
    foreach k {dn pw} { if {![dict exists $sense $k]} { error "[dict get $dut dut]: no $k well diode (bias/wells.tcl)" } }
    return [dict create tag $tag deck $d checks $checks sense $sense model oxb_pex]
}

# the when string of a state: pins in order, value 1 -> pin, 0 -> !pin
proc oxb::slib::when {pins values} {
    return [join [lmap p $pins {expr {[dict get $values $p] ? $p : "!$p"}}] &]
}

# The leakage states of a cell, measured: list of {when nW detail}, and the
# log lines.  A cell with no device: {{"" 0 "no device"}}.
proc oxb::slib::measure {root corner cell work} {
    set pt [oxb::slib::point $corner]
    dict with pt {}
    set pex $root/build/ext/$cell/pex.spice
    set info [oxb::verilog_info $root/cells/$cell/$cell.v]
    set ins [dict get $info inputs]
    set ckt [oxb::leak::netlist $pex $cell]
    if {![llength [dict get $ckt devs]]} {
        return [list [list "" 0.0 "no device: nothing simulated"]]
    }
    set dut [dict create dut $cell model oxb_pex file $pex sub $cell kind flop \
        wells [oxb::wells::geometry $cell [list $root/build/mag] array]]
    set copies {}
    set states {}
    if {[dict get $info seq]} {
        set outs [dict get $info outputs]
        if {$outs ne "Q"} { error "$cell: a flop whose outputs are '$outs', not Q: no state rule here" }
        variable inputs
        set scds [expr {"SCD" in $ins ? {0 1} : {0}}]
        foreach scd $scds {
            foreach q {0 1} {
                set tag s${scd}q$q
                set opts [dict create inputs [concat [list {^SCD$} $scd] $inputs]]
                set cp [oxb::leak::copy $dut $q $tag $vdd {} $opts]
                dict set cp model oxb_pex
                lappend copies $cp
                # the state's levels, for its when string (the same rule)
                set vals {}
                foreach p $ins {
                    foreach {re l} [dict get $opts inputs] { if {[regexp $re $p]} { dict set vals $p $l; break } }
                }
                dict set vals Q $q
                lappend states [list [oxb::slib::when [concat $ins Q] $vals] "Q=$q SCD=$scd"]
            }
        }
    } else {
        set n [llength $ins]
        for {set k 0} {$k < (1 << $n)} {incr k} {
            set vals {}
            set b 0
            foreach p $ins { dict set vals $p [expr {($k >> $b) & 1}]; incr b }
            lappend copies [oxb::slib::comb_copy $dut $info $vals c$k $vdd]
            lappend states [list [expr {$n ? [oxb::slib::when $ins $vals] : ""}] [expr {$n ? $vals : "one state"}]]
        }
    }
    # one session: every copy in one circuit, one op at the sleep bias
    file mkdir $work
    set d [oxb::slib::deck_head $corner $pex $vdd]
    foreach cp $copies { append d [dict get $cp deck] }
    append d [oxb::control] "set numdgt=10\n" [oxb::leak::op_options 1]
    append d [oxb::leak::op_lines 0 $vdd $copies $vnb $vpb]
    append d ".endc\n.end\n"
    set f $work/sleep_$corner.spice
    set h [open $f w]; puts -nonewline $h $d; close $h
    set vals [oxb::leak::run $f $work/sleep_$corner.log]
    set out {}
    foreach cp $copies st $states {
        lassign $st when what
        if {[catch {oxb::leak::point $vals 0 $cp $vdd} p]} { error "$cell $what: not solved: $p" }
        if {[llength [dict get $p bad]]} { error "$cell $what: state not held at the sleep point: [join [dict get $p bad] {, }]" }
        lassign [oxb::leak::power $p $vdd $vnb $vpb] pw pwo
        set detail [format "I(VPWR) %.6g A, I(VNB) %.6g A, I(VPB) %.6g A, wells dn %.6g A pw %.6g A; %.6g W (without the wells %.6g W); read back: %s" \
            [dict get $p ip] [dict get $p in] [dict get $p ib] [dict get $p ips] [dict get $p ipw] $pw $pwo \
            [expr {[llength [dict get $cp checks]] ? [join [lmap c [dict get $cp checks] {string cat [lindex $c 0] = [lindex $c 2]}] {, }] : "nothing (no output)"}]]
        lappend out [list $when [expr {$pw*1e9}] "$what: $detail"]
    }
    return $out
}

proc oxb::slib::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# the header of the library at the sleep point
proc oxb::slib::header {corner} {
    set c [oxb::corner $corner]
    set pt [oxb::slib::point $corner]
    dict with pt {}
    set name [oxb::slib::libname $corner]
    set oc [string range $name [string length oxbiasscan__] end]
    set h "/* oxbiasscan standard cells at the sleep point of corner $corner (SPEC.md 8.8):
 * [dict get $c lib] models, [dict get $c temp] C, VPWR = VPWR_sleep = $vdd V, VNB = $vnb V, VPB = $vpb V
 * (spec sleep.$corner), VGND = 0 V.  Leakage only: char/liberty_sleep.tcl,
 * one ngspice session per cell on its Magic-extracted netlist (R and C),
 * models libs.tech/combined/sky130.lib.spice.  No timing, internal power or
 * pin capacitance is characterized here: the bank does not switch while
 * asleep; pins, directions, functions and ff groups are those of
 * oxbiasscan__$corner.
 * Leakage per state by DC operating point, gmin 1e-18: total power
 * VPWR I(VPWR) + |VNB| I(VNB) + VPB I(VPB) with the well diodes of the cell
 * as it sits in an array (dnwell to substrate, pwell to dnwell; bias/wells.tcl).
 * Flops: Q = 0 and Q = 1, clock stopped low, inputs at their isolation
 * levels (SCE 0, DE 0, RESET_B 1, data 0), and the scan flops with SCD = 1
 * too (a neighbour's Q in the scan chain); each state started from .nodeset
 * values of that state and Q and the latch nets read back after the op.
 * Combinational cells: every input state, the output read back.  Cells with
 * no device (fill, end caps, tap): 0, their well diodes not counted.
 * cell_leakage_power: mean of the states. */
"
    append h [oxb::lib_units $name $oc [dict get $c temp] $vdd $vpb $vnb]
    append h "    default_cell_leakage_power : 0;
    default_leakage_power_density : 0;
"
    return $h
}

# every cell's leakage in a Liberty text: dict cell -> dict state -> value,
# a state its `when` ("cell_leakage_power" for that attribute)
proc oxb::slib::leakages {text} {
    set out {}; set cell ""
    foreach l [split $text \n] {
        if {[regexp {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} $l -> cell]} { dict set out $cell {}; continue }
        if {$cell eq ""} continue
        if {[regexp {leakage_power\s*\(\s*\)\s*\{\s*when\s*:\s*"([^"]*)"\s*;\s*value\s*:\s*([^;\s]+)\s*;} $l -> w v]} { dict set out $cell $w $v }
        if {[regexp {^\s*cell_leakage_power\s*:\s*([^;\s]+)\s*;} $l -> v]} { dict set out $cell cell_leakage_power $v }
    }
    return $out
}
# the leakage values of two Liberty texts that differ by more than
# lib.leakage_rel_tol (SPEC.md 5.6) of the larger, as tcl/viewcmp.tcl judges
# them, each naming cell and state (lib_sleep_equal's FAIL line: viewcmp
# names the cell only); a state in one text only is a difference too
proc oxb::slib::leak_diffs {new old} {
    set tol [spec::value lib.leakage_rel_tol]
    set a [oxb::slib::leakages $new]; set b [oxb::slib::leakages $old]
    set out {}
    foreach cell [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        set sa [expr {[dict exists $a $cell] ? [dict get $a $cell] : {}}]
        set sb [expr {[dict exists $b $cell] ? [dict get $b $cell] : {}}]
        foreach st [lsort -unique [concat [dict keys $sa] [dict keys $sb]]] {
            set what [expr {$st eq "cell_leakage_power" ? "$cell cell_leakage_power" : "$cell when \"$st\""}]
            if {![dict exists $sa $st]} { lappend out "$what: only in the committed file"; continue }
            if {![dict exists $sb $st]} { lappend out "$what: only in the regenerated file"; continue }
            set x [dict get $sa $st]; set y [dict get $sb $st]
            if {![string is double -strict $x] || ![string is double -strict $y]} {
                if {$x ne $y} { lappend out "$what: committed '$y', regenerated '$x'" }
                continue
            }
            set m [expr {max(abs($x), abs($y))}]
            set d [expr {abs($x - $y)}]
            if {$d <= max($tol*$m, 1e-9)} continue
            lappend out [format "%s: committed %s nW, regenerated %s nW, %.3g apart, %.3g %% of the larger (lib.leakage_rel_tol %g %%, %s)" \
                $what $y $x $d [expr {100.0*$d/$m}] [expr {100*$tol}] [spec::section lib.leakage_rel_tol]]
        }
    }
    return $out
}

# ---------------------------------------------------------------- main
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {$mode eq "name" && [llength $argv] == 2} {
        if {[catch {oxb::slib::libname [lindex $argv 1]} n]} { puts stderr $n; exit 1 }
        puts $n
        exit 0
    }
    if {$mode eq "cell" && [llength $argv] == 7} {
        lassign [lrange $argv 1 end] root corner cell nominal outlib work
        set root [file normalize $root]
        set oxb::leak::root $root
        set oxb::leak::hi_frac [spec::value func.high_level]
        set oxb::leak::lo_frac [spec::value func.low_level]
        if {[catch {
            oxb::corner $corner
            if {![file isdirectory $root/cells/$cell]} { error "unknown cell '$cell' (no cells/$cell)" }
            if {![file exists $nominal]} { error "no nominal Liberty $nominal" }
            lassign [oxb::slib::strip [oxb::slib::group [oxb::slib::slurp $nominal] $cell] $cell] head body
            set t0 [clock milliseconds]
            set leak [oxb::slib::measure $root $corner $cell $work]
            set secs [expr {([clock milliseconds] - $t0)/1000.0}]
        } err]} {
            puts "FAIL $cell at the sleep point of $corner: $err"; exit 1
        }
        foreach l $leak { puts "state [expr {[lindex $l 0] eq "" ? "-" : [lindex $l 0]}]: [oxb::num [lindex $l 1]] nW; [lindex $l 2]" }
        set t "$head\n"
        append t [oxb::lib_leakage [lmap l $leak {lrange $l 0 1}]]
        append t "$body\n    \}\n"
        set h [open $outlib.tmp w]; puts -nonewline $h $t; close $h
        file rename -force $outlib.tmp $outlib
        puts "PASS $cell: [llength $leak] leakage states at the sleep point of $corner ([format %.1f $secs] s)"
        exit 0
    }
    if {$mode eq "merge" && [llength $argv] >= 4} {
        lassign [lrange $argv 1 3] root corner out
        set frags [lrange $argv 4 end]
        if {[catch {
            oxb::corner $corner
            set t [oxb::slib::header $corner]
            foreach f $frags { append t [oxb::slib::slurp $f] }
            append t "\}\n"
        } err]} { puts "FAIL merge: $err"; exit 1 }
        set h [open $out.tmp w]; puts -nonewline $h $t; close $h
        file rename -force $out.tmp $out
        exit 0
    }
    if {$mode eq "states" && [llength $argv] == 3} {
        lassign [lrange $argv 1 end] new old
        if {[catch {
            set d [oxb::slib::leak_diffs [oxb::slib::slurp $new] [oxb::slib::slurp $old]]
        } err]} { puts "FAIL states: $err"; exit 1 }
        if {![llength $d]} { puts "every state's leakage within lib.leakage_rel_tol"; exit 0 }
        puts "leakage of [llength $d] state(s) differ: [join $d {; }]"
        exit 1
    }
    puts stderr "usage: tclsh char/liberty_sleep.tcl cell <root> <corner> <cell> <nominal.lib> <out.lib> <workdir>\n       tclsh char/liberty_sleep.tcl merge <root> <corner> <out.lib> <group.lib>...\n       tclsh char/liberty_sleep.tcl name <corner>\n       tclsh char/liberty_sleep.tcl states <regenerated.lib> <committed.lib>"
    exit 2
}
