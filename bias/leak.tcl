# leak.tcl -- the static half of the offset sweep (SPEC.md 8.5) and the data
# of the leakage gates (SPEC.md 8.6): standby currents of every flop of ours
# (PEX), the 4-bit slice (PEX) and the kit's sdfxtp_1 / edfxtp_1 (their own
# layouts extracted by the same flow, and their SPICE) by DC operating point,
# with the stored state confirmed after every point.
#
#   tclsh bias/leak.tcl <root> <corner> <outfile>
#       one ngspice session at <corner> (SPEC.md 4.1 or 4.3) holding every
#       DUT twice (stored state 0 and 1), each copy with its own VPWR, VGND,
#       VNB and VPB sources: a circuit of every DUT's state-0 copy, then one
#       of the state-1 copies, loaded in turn (oxb::leak::circuits says why);
#       one `op` per offset of bias.sweep_offsets.  Writes <outfile> (one
#       `dut ...` line per DUT/state/offset) and <outfile minus .txt>.md (a
#       summary) only when every DUT/state/offset was solved with its state
#       held; else prints FAIL ... and exits 1.  Work files beside it, in
#       <outfile minus .txt>/.
#   tclsh bias/leak.tcl -monotonic <root> <corner> <leak file>
#       the gate leak_monotonic_<corner> (oxb::leak::monotonic)
#   tclsh bias/leak.tcl -flops <root>
#       every flop of ours (mk/bias_leak.mk)
#   source bias/leak.tcl
#       the procs only (bias/plane.tcl, tests/leak_unit.tcl, tcl/figures.tcl,
#       tests/cases/damage/bias_leak.tcl)
#
# Why operating points.  char/compare_seq.tcl holds a stored bit in a long
# Gear transient because a DC operating point started from nothing falls into
# either state.  Here the state is chosen instead: a switch-level evaluation of
# the DUT's own netlist (the supplies and held inputs fixed, then one storage
# net forced and released) gives the value of every net in the wanted state;
# those values (of the nets that drive a gate, and of Q) are `.nodeset`s of
# the copy, so every `op` starts, afresh, in that state; after every op Q and
# the latch nets are read back, and a net on the wrong side is a failure
# naming DUT, state and offset.  An op must converge by Newton from there:
# ngspice's fallbacks (gmin and source stepping, transient op) start from
# nothing, are switched off, and an op that took one fails
# (oxb::leak::op_options).  The first offset is solved again after the last:
# the two must agree (an op does not follow the previous one).  Node 0 of
# the decks is the VPWR rail (oxb::leak::circuits says why).
#
# Conditions (SPEC.md 8.5): clock stopped low, D = Q, every other input at the
# level under which Q holds (oxb::cmpseq_hold of char/compare_seq.tcl: SCE 0,
# SCD 0, DE 1, RESET_B 1); the slice: CLK 0, SCE 0, WE 1, D0..D3 = SI = the
# state, RET (a feed-through) at 0 V; state all0 (Q0..Q3 = 0) and all1.  Our
# DUTs: VNB = -off, VPB = VDD + off, with the well diodes of bias/wells.tcl
# (dnwell to substrate, pwell to dnwell; a flop as it sits in an array, the
# slice as it sits tiled in the bank, also "array").  The kit's cells: VNB is
# the p-substrate and stays at 0 V, only VPB moves; no well diode.
# Signs: I(VPWR) and I(VPB) flow into the DUT, I(VNB) out of it; standby =
# VDD I(VPWR) + |VNB| I(VNB) + VPB I(VPB) (VGND and the substrate are at 0 V),
# with the diodes; "nowells" leaves their currents out (same operating point:
# the diodes hang on source-driven nodes only).
# oxb::ngrun, the judge of a bench's ngspice run
source [file join [file dirname [file normalize [info script]]] .. char ngrun.tcl]
namespace eval oxb::leak {
    # a stored level read back: a logic 1 at least this part of VDD, a 0 at
    # most (the function bench's levels, SPEC.md 5.4 func.high_level/low_level)
    variable hi_frac ""
    variable lo_frac ""
    # the first offset solved again after the last must agree within this
    # (relative, on every current; ngspice's reltol is 1e-4)
    variable fresh_rel 1e-3
}

# ---------------------------------------------------------------- netlist
# the transistors of subcircuit <name> in <file>, nets joined through its
# resistors (a PEX net is a resistor network): dict
#   pins  {pin ...}
#   devs  {{n|p d g s} ...}    (nets, not nodes)
#   nodes net -> {node ...}    (every node of the net, sorted)
proc oxb::leak::netlist {file name} {
    set h [open $file]; set t [read $h]; close $h
    regsub -all {\n\+} $t " " t
    set in 0; set pins ""; set devs {}; set res {}
    foreach l [split $t \n] {
        set l [string trim $l]
        if {!$in} {
            if {[regexp -nocase "^\\.subckt\\s+[string map {. \\.} $name]\\s+(.*)$" $l -> p]} { set in 1; set pins $p }
            continue
        }
        if {[regexp -nocase {^\.ends} $l]} { set in 2; break }
        if {$l eq "" || [string index $l 0] eq "*"} continue
        switch -- [string toupper [string index $l 0]] {
            X {
                set tk [regexp -all -inline {\S+} $l]
                set m [lindex $tk 5]
                if {[regexp {^sky130_fd_pr__(special_)?nfet_} $m]} { set ty n
                } elseif {[regexp {^sky130_fd_pr__pfet_} $m]} { set ty p
                } else { error "$file, $name: '[lindex $tk 0]' is a $m, not an nfet or pfet (a flat netlist is expected)" }
                lappend devs [list $ty {*}[lrange $tk 1 3]]
            }
            R { lappend res [lrange [regexp -all -inline {\S+} $l] 1 2] }
            C {}
            default { error "$file, $name: unexpected element: $l" }
        }
    }
    if {$in != 2} { error "no complete .subckt $name in $file" }
    # union-find over the resistor networks
    array set up {}
    foreach r $res {
        lassign $r a b
        foreach x [list $a $b] { if {![info exists up($x)]} { set up($x) $x } }
        set ra [oxb::leak::root up $a]; set rb [oxb::leak::root up $b]
        if {$ra ne $rb} { set up($ra) $rb }
    }
    set all {}
    foreach d $devs { foreach x [lrange $d 1 3] { dict set all $x 1 } }
    foreach p $pins { dict set all $p 1 }
    foreach r $res { foreach x $r { dict set all $x 1 } }
    set members {}
    foreach x [dict keys $all] { dict lappend members [oxb::leak::root up $x] $x }
    # a net is named by its pin, else by its nodes' common stem (a_36_528.t3
    # -> a_36_528), else by its first node
    set name_of {}; set nodes {}
    dict for {r ms} $members {
        set ms [lsort $ms]
        set nm ""
        foreach p $pins { if {$p in $ms} { set nm $p; break } }
        if {$nm eq ""} {
            set stems [lsort -unique [lmap m $ms {lindex [split $m .] 0}]]
            set nm [expr {[llength $stems] == 1 ? [lindex $stems 0] : [lindex $ms 0]}]
        }
        if {[dict exists $nodes $nm]} { error "$file, $name: two nets named $nm" }
        dict set nodes $nm $ms
        foreach m $ms { dict set name_of $m $nm }
    }
    set ndevs [lmap d $devs {list [lindex $d 0] {*}[lmap x [lrange $d 1 3] {dict get $name_of $x}]}]
    return [dict create pins $pins devs $ndevs nodes $nodes]
}
proc oxb::leak::root {arr x} {
    upvar $arr up
    while {[info exists up($x)] && $up($x) ne $x} { set x $up($x) }
    return $x
}
# the node of a net that a bench names (.nodeset, print): the pin, else its
# first node
proc oxb::leak::node_of {ckt net} {
    if {$net in [dict get $ckt pins]} { return $net }
    return [lindex [dict get $ckt nodes $net] 0]
}

# ---------------------------------------------------------------- switch level
# Values (0, 1, X) of every net of ckt with the nets of fixed (net -> 0/1)
# held and the nets of held (net -> 0/1) stored as charge until something
# drives them.  A device conducts when its gate is at its on level (nfet 1,
# pfet 0), may conduct when its gate is X.  A net joined by conducting
# devices to a fixed 1 and by no possibly conducting path to a fixed 0 is 1
# (and the other way round); reached by neither it keeps its stored value;
# else X.  Paths do not run through fixed nets.  Returns net -> value.
proc oxb::leak::evaluate {ckt fixed held} {
    set nets [dict keys [dict get $ckt nodes]]
    set val {}
    foreach n $nets { dict set val $n X }
    set val [dict merge $val $held $fixed]
    for {set it 0} {$it < 4*[llength $nets] + 10} {incr it} {
        set reach [oxb::leak::reach $ckt $fixed $val]
        set changed 0
        set new $val
        foreach n $nets {
            if {[dict exists $fixed $n]} continue
            set s1 [dict exists $reach sure,1 $n]; set m1 [dict exists $reach maybe,1 $n]
            set s0 [dict exists $reach sure,0 $n]; set m0 [dict exists $reach maybe,0 $n]
            if {$s1 && !$m0} { set v 1 } elseif {$s0 && !$m1} { set v 0 } elseif {!$m0 && !$m1} { set v [dict get $val $n] } else { set v X }
            if {$v ne [dict get $val $n]} { dict set new $n $v; set changed 1 }
        }
        set val $new
        if {!$changed} { return $val }
    }
    error "switch-level evaluation does not settle"
}
# the nets each fixed level reaches under the net values val: through
# conducting devices (sure,<level>) and through possibly conducting ones
# (maybe,<level>); paths do not run through fixed nets.  A dict of dicts.
proc oxb::leak::reach {ckt fixed val} {
    set on {}; set may {}
    foreach d [dict get $ckt devs] {
        lassign $d ty dn g s
        set gv [dict get $val $g]
        set c [expr {$gv eq "X" ? "X" : ($ty eq "n" ? ($gv == 1) : ($gv == 0))}]
        if {$c eq 0} continue
        dict lappend may $dn $s; dict lappend may $s $dn
        if {$c eq 1} { dict lappend on $dn $s; dict lappend on $s $dn }
    }
    set out {}
    foreach lv {0 1} {
        foreach kind {sure maybe} {
            set adj [expr {$kind eq "sure" ? $on : $may}]
            set seen [dict create]
            set front {}
            dict for {n v} $fixed { if {$v == $lv} { lappend front $n } }
            while {[llength $front]} {
                set next {}
                foreach n $front {
                    if {![dict exists $adj $n]} continue
                    foreach m [dict get $adj $n] {
                        if {[dict exists $fixed $m] || [dict exists $seen $m]} continue
                        dict set seen $m 1; lappend next $m
                    }
                }
                set front $next
            }
            dict set out $kind,$lv $seen
        }
    }
    return $out
}

# The net values of ckt holding a state: fixed (net -> 0/1) are the supplies
# and inputs, want (output net -> 0/1) the stored bits.  Nets left X by the
# inputs alone are the storage; one of them is forced to 0 or 1, the rest
# evaluated, then it is released: a loop that keeps it where it was forced is a
# latch holding it.  Forcings are added until every output of want has its
# value.  Returns dict values (net -> 0/1/X) latch {nets X before, 0/1 after}.
proc oxb::leak::state {ckt fixed want} {
    set base [oxb::leak::evaluate $ckt $fixed {}]
    dict for {o v} $want {
        if {[dict get $base $o] ne "X" && [dict get $base $o] != $v} { error "output $o is [dict get $base $o] by the inputs alone, not $v" }
    }
    set cands [lsort [lmap n [dict keys $base] {expr {[dict get $base $n] eq "X" ? $n : [continue]}}]]
    set held {}
    set cur $base
    while 1 {
        set done 0; set wrong 0
        dict for {o v} $want {
            set x [dict get $cur $o]
            if {$x eq "X"} continue
            if {$x != $v} { incr wrong } else { incr done }
        }
        if {$wrong} { error "internal: a held output is wrong" }
        if {$done == [dict size $want]} break
        set found 0
        foreach n $cands {
            if {[dict get $cur $n] ne "X"} continue
            foreach v {0 1} {
                set f [dict merge $fixed $held [dict create $n $v]]
                set forced [dict filter [oxb::leak::evaluate $ckt $f {}] script {k x} {expr {$x ne "X"}}]
                set free [oxb::leak::evaluate $ckt $fixed $forced]
                # the forced net and every earlier one must keep their values,
                # the forced one driven to it through conducting devices (a
                # floating node that only keeps its charge is no latch: an
                # operating point does not remember it)
                set ok [expr {[dict get $free $n] eq $v}]
                if {$ok && ![dict exists [oxb::leak::reach $ckt $fixed $free] sure,$v $n]} { set ok 0 }
                dict for {hn hv} $held { if {[dict get $free $hn] ne $hv} { set ok 0 } }
                set gain 0
                dict for {o w} $want {
                    set x [dict get $free $o]
                    if {$x eq "X"} continue
                    if {$x != $w} { set ok 0 } elseif {[dict get $cur $o] eq "X"} { incr gain }
                }
                if {$ok && $gain} { dict set held $n $v; set cur $free; set found 1; break }
            }
            if {$found} break
        }
        if {!$found} { error "no storage net holds [join [lmap {o v} $want {string cat $o = $v}] {, }]" }
    }
    set latch {}
    foreach n $cands { if {[dict get $cur $n] ne "X"} { lappend latch $n } }
    return [dict create values $cur latch $latch]
}

# ---------------------------------------------------------------- results
# A leak file: list of dicts, one per `dut` line (keys as in the line, the
# pA/pW names kept); an unparsable line is an error.
proc oxb::leak::parse {text} {
    set recs {}
    set keys {dut model corner state offset vnb vpb i_vpwr_pA i_vnb_pA i_vpb_pA i_wells_pA standby_pW standby_nowells_pW}
    foreach l [split $text \n] {
        if {![string match "dut *" $l]} continue
        set tk [regexp -all -inline {\S+} $l]
        if {[llength $tk] != 2*[llength $keys]} { error "not a dut line of [llength $keys] fields: $l" }
        set r {}
        foreach {k v} $tk want $keys {
            if {$k ne $want} { error "field $want expected, not $k: $l" }
            if {$k ni {dut model corner state} && ![string is double -strict $v]} { error "$k is not a number: $l" }
            dict set r $k $v
        }
        lappend recs $r
    }
    return $recs
}
# series key -> list of {offset value} sorted by offset, from records whose
# field key is the value; sel filters (a script on record r returning 0/1)
proc oxb::leak::series {recs field {sel {expr 1}}} {
    set out {}
    foreach r $recs {
        if {![apply [list r $sel] $r]} continue
        dict lappend out "[dict get $r dut] [dict get $r model] [dict get $r corner] [dict get $r state]" [list [dict get $r offset] [dict get $r $field]]
    }
    dict for {k v} $out { dict set out $k [lsort -real -index 0 $v] }
    return $out
}
# the values of a series at the offsets given (each must be there once)
proc oxb::leak::at {pts offsets} {
    set out {}
    foreach o $offsets {
        set hit [lmap p $pts {expr {abs([lindex $p 0] - $o) < 1e-9 ? $p : [continue]}}]
        if {[llength $hit] != 1} { error "[llength $hit] points at offset $o" }
        lappend out [lindex $hit 0 1]
    }
    return $out
}
# The steps of a series (values at increasing offsets) that do not fall: a
# list of {index from to}, step k going from value k to value k+1.  A value
# equal to the one before counts too: the gate asks for a fall at every step.
proc oxb::leak::rises {vals} {
    set out {}
    for {set k 0} {$k+1 < [llength $vals]} {incr k} {
        set a [lindex $vals $k]; set b [lindex $vals $k+1]
        if {$b >= $a} { lappend out [list $k $a $b] }
    }
    return $out
}
# the step with the smallest fall (b - a most negative is the largest fall):
# {index from to}, or "" when there is no step
proc oxb::leak::least_fall {vals} {
    set best ""
    for {set k 0} {$k+1 < [llength $vals]} {incr k} {
        set a [lindex $vals $k]; set b [lindex $vals $k+1]
        if {$best eq "" || $b - $a > [lindex $best 2] - [lindex $best 1]} { set best [list $k $a $b] }
    }
    return $best
}
# the item with the lowest key among {key item...} lists (the first of equal
# keys); "" for none
proc oxb::leak::lowest {items} {
    set best ""
    foreach it $items { if {$best eq "" || [lindex $it 0] < [lindex $best 0]} { set best $it } }
    return $best
}

# ---------------------------------------------------------------- the bench
# the levels under which a flop holds Q (D aside): char/compare_seq.tcl's
# oxb::cmpseq_hold, read from that file so that both benches hold alike
proc oxb::leak::hold_levels {root} {
    set h [open $root/char/compare_seq.tcl]; set t [read $h]; close $h
    if {![regexp -line {^set oxb::cmpseq_hold \{([^\}]*)\}} $t -> l] || [llength $l] % 2} {
        error "no 'set oxb::cmpseq_hold {...}' line in char/compare_seq.tcl"
    }
    return $l
}
# the kit's flops of SPEC.md 8.5
proc oxb::leak::kit_cells {} { return {sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__edfxtp_1} }
# every flop of ours: the cells whose Verilog model has an `always` block
proc oxb::leak::our_flops {root} {
    set out {}
    foreach d [lsort [glob -directory $root/cells -type d oxb__*]] {
        set c [file tail $d]
        set h [open $d/$c.v]; set t [read $h]; close $h
        regsub -all {//[^\n]*} $t "" t
        if {[regexp {\malways\s*@} $t]} { lappend out $c }
    }
    if {![llength $out]} { error "no flop in $root/cells" }
    return $out
}
# The DUTs: list of dicts
#   dut     the name reported (the subcircuit's own)   model  oxb_pex kit_pex kit_spice
#   file    the netlist the deck includes              sub    its subcircuit in the deck
#   kind    flop or slice                              wells  geometry dict, or "" (kit)
# A kit PEX netlist defines the same subcircuit name as the kit's SPICE: the
# deck includes a copy renamed <name>__kpex (written under work/).
proc oxb::leak::duts {root work {which all}} {
    set b $root/build
    set out {}
    foreach c [oxb::leak::our_flops $root] {
        lappend out [dict create dut $c model oxb_pex file $b/ext/$c/pex.spice sub $c kind flop \
            wells [oxb::wells::geometry $c [list $b/mag] array]]
    }
    if {$which eq "all"} {
        lappend out [dict create dut oxb_cfg_tile_flat model oxb_pex file $b/macro/pex/oxb_cfg_tile.pex.spice \
            sub oxb_cfg_tile_flat kind slice wells [oxb::wells::geometry oxb_cfg_tile [list $b/macro/mag $b/mag] array]]
    }
    set kit $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    foreach c [oxb::leak::kit_cells] {
        set src $b/kitext/$c/pex.spice
        set h [open $src]; set t [read $h]; close $h
        if {[regsub -all -line "^(\\.subckt\\s+)${c}(\\s)" $t "\\1${c}__kpex\\2" t] != 1} { error "$src: not one .subckt $c" }
        file mkdir $work
        set h [open $work/${c}__kpex.spice w]; puts -nonewline $h $t; close $h
        lappend out [dict create dut $c model kit_pex file $work/${c}__kpex.spice sub ${c}__kpex kind flop wells ""]
        if {$which eq "all"} {
            lappend out [dict create dut $c model kit_spice file $kit sub $c kind flop wells ""]
        }
    }
    return $out
}

# One copy of a DUT holding a state, with its own supplies: dict
#   tag deck text: its sources, instance, well diodes and .nodeset line
#   pins (pin -> node), checks {{label node level} ...} read back after
#   each op, outs (pin list of the stored bits), state name
# level 0/1: the net's value in the state; node: the ngspice vector name.
#
# opts (the sleep benches, bias/sleep.tcl and bias/retention.tcl):
#   inputs {regexp level ...}: every input pin's level from the first
#          pattern it matches (0, 1, q: the held bit, nq: its complement;
#          out: an output of a cell that stores nothing), instead of the
#          hold levels above
#   rails  {gnd G nb N pb P}: the copy's VGND, VNB, VPB sources are 0 V
#          from the shared nodes G, N, P (one `alter` moves every copy)
proc oxb::leak::copy {dut q tag vdd holds {opts {}}} {
    set ckt [oxb::leak::netlist [dict get $dut file] [dict get $dut sub]]
    set pins [dict get $ckt pins]
    set fixed [dict create VPWR 1 VGND 0]
    if {[dict exists $opts inputs]} {
        set want {}
        foreach p $pins {
            if {$p in {VPWR VGND VNB VPB}} continue
            if {[regexp {^Q[0-9]*$} $p]} { dict set want $p $q; continue }
            set lv ""
            foreach {re l} [dict get $opts inputs] { if {[regexp $re $p]} { set lv $l; break } }
            switch -- $lv {
                out   { }
                0 - 1 { dict set fixed $p $lv }
                q     { dict set fixed $p $q }
                nq    { dict set fixed $p [expr {1 - $q}] }
                default { error "[dict get $dut dut]: no sleep level for pin $p" }
            }
        }
        set state [expr {[dict get $dut kind] eq "slice" ? ($q ? "all1" : "all0") : $q}]
    } elseif {[dict get $dut kind] eq "slice"} {
        set want {}
        foreach p $pins {
            if {[regexp {^Q[0-9]+$} $p]} { dict set want $p $q }
            if {[regexp {^(D[0-9]+|SI)$} $p]} { dict set fixed $p $q }
        }
        # the slice's flops hold as a flop does: WE is their DE
        foreach {p v} [list CLK 0 SCE [dict get $holds SCE] WE [dict get $holds DE] RET 0] { dict set fixed $p $v }
        set state [expr {$q ? "all1" : "all0"}]
    } else {
        set want [dict create Q $q]
        dict set fixed CLK 0; dict set fixed D $q
        foreach p $pins { if {[dict exists $holds $p]} { dict set fixed $p [dict get $holds $p] } }
        set state $q
    }
    foreach p $pins {
        if {$p in {VPWR VGND VNB VPB} || [dict exists $fixed $p] || [dict exists $want $p]} continue
        if {[dict exists $opts inputs]} continue
        error "[dict get $dut dut] ([dict get $dut model]): no level for pin $p"
    }
    if {[catch {oxb::leak::state $ckt $fixed $want} st]} { error "[dict get $dut dut] ([dict get $dut model]) state $state: $st" }
    set vals [dict get $st values]
    # pins to nodes of this copy: supplies its own, inputs on the shared levels
    set map {}
    foreach p $pins {
        switch -- $p {
            VPWR { dict set map $p ${tag}_pwr } VGND { dict set map $p ${tag}_gnd }
            VNB  { dict set map $p ${tag}_nbc } VPB  { dict set map $p ${tag}_pb }
            default { dict set map $p [expr {[dict exists $fixed $p] ? "lv[dict get $fixed $p]" : "${tag}_[string tolower $p]"}] }
        }
    }
    set d "* [dict get $dut dut] [dict get $dut model], state $state\n"
    # node 0 is the VPWR rail (oxb::leak::circuits): sources relative to it
    if {[dict exists $opts rails]} {
        set r [dict get $opts rails]
        append d "V${tag}_pwr ${tag}_pwr 0 0\nV${tag}_gnd ${tag}_gnd [dict get $r gnd] 0\nV${tag}_nb ${tag}_nb [dict get $r nb] 0\nV${tag}_pb ${tag}_pb [dict get $r pb] 0\n"
    } else {
        append d "V${tag}_pwr ${tag}_pwr 0 0\nV${tag}_gnd ${tag}_gnd 0 [expr {-$vdd}]\nV${tag}_nb ${tag}_nb 0 [expr {-$vdd}]\nV${tag}_pb ${tag}_pb 0 0\n"
    }
    # the DUT's VNB current through a 0 V source of its own: the VNB source's
    # own current is useless once a pw2dn diode hangs on it (the kit's model
    # puts a series resistance of ~1e-9 ohm on the anode; current = huge G x
    # a rounding-sized voltage: 1e-7 A of noise proportional to VNB)
    append d "V${tag}_inb ${tag}_nb ${tag}_nbc 0\n"
    append d "X$tag [lmap p $pins {dict get $map $p}] [dict get $dut sub]\n"
    # the well diodes, each on VPB through a sense source of its own
    # (bias/wells.tcl: read at the cathode); the anode of the pwell diode on
    # the VNB source's side of the DUT's own 0 V source
    set sense {}
    if {[dict get $dut wells] ne ""} {
        set g [dict get $dut wells]
        append d [oxb::wells::spice $tag $g VSUBS ${tag}_nb ${tag}_pb]
        set sense [oxb::wells::sources $tag $g]
        foreach k {dn pw} { if {![dict exists $sense $k]} { error "[dict get $dut dut]: no $k well diode (bias/wells.tcl)" } }
    }
    # every net the state decides that drives a gate (inputs and supplies
    # aside), and the outputs, is a .nodeset; those of them that only the
    # stored state decides (the latch nets) and the stored bits are read back
    # after each op.  A node inside a series stack drives no gate: it sits at
    # a level a switch does not tell (0.4 V where a pfet passes a 0)
    set gates {}
    foreach dv [dict get $ckt devs] { dict set gates [lindex $dv 2] 1 }
    set ns {}; set checks {}
    dict for {n v} $vals {
        if {$v eq "X" || [dict exists $fixed $n]} continue
        if {![dict exists $gates $n] && ![dict exists $want $n]} continue
        if {$n in $pins} { set node [dict get $map $n] } else { set node x$tag.[oxb::leak::node_of $ckt $n] }
        set node [string tolower $node]
        lappend ns "v($node)=[expr {$v ? 0 : -$vdd}]"
        if {$n in [dict get $st latch]} { lappend checks [list $n $node $v] }
    }
    foreach o [dict keys $want] { if {$o ni [lmap c $checks {lindex $c 0}]} { error "internal: $o is not read back" } }
    append d ".nodeset [join $ns { }]\n"
    return [dict create tag $tag deck $d checks $checks state $state nnodeset [llength $ns] sense $sense]
}

# The deck's control lines for one operating point: our copies' bodies at
# VNB = vnb, VPB = vpb (volts above VGND; the kit's VNB stays at 0 V), op,
# every value printed under a marker, the plot destroyed (a failed op leaves
# no value to read, never the previous one)
proc oxb::leak::op_lines {k vdd copies vnb vpb} {
    set c "echo @op $k\n"
    foreach cp $copies {
        set t [dict get $cp tag]
        set n [expr {[dict get $cp model] eq "oxb_pex" ? $vnb : 0.0}]
        append c [format "alter V%s_nb dc = %.6g\nalter V%s_pb dc = %.6g\n" $t [expr {$n - $vdd}] $t [expr {$vpb - $vdd}]]
    }
    append c "op\n"
    foreach cp $copies {
        set t [string tolower [dict get $cp tag]]
        set vs [list i(v${t}_pwr) i(v${t}_inb) i(v${t}_pb)]
        foreach {k src} [dict get $cp sense] { lappend vs i([string tolower $src]) }
        foreach ch [dict get $cp checks] { lappend vs v([lindex $ch 1]) }
        foreach v $vs { append c "print $v\n" }
    }
    append c "destroy all\n"
    return $c
}

# The options of every op, set after each circuit is loaded.  An op must
# converge by Newton from its .nodeset start: ngspice's fallbacks (gmin
# stepping, source stepping, a transient op) start from nothing and land in
# either state, or on the latch's metastable point.  They are switched off
# where ngspice lets them be, and any that still runs fails its op
# (oxb::leak::read_ops).  abstol 1e-15 A: with the header's 1e-16 A Newton
# wanders on rounding noise and gives up; measured on every DUT at tt, I(VPWR)
# and I(VPB) then agree with a 1e-16 A solve (1000 iterations allowed) within
# 4e-4, the DUT's own I(VNB) within 3 fA (a few fW of standby).
#
# strict 1 (the sleep benches, bias/retention.tcl and bias/sleep.tcl): also
# `optran 1 0 0 0 0 0`.  ngspice 45 falls back on a transient op (its
# README.optran: a transient from the starting values for a fixed time) when
# Newton fails, even with gmin and source stepping off, and says so only on
# stderr ("Note: Transient op started"), where no op marker is.  At a reduced
# supply a node moves on femtoamperes: a transient of microseconds leaves it
# where the .nodeset put it, and a lost state would read as held (seen in
# hundreds of a retention run's ops).  optran's first three entries keep the
# first iteration and no stepping, its zero times switch the transient op
# off: such an op fails.  The leak bench at nominal supply keeps ngspice's
# default (one op of its ss run, state 1 at 0.1 V, needs the transient op:
# Newton from the .nodeset start does not converge at abstol 1e-15); its
# states are read back after every op all the same.
proc oxb::leak::op_options {{strict 0}} {
    set o "option abstol=1e-15 gminsteps=0 srcsteps=0\n"
    if {$strict} { append o "optran 1 0 0 0 0 0\n" }
    return $o
}

# ngspice's printed values: dict op index -> dict vector -> value; an op
# that took a fallback has no value but "fallback" (its note)
proc oxb::leak::read_ops {log} {
    set h [open $log]; set t [read $h]; close $h
    set out {}; set k ""
    foreach l [split $t \n] {
        if {[regexp {^@op (\d+)} $l -> k]} { dict set out $k {}; continue }
        if {$k eq ""} continue
        if {[regexp -nocase {gmin stepping|source stepping|transient op} $l]} { dict set out $k fallback [string trim $l]; continue }
        if {[regexp {^(\S+) = (\S+)$} $l -> n v]} { dict set out $k [string tolower $n] $v }
    }
    return $out
}

# Run the deck: returns the values by op, or an error naming ngspice's error.
# A killed, failing or silent ngspice stops here, by name, deck and signal or
# status (oxb::ngrun, char/ngrun.tcl); then this bench's own words on stderr.
proc oxb::leak::run {deck log} {
    oxb::ngrun $deck $log
    set e [oxb::ngrun_text $log.err]
    # (ngspice warns "IKR too small - model effect disabled" for the diode
    # models as the kit gives them: a warning, not a failure)
    set bad [lsearch -all -inline -regexp [split $e \n] {(?i)error|abort|singular|convergence|not available|not found|unknown}]
    if {[llength $bad]} { error "ngspice failed ([file tail $deck]): [lindex $bad 0] (see $log.err)" }
    return [oxb::leak::read_ops $log]
}

# The currents and checks of copy cp at op k: dict ip in ib iw ips ipw (A,
# signs of the output lines) and bad (list of "net is V, not 0/1")
proc oxb::leak::point {vals k cp vdd} {
    variable hi_frac; variable lo_frac
    set t [string tolower [dict get $cp tag]]
    set get {{vals k n} {
        if {[dict exists $vals $k fallback]} { error "op $k did not converge from its .nodeset start: ngspice said '[dict get $vals $k fallback]'" }
        if {![dict exists $vals $k $n]} { error "no value of $n at op $k" }
        set v [dict get $vals $k $n]
        if {![string is double -strict $v]} { error "$n = '$v' at op $k" }
        return $v
    }}
    set r [dict create ip [expr {-[apply $get $vals $k i(v${t}_pwr)]}] in [expr {-[apply $get $vals $k i(v${t}_inb)]}] \
                       ib [expr {-[apply $get $vals $k i(v${t}_pb)]}] ips 0.0 ipw 0.0 bad {}]
    if {[llength [dict get $cp sense]]} {
        # out of VNB: the DUT's own and the pwell diode's reverse current
        dict set r ips [apply $get $vals $k i([string tolower [dict get $cp sense dn]])]
        dict set r ipw [apply $get $vals $k i([string tolower [dict get $cp sense pw]])]
        dict set r in [expr {[dict get $r in] + [dict get $r ipw]}]
    }
    foreach ch [dict get $cp checks] {
        lassign $ch n node lv
        set v [expr {[apply $get $vals $k v($node)] + $vdd}]
        if {($lv && $v < $hi_frac*$vdd) || (!$lv && $v > $lo_frac*$vdd)} {
            dict lappend r bad [format "%s is %.4g V, not %s" $n $v $lv]
        }
    }
    return $r
}
# standby power (W) at VNB = vnb, VPB = vpb: with the well diodes and without
proc oxb::leak::power {p vdd vnb vpb} {
    dict with p {}
    # the DUT's own currents, then its diodes' power (bias/wells.tcl)
    set without [expr {$vdd*$ip + abs($vnb)*($in - $ipw) + $vpb*($ib - $ips - $ipw)}]
    set with [expr {$without + [oxb::wells::power $ips $ipw $vnb $vpb]}]
    return [list $with $without]
}

# The circuits of a session at a corner: for each stored state, the DUTs'
# copies holding it, in parts circuits of about equal transistor counts, each
# a deck of its own that the session loads in turn (ngspice `source`).  Why
# not one circuit: the kit's device subcircuits carry their binned model
# cards, which ngspice copies for every transistor; its expansion and every
# Newton iteration grow with the square of the transistor count, so a few
# smaller circuits cost less than one whole even with the model library read
# for each.  Returns a list of {file copies}.
# One ngspice session: the circuits of duts in turn (oxb::leak::circuits,
# parts per state), an op at every {vnb vpb} of points, then at the first
# again (an op does not follow the previous one: the two must agree).  Deck
# <work>/<name>.spice, log <name>.log.  Returns {values copies seconds}: the
# printed values, every copy with op0 (the index of its first op), ngspice's
# wall seconds.  what/script: the deck's title.
# opts: passed to oxb::leak::circuits (the sleep benches: a reduced supply)
proc oxb::leak::session {corner duts work vdd points what script name {parts 1} {opts {}}} {
    set d "* oxbiasscan $what, $corner: the circuits of $script in turn\n"
    append d [oxb::control]
    # digits enough for the steps between offsets (ngspice prints 6)
    append d "set numdgt=10\n"
    set copies {}
    set k 0
    foreach c [oxb::leak::circuits $corner $duts $work $parts $opts] {
        lassign $c f cps
        append d "source $f\n[oxb::leak::op_options [expr {[dict exists $opts strict] && [dict get $opts strict]}]]"
        foreach p [concat $points [lrange $points 0 0]] {
            append d [oxb::leak::op_lines $k $vdd $cps {*}$p]
            incr k
        }
        append d "remcirc\n"
        lappend copies {*}[lmap cp $cps {dict set cp op0 [expr {$k - [llength $points] - 1}]}]
    }
    append d ".endc\n.end\n"
    set h [open $work/$name.spice w]; puts -nonewline $h $d; close $h
    set ts [clock milliseconds]
    set vals [oxb::leak::run $work/$name.spice $work/$name.log]
    return [list $vals $copies [expr {([clock milliseconds] - $ts)/1000.0}]]
}

# opts: vdd (the supply of the decks, not the corner's: a sleep supply),
# copy (oxb::leak::copy's opts), lean (1: oxb::lean_header's models) and,
# read by oxb::leak::session, strict (1: oxb::leak::op_options' strict ops)
proc oxb::leak::circuits {corner duts work {parts 1} {opts {}}} {
    set vdd [expr {[dict exists $opts vdd] ? [dict get $opts vdd] : [dict get [oxb::corner $corner] vdd]}]
    set copts [expr {[dict exists $opts copy] ? [dict get $opts copy] : {}}]
    set holds [oxb::leak::hold_levels $::oxb::leak::root]
    # DUT indices into parts groups, largest first onto the lightest group
    set sized {}
    set i 0
    foreach dut $duts {
        lappend sized [list $i [llength [dict get [oxb::leak::netlist [dict get $dut file] [dict get $dut sub]] devs]]]
        incr i
    }
    set groups [lrepeat $parts {}]; set load [lrepeat $parts 0]
    foreach it [lsort -integer -decreasing -index 1 $sized] {
        set g [lindex [lsort -integer -index 1 [lmap x $load y [lsearch -all $load *] {list $y $x}]] 0 0]
        lset groups $g [concat [lindex $groups $g] [lindex $it 0]]
        lset load $g [expr {[lindex $load $g] + [lindex $it 1]}]
    }
    set out {}
    foreach q {0 1} {
        set gi 0
        foreach grp $groups {
            if {![llength $grp]} continue
            set files [lsort -unique [lmap i $grp {dict get [lindex $duts $i] file}]]
            set d [expr {[dict exists $opts lean] && [dict get $opts lean] ? [oxb::lean_header $corner [lindex $files 0] [lrange $files 1 end]] : [oxb::deck_header $corner [lindex $files 0] [lrange $files 1 end]]}]
            # The header's shared supplies are not used: every copy has its
            # own.  Node 0 is the VPWR rail, every other source given
            # relative to it (VGND and the substrate at -VDD): the extracted
            # VPWR nets hold resistors of ~1 ohm, so at VDD their current is a
            # sum of ampere-sized terms rounded to 2^-50 A (0.9 fA, a tenth of
            # a flop's VPWR current at tt 0.2 V); at 0 V the terms vanish.
            # Device equations see only differences.
            set n [regsub "VPWR VPWR 0 \[^\n\]*\nVGND VGND 0 0\nVNB VNB 0 0\nVPB VPB 0 \[^\n\]*\nVSUBS VSUBS 0 0\n" $d \
                "* node 0 is VPWR: the substrate at -VDD\nVSUBS VSUBS 0 [expr {-$vdd}]\n" d]
            if {$n != 1} { error "oxb::deck_header no longer ends with the VPWR VGND VNB VPB VSUBS sources this bench replaces" }
            append d "* input levels\nVLV0 lv0 0 [expr {-$vdd}]\nVLV1 lv1 0 0\n"
            set copies {}
            foreach i [lsort -integer $grp] {
                set dut [lindex $duts $i]
                set cp [oxb::leak::copy $dut $q d${i}s$q $vdd $holds $copts]
                append d [dict get $cp deck]
                lappend copies [dict merge $dut $cp]
            }
            append d ".end\n"
            set f $work/state${q}_$gi.spice
            set h [open $f w]; puts -nonewline $h $d; close $h
            lappend out [list $f $copies]
            incr gi
        }
    }
    return $out
}

# the header lines of a leak file (comments)
proc oxb::leak::header {corner duts offsets holds} {
    set c [oxb::corner $corner]
    set vdd [dict get $c vdd]
    set h "# oxbiasscan standby by DC operating point (bias/leak.tcl; SPEC.md 8.5, 8.6), corner $corner:\n"
    append h "# models [dict get $c lib] of libs.tech/combined/sky130.lib.spice, [dict get $c temp] C, VDD = VPWR = $vdd V, VGND = substrate = 0 V; gmin 1e-18 (oxb::deck_header)\n"
    append h "# reverse offsets $offsets V (bias.sweep_offsets): our DUTs VNB = -offset, VPB = VDD + offset; the kit's cells: VNB is the\n"
    append h "#   p-substrate and stays at 0 V at every offset, only their VPB moves (no well diode: their nwell-to-substrate junction is not added)\n"
    append h "# held: CLK = 0 (stopped low), D = Q, [join [lmap {p v} $holds {string cat $p " = " $v}] {, }] (char/compare_seq.tcl oxb::cmpseq_hold);\n"
    append h "#   the slice oxb_cfg_tile_flat: CLK = 0, SCE = [dict get $holds SCE], WE = [dict get $holds DE], SI = D0..D3 = the state, RET = 0 V;\n"
    append h "#   state 0/1: the flop's Q; state all0/all1: the slice's Q0..Q3 all 0 / all 1\n"
    append h "# each DUT twice (state 0 and 1) with its own VPWR/VGND/VNB/VPB sources in one ngspice session; one op per offset, each\n"
    append h "#   started from .nodeset values of the state (switch-level, bias/leak.tcl), the first offset solved again after the last (equal);\n"
    append h "#   after every op Q and the latch nets read back: a 1 >= [spec::value func.high_level] VDD, a 0 <= [spec::value func.low_level] VDD (SPEC.md 5.4)\n"
    append h "# well diodes (bias/wells.tcl, sky130_fd_pr__model__parasitic__diode_ps2dn VSUBS->VPB, _pw2dn VNB->VPB, each read at its\n#   cathode through a sense source of its own):\n"
    foreach d $duts {
        if {[dict get $d wells] eq ""} continue
        dict with d {}
        append h [format "#   %s: dnwell %.4g um2 perim %.4g um, pwell %.4g um2 perim %.4g um (%s)\n" $dut \
            [dict get $wells dnw_area] [dict get $wells dnw_perim] [dict get $wells pw_area] [dict get $wells pw_perim] \
            [expr {$kind eq "slice" ? "the slice as tiled in the bank: array" : "as in an array"}]]
    }
    append h "# signs: I(VPWR), I(VPB) into the DUT, I(VNB) out of it; i_wells = both diodes' reverse current (part of I(VPB));\n"
    append h "#   standby = VDD I(VPWR) + |VNB| I(VNB) + VPB I(VPB); standby_nowells: the same less the diodes' currents\n"
    return $h
}

# the summary: per DUT, state-mean VPWR, body and total standby (pW) at the
# offsets shown; does the total fall?
proc oxb::leak::summary {corner recs} {
    set show {0 0.1 0.2 0.4}
    set m "# Standby at $corner: does reverse body bias pay?\n\n"
    append m "From build/bias/[file tail $::oxb::leak::out] (bias/leak.tcl): DC operating points, the stored state confirmed at every point;\n"
    append m "mean of the two stored states; pW.  VPWR = VDD I(VPWR); body = |VNB| I(VNB) + VPB I(VPB) with the well diodes;\n"
    append m "total = VPWR + body.  Kit cells: VNB (the substrate) at 0 V, only VPB moves, no well diode.\n\n"
    append m "| DUT | model | [join [lmap o $show {string cat "VPWR " $o " V"}] { | }] | [join [lmap o $show {string cat "body " $o " V"}] { | }] | [join [lmap o $show {string cat "total " $o " V"}] { | }] | total falls 0 -> 0.2 V |\n"
    append m "|[string repeat ---| [expr {3*[llength $show]+3}]]\n"
    set rows {}
    foreach r $recs { dict lappend rows "[dict get $r dut] [dict get $r model]" $r }
    set pays 0; set n 0
    dict for {k rs} $rows {
        set cols {vpwr {} body {} tot {}}
        foreach o $show {
            set s {0 0 0}; set c 0
            foreach r $rs {
                if {abs([dict get $r offset] - $o) > 1e-9} continue
                set vdd [dict get [oxb::corner $corner] vdd]
                set pv [expr {$vdd*[dict get $r i_vpwr_pA]}]
                set s [list [expr {[lindex $s 0]+$pv}] [expr {[lindex $s 1]+[dict get $r standby_pW]-$pv}] [expr {[lindex $s 2]+[dict get $r standby_pW]}]]
                incr c
            }
            if {$c != 2} { error "summary: $k has $c states at offset $o" }
            foreach key {vpwr body tot} v $s { dict lappend cols $key [format %.4g [expr {$v/2.0}]] }
        }
        set t0 [lindex [dict get $cols tot] 0]; set t2 [lindex [dict get $cols tot] 2]
        set falls [expr {$t2 < $t0}]
        if {[lindex $k 1] eq "oxb_pex"} { incr n; incr pays $falls }
        append m "| [lindex $k 0] | [lindex $k 1] | [join [dict get $cols vpwr] { | }] | [join [dict get $cols body] { | }] | [join [dict get $cols tot] { | }] | [expr {$falls ? "yes" : "no"}] ([format %+.1f [expr {100.0*($t2-$t0)/$t0}]] %) |\n"
    }
    append m "\nOurs (PEX with well diodes): total standby at 0.2 V below zero bias for $pays of $n DUTs at $corner.\n"
    return $m
}

# ---------------------------------------------------------------- the gate
# leak_monotonic (SPEC.md 8.6): I(VPWR) of every flop of ours and the slice,
# each state, at the offsets bias.gate_offsets, falls at every step; the
# steps that do not are counted against leak.rises.  Kit cells are listed,
# not judged.  Returns {verdict lines}: verdict PASS or FAIL, the last line
# the reason.
proc oxb::leak::monotonic {root corner file} {
    set lines {}
    set offs [split [spec::value bias.gate_offsets] ,]
    set lim [spec::limit leak.rises]
    if {![file exists $file]} { return [list FAIL [list "no [file tail $file]: bias_leak_$corner did not write it"]] }
    set h [open $file]; set t [read $h]; close $h
    if {[catch {oxb::leak::parse $t} recs]} { return [list FAIL [list "[file tail $file] is unparsable: $recs"]] }
    set recs [lmap r $recs {expr {[dict get $r corner] eq $corner ? $r : [continue]}}]
    if {![llength $recs]} { return [list FAIL [list "[file tail $file] holds no point at $corner: compared nothing"]] }
    set want {}
    foreach c [concat [oxb::leak::our_flops $root] oxb_cfg_tile_flat] {
        set st [expr {$c eq "oxb_cfg_tile_flat" ? {all0 all1} : {0 1}}]
        foreach q $st { lappend want "$c oxb_pex $corner $q" }
    }
    set ser [oxb::leak::series $recs i_vpwr_pA]
    set rises {}; set judged 0; set nsteps 0; set least ""
    foreach k [lsort [dict keys $ser]] {
        if {[catch {oxb::leak::at [dict get $ser $k] $offs} v]} { return [list FAIL [list "[lindex $k 0] [lindex $k 1] state [lindex $k 3]: $v"]] }
        set mine [expr {$k in $want}]
        set r [oxb::leak::rises $v]
        set l [format "%-26s %-9s state %-4s I(VPWR) pA at %s V: %s" [lindex $k 0] [lindex $k 1] [lindex $k 3] [join $offs /] [join [lmap x $v {format %.6g $x}] { }]]
        if {!$mine} { lappend lines "$l (reported, not judged: [expr {[llength $r] ? "[llength $r] rises" : "falls at every step"}])"; continue }
        incr judged; incr nsteps [expr {[llength $v]-1}]
        foreach x $r {
            lassign $x i a b
            lappend rises [format "%s state %s %s->%s V: %.6g -> %.6g pA" [lindex $k 0] [lindex $k 3] [lindex $offs $i] [lindex $offs $i+1] $a $b]
        }
        set lf [oxb::leak::least_fall $v]
        if {$least eq "" || ([lindex $lf 2] - [lindex $lf 1]) > ([lindex $least 2] - [lindex $least 1])} {
            set least [concat $lf [list $k]]
        }
        lappend lines "$l ([expr {[llength $r] ? "RISES at [llength $r] steps" : "falls at every step"}])"
    }
    set miss [lmap k $want {expr {[dict exists $ser $k] ? [continue] : $k}}]
    if {[llength $miss]} { return [list FAIL [concat $lines [list "no series of [join [lmap k $miss {string cat [lindex $k 0] " state " [lindex $k 3]}] {, }] in [file tail $file]"]]] }
    set n [llength $rises]
    set ok [expr "$n [dict get $lim op] [dict get $lim value]"]
    set what "$judged series (every flop of ours and the slice, each state) x [expr {[llength $offs]-1}] steps of [join $offs /] V"
    if {$ok} {
        lassign $least i a b k
        lappend lines [format "%s: I(VPWR) falls at every step; %d rises (limit leak.rises %s %s, SPEC.md 8.6); smallest fall %s state %s %s->%s V: %.6g -> %.6g pA" \
            $what $n [dict get $lim op] [dict get $lim value] [lindex $k 0] [lindex $k 3] [lindex $offs $i] [lindex $offs $i+1] $a $b]
        return [list PASS $lines]
    }
    lappend lines "$n rises of I(VPWR) (limit leak.rises [dict get $lim op] [dict get $lim value], SPEC.md 8.6) in $what: [join $rises {; }]"
    return [list FAIL $lines]
}

# ---------------------------------------------------------------- main
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]] && [lindex $argv 0] eq "-flops"} {
    # tclsh bias/leak.tcl -flops <root>: every flop of ours (mk/bias_leak.mk)
    puts [oxb::leak::our_flops [file normalize [lindex $argv 1]]]
    exit 0
}
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]] && [lindex $argv 0] eq "-monotonic"} {
    # tclsh bias/leak.tcl -monotonic <root> <corner> <leak file>
    lassign [lrange $argv 1 end] root corner file
    source [file normalize $root]/tcl/spec.tcl
    lassign [oxb::leak::monotonic [file normalize $root] $corner $file] v lines
    foreach l [lrange $lines 0 end-1] { puts $l }
    puts "$v [lindex $lines end]"
    exit [expr {$v eq "PASS" ? 0 : 1}]
}
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} { puts "usage: tclsh bias/leak.tcl <root> <corner> <outfile> | -monotonic <root> <corner> <leak file>"; exit 2 }
    lassign $argv root corner out
    set root [file normalize $root]
    set oxb::leak::root $root
    set oxb::leak::out $out
    source $root/char/corners.tcl
    source $root/char/spice.tcl
    source $root/bias/wells.tcl
    set oxb::leak::hi_frac [spec::value func.high_level]
    set oxb::leak::lo_frac [spec::value func.low_level]
    set t0 [clock milliseconds]
    if {[catch {
        set vdd [dict get [oxb::corner $corner] vdd]
        set offsets [split [spec::value bias.sweep_offsets] ,]
        foreach g [split [spec::value bias.gate_offsets] ,] {
            if {![llength [lmap o $offsets {expr {abs($o - $g) < 1e-9 ? 1 : [continue]}}]]} { error "gate offset $g V is not an offset of the sweep ($offsets)" }
        }
        set work [file normalize [file rootname $out]]
        file mkdir $work
        set duts [oxb::leak::duts $root $work]
        set points [lmap off $offsets {list [expr {-$off}] [expr {$vdd + $off}]}]
        lassign [oxb::leak::session $corner $duts $work $vdd $points \
            "standby by operating point" bias/leak.tcl leak] vals copies secs
    } err]} {
        puts "FAIL $corner: $err"; exit 1
    }
    # every copy at every offset: solved, state held; the repeat equal
    set fails {}; set lines {}; set recs {}
    set nk [llength $offsets]
    foreach cp $copies {
        set who "[dict get $cp dut] ([dict get $cp model]) state [dict get $cp state]"
        set k [dict get $cp op0]
        foreach off $offsets {
            if {[catch {oxb::leak::point $vals $k $cp $vdd} p]} { lappend fails "$who offset $off V: not solved: $p"; incr k; continue }
            if {[llength [dict get $p bad]]} { lappend fails "$who offset $off V: state not held: [join [dict get $p bad] {, }]" }
            set vnb [expr {[dict get $cp model] eq "oxb_pex" ? -$off : 0.0}]
            set vpb [expr {$vdd + $off}]
            lassign [oxb::leak::power $p $vdd $vnb $vpb] pw pwo
            set l [format "dut %s model %s corner %s state %s offset %s vnb %.4g vpb %.4g i_vpwr_pA %.6g i_vnb_pA %.6g i_vpb_pA %.6g i_wells_pA %.6g standby_pW %.6g standby_nowells_pW %.6g" \
                [dict get $cp dut] [dict get $cp model] $corner [dict get $cp state] $off $vnb $vpb \
                [expr {[dict get $p ip]*1e12}] [expr {[dict get $p in]*1e12}] [expr {[dict get $p ib]*1e12}] \
                [expr {([dict get $p ips]+[dict get $p ipw])*1e12}] [expr {$pw*1e12}] [expr {$pwo*1e12}]]
            lappend lines $l
            if {$k == [dict get $cp op0]} {
                # the first offset again, after the deepest: the same point
                if {[catch {oxb::leak::point $vals [expr {$k + $nk}] $cp $vdd} p2]} {
                    lappend fails "$who offset $off V solved again: not solved: $p2"
                } else {
                    foreach key {ip in ib ips ipw} {
                        set a [dict get $p $key]; set b [dict get $p2 $key]
                        if {abs($a-$b) > $oxb::leak::fresh_rel*max(abs($a),abs($b)) + 1e-15} {
                            lappend fails "$who offset $off V: solved again after [lindex $offsets end] V it gives $key $b A, not $a A (an op followed the one before)"
                        }
                    }
                    if {[llength [dict get $p2 bad]]} { lappend fails "$who offset $off V solved again: state not held: [join [dict get $p2 bad] {, }]" }
                }
            }
            incr k
        }
    }
    set want [expr {[llength $copies]*[llength $offsets]}]
    if {[llength $lines] != $want && ![llength $fails]} { lappend fails "[llength $lines] points of $want" }
    if {[llength $fails]} {
        foreach f $fails { puts "FAIL $f" }
        puts "FAIL $corner: [llength $fails] of $want DUT/state/offset points failed; first: [lindex $fails 0]"
        exit 1
    }
    set txt [oxb::leak::header $corner $duts $offsets [oxb::leak::hold_levels $root]]
    append txt "# DUT copies: [llength $copies] in [expr {[llength [lsort -unique [lmap cp $copies {dict get $cp op0}]]]}] circuits; .nodeset nets per copy: [join [lsort -integer -unique [lmap cp $copies {dict get $cp nnodeset}]] /];\n"
    append txt "#   read back after every op, the stored bits included: [join [lsort -integer -unique [lmap cp $copies {llength [dict get $cp checks]}]] /] nets per copy\n"
    append txt [join $lines \n]\n
    append txt [format "ngspice %.1f s\n" $secs]
    set recs [oxb::leak::parse $txt]
    set md [oxb::leak::summary $corner $recs]
    set h [open $out.tmp w]; puts -nonewline $h $txt; close $h
    set h [open [file rootname $out].md w]; puts -nonewline $h $md; close $h
    file rename -force $out.tmp $out
    puts "PASS $corner: [llength $lines] DUT/state/offset points ([llength $duts] DUTs x 2 states x [llength $offsets] offsets) solved, every state held; ngspice [format %.1f $secs] s"
    exit 0
}
