# sleep.tcl -- the sleep point and the bank's sleep power (SPEC.md 8.8).
#
# Standby by DC operating point with the stored state confirmed (bias/leak.tcl's
# session: a copy per DUT and state, .nodeset values of the state, Q and the
# latch nets read back after every op), clock stopped low and every input at
# its isolation level (oxb::sleep::iso: data 0, SCE 0, WE/DE 0, RESET_B 1).
#
# The bank (oxb_cfg8x8) is its parts: 16 slices (PEX, bits all 0 and all 1:
# their mean), the service row's cells that hold devices (clkbuf_16, buf_8,
# decap_8, decap_4; counts from macro/oxb_cfg8x8.spice) and the macro's two
# well diodes sized from its drawn dnwell and pwell, every edge counted
# (bias/wells.tcl, mode alone; the slices' own diodes are not added again),
# and the same wells with NS = N beside them (oxb::sleep::nsn_lines: the
# kit's cards give no NS; SPEC.md 4.5).
# The kit's bank: 64 sdfxtp_1 (their layout extracted by the same flow) with
# their nwell-to-substrate junction, sized from the kit layout's nwell inside
# its abutment box, by the kit's own model of that junction,
# sky130_fd_pr__model__parasitic__diode_ps2nw (libs.tech/ngspice/parasitics;
# the combined library the benches load has none: its dnwell model ps2dn
# leaks 6x more an um2 and 68x more an um of edge at ss 100 C, and stood in
# for it until 2026-12-17, overstating the kit's sleep power 4x at the hot
# corners); their taps (no device) and the taps' nwell are not counted.  The
# kit's VNB is the substrate: 0 V.
#
#   tclsh bias/sleep.tcl plane <root> <corner> <out>
#       the bank's standby per bit over the plane.step grid of (VNB, VPB) at
#       VPWR_sleep of sleep.<corner> and at nominal supply, the kit's at its
#       own sleep supply (ksleep.<corner>): <out>, the plane file
#   tclsh bias/sleep.tcl point <root> <corner> <plane file> <out>
#       check sleep_point_<corner>: PASS when VPWR_sleep is the worst
#       retention voltage of reports/retention.txt plus retention.margin and
#       (VNB, VPB) the grid's minimum, for ours and for the kit.  Writes <out>
#   tclsh bias/sleep.tcl energy <root> <corner> <out>
#       the energy to enter and leave sleep (one transient of the sequence's
#       rail ramps on the bank's parts); writes <out>
#   tclsh bias/sleep.tcl bank <root> <build> <out.md> <corner>...
#       check bank_sleep: the bank's table per corner, the figures
#       sleep_vs_nominal and sleep_vs_kit_sleep, break-even time; writes
#       <out.md> and <build>/sleep/bank.txt
namespace eval oxb::sleep {
    variable iso {{^CLK$} 0 {^SCE$} 0 {^(DE|WE)$} 0 {^(RESET_B|SET_B)$} 1 {^(D[0-9]*|SCD|SI|A)$} 0 {^RET$} 0 {^(X|Y|Q[0-9]*)$} out}
    # the span of the (VNB, VPB) grid (SPEC.md 8.8, as bias/plane.tcl's)
    variable span 0.4
    variable kit sky130_fd_sc_hd__sdfxtp_1
    variable bits 64
}
source [file join [file dirname [file normalize [info script]]] retention.tcl]
source [file join [file dirname [file normalize [info script]]] .. char ngrun.tcl]

# the bank's parts with devices: dict cell -> count, from the macro's netlist
proc oxb::sleep::parts {root} {
    set h [open $root/macro/oxb_cfg8x8.spice]; set t [read $h]; close $h
    set n {}
    foreach l [split $t \n] {
        if {![regexp {^X\S*\s.*\s(\S+)\s*$} $l -> c]} continue
        dict incr n $c
    }
    if {![dict exists $n oxb_cfg_tile] || [dict get $n oxb_cfg_tile] != 16} { error "macro/oxb_cfg8x8.spice: not 16 oxb_cfg_tile" }
    return $n
}
# the kit flop's nwell inside its abutment box: dict dnw_area dnw_perim
# pw_area 0 pw_perim 0 (um2, um; the perimeter on the box is left out, as a
# cell in an array)
proc oxb::sleep::kit_nwell {cell} {
    set dir $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/mag
    set box [oxb::wells::bbox $cell [list $dir]]
    lassign $box bx0 by0 bx1 by1
    set rs {}
    foreach r [dict get [oxb::wells::rects $cell [list $dir] nwell] nwell] {
        lassign $r x0 y0 x1 y1
        set r [list [expr {max($x0,$bx0)}] [expr {max($y0,$by0)}] [expr {min($x1,$bx1)}] [expr {min($y1,$by1)}]]
        if {[lindex $r 0] < [lindex $r 2] && [lindex $r 1] < [lindex $r 3]} { lappend rs $r }
    }
    if {![llength $rs]} { error "no nwell in $cell.mag" }
    lassign [oxb::wells::measure $rs $box] a p
    return [dict create dnw_area $a dnw_perim $p pw_area 0 pw_perim 0]
}
# The kit's nwell/substrate diode: its model (the kit's ngspice library; its
# capacitance multipliers from the corner's nonfet.spice there) and a diode
# of geom's area and perimeter (um2, um, as the combined library's ps2dn
# subcircuit takes them) from the substrate vsub to a sense source on vpb,
# Vw<tag>_dn (oxb::wells::sources reads it).  The D card here, not an X: the
# kit gives ps2nw as a .model only.
proc oxb::sleep::ps2nw_lines {corner tag geom vsub vpb {nsn 0}} {
    set ng $::env(PDK_ROOT)/$::env(PDK)/libs.tech/ngspice
    set lib [dict get [oxb::corner $corner] lib]
    set mf $ng/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice
    set cf $ng/corners/$lib/nonfet.spice
    foreach f [list $mf $cf] { if {![file exists $f]} { error "the kit's nwell diode: no $f" } }
    set h [open $cf]; set t [read $h]; close $h
    set s ""
    foreach k {ajunction_mult pjunction_mult} {
        set n sky130_fd_pr__model__parasitic__diode_ps2nw__$k
        if {![regexp -line "^\\+\\s*$n\\s*=\\s*(\\S+)" $t -> v]} { error "$cf gives no $n" }
        append s ".param $n = $v\n"
    }
    set model sky130_fd_pr__model__parasitic__diode_ps2nw
    if {$nsn} {
        # its NS = N twin, oxb_nsn_ps2nw (oxb::sleep::nsn_card)
        set h [open $mf]; set t [read $h]; close $h
        if {[regsub -line "^(\\.model\\s+)${model}(\\s)" $t {\1oxb_nsn_ps2nw\2} t] != 1} { error "$mf: no .model $model line" }
        append s [oxb::sleep::nsn_card $t "$model ($mf)"] \n
        set model oxb_nsn_ps2nw
    } else {
        append s ".include $mf\n"
    }
    dict with geom {}
    append s "Vw${tag}_dn $vpb w${tag}_dn 0\n"
    append s [format "D%s_ps2nw %s w%s_dn %s area=%.6g pj=%.6g\n" $tag $vsub $tag $model $dnw_area $dnw_perim]
    return $s
}
# The well diodes' sidewall current both ways (SPEC.md 4.5).  The kit's
# cards (ps2dn, pw2dn, ps2nw) give N = 1.0791 and no NS: ngspice then scales
# their sidewall saturation current with temperature by NS = 1, its default,
# and their area current by N (check kit_models).  The figures use the cards
# as given; beside them the report gives the wells with NS = N, read here
# from the same cards at run time, each with a line "+ ns = <its n>" after
# its n and a name of its own: oxb_nsn_ps2dn and oxb_nsn_pw2dn (subcircuits
# taking area and perim, as the kit's) and the model oxb_nsn_ps2nw.
proc oxb::sleep::nsn_card {text what} {
    if {[regexp -line -nocase {^\+\s*ns\s*=} $text]} { error "$what gives NS already: no NS = N twin to make" }
    if {[regexp -all -line -nocase {^\+\s*n\s*=\s*(\S+)} $text] != 1} { error "$what: not one n line" }
    regexp -line -nocase {^\+\s*n\s*=\s*(\S+)} $text -> n
    regsub -line -nocase {^(\+\s*n\s*=\s*\S+.*)$} $text "\\1\n+ ns = $n" text
    return $text
}
# the subcircuits oxb_nsn_ps2dn and oxb_nsn_pw2dn of corner's section
proc oxb::sleep::nsn_lines {corner} {
    set ml [oxb::model_lines [dict get [oxb::corner $corner] lib]]
    if {![regexp -line {^\.include (\S+/models_diodes\.spice)$} $ml -> f]} { error "the section of $corner includes no models_diodes.spice" }
    set h [open $f]; set t [read $h]; close $h
    set out "* the kit's ps2dn and pw2dn with NS = N (bias/sleep.tcl, oxb::sleep::nsn_lines)\n"
    foreach d {ps2dn pw2dn} {
        set k sky130_fd_pr__model__parasitic__diode_$d
        if {![regexp "\n(\\.subckt\\s+$k\\s.*?\n\\.ends $k)\\s*\n" $t -> body]} { error "no subckt $k in $f" }
        # the subckt and its card renamed (a model inside a subckt is its
        # own, but a name of our own says which one a deck holds)
        set body [string map [list $k oxb_nsn_$d diodeint oxb_nsn_${d}_card] $body]
        append out [oxb::sleep::nsn_card $body "$k ($f)"] \n
    }
    return $out
}
# the diode lines of bias/wells.tcl on the NS = N twins
proc oxb::sleep::nsn_wells {tag geom vsub vnb vpb} {
    set s [oxb::wells::spice $tag $geom $vsub $vnb $vpb]
    set n [regsub -all {sky130_fd_pr__model__parasitic__diode_(ps2dn|pw2dn)\M} $s {oxb_nsn_\1} s]
    if {$n != [llength [oxb::wells::sources $tag $geom]]/2} { error "nsn_wells: $n diode lines renamed, [expr {[llength [oxb::wells::sources $tag $geom]]/2}] diodes" }
    return $s
}
# the macro's wells apart, for the report: its dnwell's area alone and its
# pwell alone (dicts as oxb::wells::geometry's); the dnwell's edge is the
# whole less these two (a diode of the edge alone would need a zero area, on
# which the kit's area-scaled series resistance is infinite)
proc oxb::sleep::well_split {g} {
    dict with g {}
    return [dict create w_dn_area [dict create dnw_area $dnw_area dnw_perim 0 pw_area 0 pw_perim 0] \
                        w_pwell   [dict create dnw_area 0 dnw_perim 0 pw_area $pw_area pw_perim $pw_perim]]
}
# the (VNB, VPB) grid at supply v: list of {vnb vpb}; kit: VNB 0 only
proc oxb::sleep::grid {v {kit 0}} {
    variable span
    set step [spec::value plane.step]
    set n [expr {int(round($span/$step))}]
    set out {}
    for {set i 0} {$i <= ($kit ? 0 : $n)} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            lappend out [list [expr {round(-$i*$step*1e6)/1e6}] [expr {round(($v + $j*$step)*1e6)/1e6}]]
        }
    }
    return $out
}

# The diodes' power (W) at every point: one op per point.  geoms: dict
# tag -> geometry (bias/wells.tcl); pts: list of {vnb vpb}.  Returns dict
# "tag vnb vpb" -> W.
proc oxb::sleep::diodes {corner work name geoms pts} {
    set d "* oxbiasscan: well diodes alone at $corner (bias/sleep.tcl)\n"
    append d [oxb::model_lines [dict get [oxb::corner $corner] lib]] ".temp [dict get [oxb::corner $corner] temp]\n"
    append d ".option gmin=1e-18 abstol=1e-16 reltol=1e-4\nVSUBS VSUBS 0 0\nVNBD nbd 0 0\nVPBD pbd 0 0\n"
    set sense {}
    # a tag ending in _nsn: the same geometry on the NS = N twins
    if {[llength [lsearch -all -glob [dict keys $geoms] *_nsn]]} { append d [oxb::sleep::nsn_lines $corner] }
    dict for {t g} $geoms {
        # the kit's nwell by its own model, ours by bias/wells.tcl's
        set nsn [string match *_nsn $t]
        if {[string match kit* $t]} {
            append d [oxb::sleep::ps2nw_lines $corner $t $g VSUBS pbd $nsn]
        } else {
            append d [expr {$nsn ? [oxb::sleep::nsn_wells $t $g VSUBS nbd pbd] : [oxb::wells::spice $t $g VSUBS nbd pbd]}]
        }
        dict set sense $t [oxb::wells::sources $t $g]
    }
    append d [oxb::control] "set numdgt=10\n"
    set k 0
    foreach p $pts {
        lassign $p vnb vpb
        append d "echo @op $k\n" [format "alter VNBD dc = %.6g\nalter VPBD dc = %.6g\nop\n" $vnb $vpb]
        dict for {t s} $sense { foreach {- src} $s { append d "print i([string tolower $src])\n" } }
        append d "destroy all\n"
        incr k
    }
    append d ".endc\n.end\n"
    file mkdir $work
    set f $work/$name.spice
    set h [open $f w]; puts -nonewline $h $d; close $h
    set vals [oxb::leak::run $f $work/$name.log]
    set out {}
    set k 0
    foreach p $pts {
        lassign $p vnb vpb
        dict for {t s} $sense {
            set i {dn 0.0 pw 0.0}
            foreach {kind src} $s {
                set n i([string tolower $src])
                if {![dict exists $vals $k $n]} { error "diodes at $corner: no $n at point $k" }
                dict set i $kind [dict get $vals $k $n]
            }
            dict set out "$t $vnb $vpb" [oxb::wells::power [dict get $i dn] [dict get $i pw] $vnb $vpb]
        }
        incr k
    }
    return $out
}

# One session of DUT copies at supply v over the points pts ({vnb vpb}):
# dict "dut vnb vpb" -> {with without body} (W, mean of the two stored
# states); body: the power of the currents through the body terminals
# (junctions and GIDL: VNB's from nodes at v, VPB's to nodes at 0), the rest
# of `without` is the channels' (VPWR to VGND).
proc oxb::sleep::standby {corner duts work name v pts} {
    variable iso
    lassign [oxb::leak::session $corner $duts $work $v $pts "standby at a reduced supply" bias/sleep.tcl $name 1 \
        [dict create vdd $v lean 1 strict 1 copy [dict create inputs $iso]]] vals copies secs
    set out {}; set fails {}; set first {}
    foreach cp $copies {
        set k [dict get $cp op0]
        foreach p [concat $pts [lrange $pts 0 0]] {
            lassign $p vnb vpb
            set who "[dict get $cp dut] state [dict get $cp state] at VPWR $v V, VNB $vnb V, VPB $vpb V"
            if {[catch {oxb::leak::point $vals $k $cp $v} r]} { lappend fails "$who: not solved: $r"; incr k; continue }
            if {[llength [dict get $r bad]]} { lappend fails "$who: state not held: [join [dict get $r bad] {, }]" }
            set bn [expr {[dict get $cp model] eq "oxb_pex" ? $vnb : 0.0}]
            lassign [oxb::leak::power $r $v $bn $vpb] w wo
            set wb [expr {($v - $bn)*([dict get $r in] - [dict get $r ipw]) + $vpb*([dict get $r ib] - [dict get $r ips] - [dict get $r ipw])}]
            set key "[dict get $cp dut] $vnb $vpb"
            if {$k == [dict get $cp op0] + [llength $pts]} {
                # the first point solved again after the last: the same
                # (an op does not follow the one before)
                if {abs($w - [dict get $first "$key [dict get $cp state]"]) > $::oxb::leak::fresh_rel*abs($w) + 1e-18} {
                    lappend fails "$who: solved again after the last point it gives $w W, not [dict get $first "$key [dict get $cp state]"] W"
                }
            } else {
                if {$k == [dict get $cp op0]} { dict set first "$key [dict get $cp state]" $w }
                set old [expr {[dict exists $out $key] ? [dict get $out $key] : {0 0 0}}]
                dict set out $key [list [expr {[lindex $old 0] + $w/2.0}] [expr {[lindex $old 1] + $wo/2.0}] [expr {[lindex $old 2] + $wb/2.0}]]
            }
            incr k
        }
    }
    if {[llength $fails]} { error "[llength $fails] points failed; first: [lindex $fails 0]" }
    return $out
}

# the lowest of {value what...} items (the first of equal values)
proc oxb::sleep::lowest {items} { return [oxb::leak::lowest $items] }

# the worst retention voltages of reports/retention.txt at corner: dict
# ours -> V (every flop of ours, state and bias), kit -> V (the kit flop)
proc oxb::sleep::worst_drv {file corner} {
    if {![file exists $file]} { error "no $file (make retention writes it)" }
    set h [open $file]; set t [read $h]; close $h
    set out {}
    foreach l [split $t \n] {
        if {![regexp {^\| `([^`]+)` \| (\S+) \| (\S+) \| (\S+) \| ([0-9.]+)(\S*) \|} $l -> dut c q b w fl]} continue
        if {$c ne $corner} continue
        set who [expr {[string match sky130_* $dut] ? "kit" : "ours"}]
        if {$fl eq ">"} { set w 1e9 }
        if {![dict exists $out $who] || $w > [dict get $out $who]} { dict set out $who $w }
    }
    foreach who {ours kit} { if {![dict exists $out $who]} { error "$file has no retention voltage of $who at $corner" } }
    return $out
}
# the supply the rule gives: the worst retention voltage plus the margin,
# on the retention.step grid (rounded up)
proc oxb::sleep::rule_supply {worst} {
    set step [spec::value retention.step]
    set v [expr {$worst + [spec::value retention.margin]}]
    return [expr {round(ceil($v/$step - 1e-6)*$step*1e6)/1e6}]
}

# ---------------------------------------------------------------- point
# The standby of the bank's parts and of the kit flop at corner: dict
#   ours  -> {sleep|nominal} -> "vnb vpb" -> bank W per bit (with diodes)
#   kit   -> {sleep|nominal} -> "vnb vpb" -> kit flop W (with its nwell)
#   parts -> {sleep|nominal} -> "vnb vpb" -> dict part -> W (the bank's share
#            of each part: slices x16, service cells x count, macro diodes)
proc oxb::sleep::measure {root corner work} {
    variable kit; variable bits
    set b $root/build
    set pt [oxb::ret::point sleep.$corner]
    set kp [oxb::ret::point ksleep.$corner]
    set vdd [dict get [oxb::corner $corner] vdd]
    set n [oxb::sleep::parts $root]
    set ours [list [dict create dut oxb_cfg_tile_flat model oxb_pex file $b/macro/pex/oxb_cfg_tile.pex.spice sub oxb_cfg_tile_flat kind slice wells ""]]
    dict for {c k} $n {
        if {$c eq "oxb_cfg_tile"} continue
        if {![catch {oxb::ret::devices $b/ext/$c/pex.spice $c}]} {
            lappend ours [dict create dut $c model oxb_pex file $b/ext/$c/pex.spice sub $c kind cell wells ""]
        }
    }
    set kd [lindex [oxb::ret::duts $root $work $corner $kit] 0]
    dict set kd wells ""
    set mg [oxb::wells::geometry oxb_cfg8x8 [list $b/macro/mag $b/mag] alone]
    set geoms [dict merge [dict create macro $mg kit [oxb::sleep::kit_nwell $kit]] [oxb::sleep::well_split $mg]]
    # the same wells with NS = N (the report's other reading; the dnwell's
    # area alone has no sidewall, the same both ways)
    foreach t {macro kit w_pwell} { dict set geoms ${t}_nsn [dict get $geoms $t] }
    set out {}
    foreach {sup v duts kgrid} [list sleep [dict get $pt v] [concat $ours [list $kd]] 0 nominal $vdd [concat $ours [list $kd]] 0 ksleep [dict get $kp v] [list $kd] 1] {
        set g [oxb::sleep::grid $v $kgrid]
        set sb [oxb::sleep::standby $corner $duts $work $sup $v $g]
        set dio [oxb::sleep::diodes $corner $work diodes_$sup $geoms $g]
        foreach p $g {
            lassign $p vnb vpb
            set key [oxb::sleep::key $vnb $vpb]
            if {$sup ne "ksleep"} {
                set parts [dict create slices [expr {16*[lindex [dict get $sb "oxb_cfg_tile_flat $vnb $vpb"] 1]}] wells [dict get $dio "macro $vnb $vpb"]]
                foreach d $ours {
                    set c [dict get $d dut]
                    if {$c eq "oxb_cfg_tile_flat"} continue
                    dict set parts $c [expr {[dict get $n $c]*[lindex [dict get $sb "$c $vnb $vpb"] 1]}]
                }
                set tot 0.0
                dict for {- w} $parts { set tot [expr {$tot + $w}] }
                dict set out parts $sup $key $parts
                # the wells apart and the slices' body-terminal share
                set sp [dict create slice_body [expr {16*[lindex [dict get $sb "oxb_cfg_tile_flat $vnb $vpb"] 2]}]]
                foreach t {w_dn_area w_pwell} { dict set sp $t [dict get $dio "$t $vnb $vpb"] }
                dict set sp w_dn_edge [expr {[dict get $dio "macro $vnb $vpb"] - [dict get $sp w_dn_area] - [dict get $sp w_pwell]}]
                # NS = N: the wells, the pwell, the dnwell's edge, and the
                # bank per bit with its wells so
                dict set sp w_macro_nsn [dict get $dio "macro_nsn $vnb $vpb"]
                dict set sp w_pwell_nsn [dict get $dio "w_pwell_nsn $vnb $vpb"]
                dict set sp w_dn_edge_nsn [expr {[dict get $sp w_macro_nsn] - [dict get $sp w_dn_area] - [dict get $sp w_pwell_nsn]}]
                dict set out split $sup $key $sp
                dict set out ours_nsn $sup $key [expr {($tot - [dict get $dio "macro $vnb $vpb"] + [dict get $sp w_macro_nsn])/$bits}]
                dict set out ours $sup $key [expr {$tot/$bits}]
            }
            # the kit at its own sleep supply, at nominal, and at ours (the
            # same supply: what the cells leak, apart from where they retain)
            if {$vnb == 0} {
                set ks [dict get {ksleep sleep nominal nominal sleep at_ours} $sup]
                dict set out kit $ks $key [expr {[lindex [dict get $sb "$kit $vnb $vpb"] 1] + [dict get $dio "kit $vnb $vpb"]}]
                dict set out kitwell $ks $key [dict get $dio "kit $vnb $vpb"]
                dict set out kitwell_nsn $ks $key [dict get $dio "kit_nsn $vnb $vpb"]
            }
        }
    }
    return $out
}
# the key of a point in oxb::sleep::measure's dicts
proc oxb::sleep::key {vnb vpb} { return [format "%.4f %.4f" $vnb $vpb] }
# the point of lowest power of a dict "vnb vpb" -> W: {W vnb vpb}
proc oxb::sleep::best {d} {
    set items {}
    dict for {k w} $d { lappend items [list $w {*}$k] }
    return [oxb::sleep::lowest $items]
}

# the plane file: the measurement at the supplies of the sleep points
proc oxb::sleep::plane_main {root corner out} {
    set work [file normalize [file rootname $out]]
    file mkdir $work
    set m [oxb::sleep::measure $root $corner $work]
    set h [open $out.tmp w]
    puts $h "# standby per bit of the bank's parts and the kit flop (bias/sleep.tcl plane), $corner"
    puts $h [list plane corner $corner vpwr_sleep [dict get [oxb::ret::point sleep.$corner] v] kit_vpwr_sleep [dict get [oxb::ret::point ksleep.$corner] v] data $m]
    close $h
    file rename -force $out.tmp $out
    puts "PASS plane at $corner: [dict size [dict get $m ours sleep]] points at the sleep supply, [dict size [dict get $m ours nominal]] at nominal, [dict size [dict get $m kit sleep]] of the kit's"
    return 0
}
proc oxb::sleep::point_main {root corner plane out} {
    # written only when the point passes (bank_sleep reads it)
    file delete -force $out
    set pt [oxb::ret::point sleep.$corner]
    set kp [oxb::ret::point ksleep.$corner]
    set vdd [dict get [oxb::corner $corner] vdd]
    set wd [oxb::sleep::worst_drv $root/reports/retention.txt $corner]
    set lines {}; set fails {}
    if {![file exists $plane]} { error "no $plane (its plane run failed: see its .log)" }
    set h [open $plane]; set t [read $h]; close $h
    set pl ""
    foreach l [split $t \n] { if {[lindex $l 0] eq "plane"} { set pl [lrange $l 1 end] } }
    if {$pl eq "" || [dict get $pl corner] ne $corner} { error "$plane holds no plane of $corner" }
    set m [dict get $pl data]
    # ours: the supply, the bias
    set vr [oxb::sleep::rule_supply [dict get $wd ours]]
    if {abs($vr - [dict get $pt v]) > 1e-6} { lappend fails "VPWR_sleep of sleep.$corner is [dict get $pt v] V; the worst retention voltage of our flops at $corner ([dict get $wd ours] V, reports/retention.txt) plus retention.margin gives $vr V" }
    lassign [oxb::sleep::best [dict get $m ours sleep]] bw bn bp
    if {abs($bn - [dict get $pt vnb]) > 1e-6 || abs($bp - [dict get $pt vpb]) > 1e-6} {
        set k [oxb::sleep::key [dict get $pt vnb] [dict get $pt vpb]]
        set at [expr {[dict exists $m ours sleep $k] ? [format "%.4g W a bit" [dict get $m ours sleep $k]] : "not on the plane's grid"}]
        lappend fails [format "the bias of sleep.%s is VNB %s V, VPB %s V (%s); the grid's lowest at VPWR_sleep is VNB %s V, VPB %s V (%.4g W a bit)" $corner [dict get $pt vnb] [dict get $pt vpb] $at $bn $bp $bw]
    }
    # the kit: its supply, its VPB
    set kr [oxb::sleep::rule_supply [dict get $wd kit]]
    if {abs($kr - [dict get $kp v]) > 1e-6} { lappend fails "VPWR_sleep of ksleep.$corner is [dict get $kp v] V; the kit flop's worst retention voltage at $corner ([dict get $wd kit] V) plus retention.margin gives $kr V" }
    lassign [oxb::sleep::best [dict get $m kit sleep]] kw kn kb
    if {abs($kb - [dict get $kp vpb]) > 1e-6 || [dict get $kp vnb] != 0} {
        lappend fails [format "ksleep.%s has VNB %s V, VPB %s V; the kit's lowest at its VPWR_sleep is VNB 0 V, VPB %s V (%.4g W)" $corner [dict get $kp vnb] [dict get $kp vpb] $kb $kw]
    }
    # the table of every point
    foreach who {ours kit} {
        foreach sup {sleep nominal} {
            if {![dict exists $m $who $sup]} continue
            dict for {k w} [dict get $m $who $sup] {
                set v [expr {$sup eq "nominal" ? $vdd : ($who eq "kit" ? [dict get $kp v] : [dict get $pt v])}]
                lappend lines [format "pt who %s corner %s supply %s vpwr %.4g vnb %s vpb %s w_per_bit %.6g" $who $corner $sup $v {*}$k $w]
            }
        }
    }
    dict for {k parts} [dict get $m parts sleep] {
        if {$k ne [oxb::sleep::key [dict get $pt vnb] [dict get $pt vpb]]} continue
        lappend lines "parts corner $corner supply sleep vnb [lindex $k 0] vpb [lindex $k 1] [join [lmap {p w} $parts {format "%s %.6g" $p $w}] { }]"
        lappend lines "split corner $corner supply sleep vnb [lindex $k 0] vpb [lindex $k 1] [join [lmap {p w} [dict get $m split sleep $k] {format "%s %.6g" $p $w}] { }]"
    }
    # (last: a point moved off the plane is named by the rule it breaks
    # first) the plane must have been measured at the supplies of the points
    if {abs([dict get $pl vpwr_sleep] - [dict get $pt v]) > 1e-9 || abs([dict get $pl kit_vpwr_sleep] - [dict get $kp v]) > 1e-9} {
        lappend fails "the plane ([file tail $plane]) was measured at VPWR [dict get $pl vpwr_sleep] V (kit [dict get $pl kit_vpwr_sleep] V), not at the sleep points' [dict get $pt v] V (kit [dict get $kp v] V): stale"
    }
    if {[llength $fails]} {
        foreach f $fails { puts "FAIL $f" }
        puts "FAIL sleep point at $corner (SPEC.md 8.8): [llength $fails] rules not met; first: [lindex $fails 0]"
        return 1
    }
    set zn [oxb::sleep::key 0 $vdd]
    lassign [oxb::sleep::best [dict get $m ours nominal]] nbw nbn nbp
    lassign [oxb::sleep::best [dict get $m kit at_ours]] kow
    # (and at the same points, the wells with NS = N: ours, the kit's whole
    # and its nwell; the points are the figures', chosen with NS = 1)
    set ok [oxb::sleep::key [dict get $pt vnb] [dict get $pt vpb]]
    set kk [oxb::sleep::key 0 [dict get $kp vpb]]
    set kns [expr {[dict get $m kit sleep $kk] - [dict get $m kitwell sleep $kk] + [dict get $m kitwell_nsn sleep $kk]}]
    lappend lines [format "bank corner %s ours_nominal %.6g ours_nominal_best %.6g ours_nominal_best_vnb %s ours_nominal_best_vpb %s ours_sleep %.6g kit_nominal %.6g kit_sleep %.6g kit_sleep_nwell %.6g kit_at_ours %.6g vpwr_sleep %s vnb_sleep %s vpb_sleep %s kit_vpwr_sleep %s kit_vpb_sleep %s ours_sleep_nsn %.6g kit_sleep_nsn %.6g kit_sleep_nwell_nsn %.6g" \
        $corner [dict get $m ours nominal $zn] $nbw $nbn $nbp [dict get $m ours sleep $ok] \
        [dict get $m kit nominal $zn] [dict get $m kit sleep $kk] [dict get $m kitwell sleep $kk] $kow [dict get $pt v] [dict get $pt vnb] [dict get $pt vpb] [dict get $kp v] [dict get $kp vpb] \
        [dict get $m ours_nsn sleep $ok] $kns [dict get $m kitwell_nsn sleep $kk]]
    set h [open $out.tmp w]; puts $h [join $lines \n]; close $h
    file rename -force $out.tmp $out
    if {[llength $fails]} {
        foreach f $fails { puts "FAIL $f" }
        puts "FAIL sleep point at $corner (SPEC.md 8.8): [llength $fails] rules not met; first: [lindex $fails 0]"
        return 1
    }
    puts [format "PASS sleep point at %s (SPEC.md 8.8): ours VPWR %s V, VNB %s V, VPB %s V (%.4g W a bit: the grid's lowest; worst retention %s V + margin); kit VPWR %s V, VPB %s V (%.4g W a flop)" \
        $corner [dict get $pt v] [dict get $pt vnb] [dict get $pt vpb] $bw [dict get $wd ours] [dict get $kp v] [dict get $kp vpb] $kw]
    return 0
}

# ---------------------------------------------------------------- energy
# The energy to enter and leave sleep at corner: one transient of the rail
# ramps (SPEC.md 8.8: seq.supply_ramp, seq.bias_ramp) on the bank's parts,
# each part on sources of its own (one slice, one of each service cell with
# devices, the macro's well diodes): settle at nominal, VPWR (and VPB with
# it) down to VPWR_sleep, bodies to the sleep bias, dwell, bodies back, VPWR
# and VPB back to nominal, settle.  A source's energy in a phase is the
# integral of V I; what a source gives back (a phase of negative energy) is
# not recovered (a regulator or pump does not take charge back): the
# transition energy is the sum of the positive phases, each part times its
# count in the bank.  Returns dict: energy (J), parts (part -> J), phases.
namespace eval oxb::sleep {
    variable settle 200e-9
    variable dwell  1e-6
}
proc oxb::sleep::energy {root corner work} {
    variable settle; variable dwell; variable iso
    set b $root/build
    set c [oxb::corner $corner]
    set vdd [dict get $c vdd]
    set pt [oxb::ret::point sleep.$corner]
    set ts [spec::value seq.supply_ramp]; set tb [spec::value seq.bias_ramp]
    set n [oxb::sleep::parts $root]
    # phase edges
    set t0 $settle
    set t1 [expr {$t0 + $ts}]; set t2 [expr {$t1 + $tb}]; set t3 [expr {$t2 + $dwell}]
    set t4 [expr {$t3 + $tb}]; set t5 [expr {$t4 + $ts}]; set t6 [expr {$t5 + $settle}]
    set v [dict get $pt v]; set vnb [dict get $pt vnb]; set vpb [dict get $pt vpb]
    set f {format %.6g}
    set wpwr "PWL(0 $vdd [{*}$f $t0] $vdd [{*}$f $t1] $v [{*}$f $t4] $v [{*}$f $t5] $vdd)"
    set wpb  "PWL(0 $vdd [{*}$f $t0] $vdd [{*}$f $t1] $v [{*}$f $t2] $vpb [{*}$f $t3] $vpb [{*}$f $t4] $v [{*}$f $t5] $vdd)"
    set wnb  "PWL(0 0 [{*}$f $t1] 0 [{*}$f $t2] $vnb [{*}$f $t3] $vnb [{*}$f $t4] 0)"
    # the parts: {tag netlist subckt count}
    set parts [list [list slice $b/macro/pex/oxb_cfg_tile.pex.spice oxb_cfg_tile_flat 16]]
    dict for {cell k} $n {
        if {$cell eq "oxb_cfg_tile" || [catch {oxb::ret::devices $b/ext/$cell/pex.spice $cell}]} continue
        lappend parts [list $cell $b/ext/$cell/pex.spice $cell $k]
    }
    set files [lmap p $parts {lindex $p 1}]
    set d [oxb::lean_header $corner [lindex $files 0] [lrange $files 1 end]]
    set srcs {}
    foreach p $parts {
        lassign $p t file sub k
        set pins [dict get [oxb::leak::netlist $file $sub] pins]
        set con {}
        foreach pin $pins {
            switch -- $pin {
                VPWR { lappend con ${t}_pwr } VGND { lappend con 0 } VNB { lappend con ${t}_nb } VPB { lappend con ${t}_pb }
                default {
                    set lv ""
                    foreach {re l} $iso { if {[regexp $re $pin]} { set lv $l; break } }
                    switch -- $lv { 0 { lappend con 0 } 1 { lappend con ${t}_pwr } out { lappend con ${t}_[string tolower $pin] } default { error "energy: no isolation level for $sub pin $pin" } }
                }
            }
        }
        append d "VP_$t ${t}_pwr 0 $wpwr\nVB_$t ${t}_pb 0 $wpb\nVN_$t ${t}_nb 0 $wnb\nX$t $con $sub\n"
        # the stored state (bits all 0) as .nodeset values: an operating
        # point started from nothing may sit on a latch's metastable point
        # (a crowbar current through its inverters)
        set cp [oxb::leak::copy [dict create dut $sub model oxb_pex file $file sub $sub kind [expr {$t eq "slice" ? "slice" : "cell"}] wells ""] \
            0 $t $vdd {} [dict create inputs $iso]]
        if {[regexp -line {^\.nodeset (.+)$} [dict get $cp deck] -> ns] && [string trim $ns] ne ""} {
            # bias/leak.tcl's copy puts node 0 on VPWR: shift to VGND = 0
            append d ".nodeset [join [lmap x $ns {regexp {^(v\([^)]*\))=(\S+)$} $x -> n val; format %s=%.6g $n [expr {$val + $vdd}]}] { }]\n"
        }
        lappend srcs [list $t VP_$t ${t}_pwr $k] [list $t VB_$t ${t}_pb $k] [list $t VN_$t ${t}_nb $k]
    }
    # the macro's well diodes, on sources of their own
    set g [oxb::wells::geometry oxb_cfg8x8 [list $b/macro/mag $b/mag] alone]
    append d "VB_wells wells_pb 0 $wpb\nVN_wells wells_nb 0 $wnb\n" [oxb::wells::spice wells $g VSUBS wells_nb wells_pb]
    lappend srcs [list wells VB_wells wells_pb 1] [list wells VN_wells wells_nb 1]
    set phases [list settle 0 $t0 entry_supply $t0 $t1 entry_bias $t1 $t2 dwell $t2 $t3 exit_bias $t3 $t4 exit_supply $t4 $t5 wake $t5 $t6]
    append d [oxb::control] "set numdgt=8\n" [oxb::tran 1e-9 $t6 [expr {$ts/200.0}]]
    foreach s $srcs {
        lassign $s t src node
        set ls [string tolower $src]
        append d "let p_$ls = v($node)*(-i($ls))\n"
        foreach {ph a z} $phases { append d "meas tran e_${ls}_$ph integ p_$ls from=[{*}$f $a] to=[{*}$f $z]\n" }
    }
    append d ".endc\n.end\n"
    file mkdir $work
    set fd $work/energy.spice
    set h [open $fd w]; puts -nonewline $h $d; close $h
    # a killed, failing or silent ngspice stops here, by name (char/ngrun.tcl)
    set lg [oxb::ngrun $fd $work/energy.log]
    set vals {}
    foreach l [split $lg \n] { if {[regexp {^(e_[a-z0-9_]+)\s*=\s*(\S+)} $l -> k x]} { dict set vals [string tolower $k] $x } }
    set tot 0.0; set per {}; set byph {}
    foreach s $srcs {
        lassign $s t src node k
        set ls [string tolower $src]
        foreach {ph a z} $phases {
            if {![dict exists $vals e_${ls}_$ph]} { error "energy at $corner: no e_${ls}_$ph in $work/energy.log" }
            set e [dict get $vals e_${ls}_$ph]
            if {$ph in {settle dwell wake}} continue
            if {$e > 0} {
                set tot [expr {$tot + $k*$e}]
                dict set per $t [expr {([dict exists $per $t] ? [dict get $per $t] : 0) + $k*$e}]
                dict set byph $ph [expr {([dict exists $byph $ph] ? [dict get $byph $ph] : 0) + $k*$e}]
            }
        }
    }
    return [dict create energy $tot parts $per phases $byph]
}

# ---------------------------------------------------------------- bank
# the "bank" and "parts" lines of a point file: dicts
proc oxb::sleep::read_point {file} {
    if {![file exists $file]} { error "no $file (its sleep_point check did not write it)" }
    set h [open $file]; set t [read $h]; close $h
    set bank ""; set parts ""; set sp ""
    foreach l [split $t \n] {
        if {[lindex $l 0] eq "bank"} { set bank [lrange $l 1 end] }
        if {[lindex $l 0] eq "parts"} { set parts [lrange $l 1 end] }
        if {[lindex $l 0] eq "split"} { set sp [lrange $l 9 end] }
    }
    if {$bank eq ""} { error "$file has no bank line" }
    if {$sp eq ""} { error "$file has no split line" }
    return [list $bank $parts $sp]
}
proc oxb::sleep::read_energy {file} {
    if {![file exists $file]} { error "no $file (its sleep energy run did not write it)" }
    set h [open $file]; set t [read $h]; close $h
    foreach l [split $t \n] { if {[lindex $l 0] eq "energy"} { return [lrange $l 1 end] } }
    error "$file has no energy line"
}
# the figures of SPEC.md 9 from the bank lines of every corner (dict corner
# -> bank dict): sleep_vs_nominal (tt 25 C) and sleep_vs_kit_sleep (the
# greatest ratio of every corner, and its corner)
proc oxb::sleep::figures {banks} {
    set tt tt_025C_1v80
    if {![dict exists $banks $tt]} { error "no bank line at $tt" }
    set b [dict get $banks $tt]
    set f1 [expr {[dict get $b ours_sleep]/[dict get $b kit_nominal]}]
    set worst ""
    dict for {c b} $banks {
        set r [expr {[dict get $b ours_sleep]/[dict get $b kit_sleep]}]
        if {$worst eq "" || $r > [lindex $worst 0]} { set worst [list $r $c] }
    }
    return [dict create sleep_vs_nominal $f1 sleep_vs_kit_sleep [lindex $worst 0] sleep_vs_kit_sleep_corner [lindex $worst 1]]
}
proc oxb::sleep::bank_main {root b out corners} {
    set banks {}; set energies {}; set partsd {}; set splits {}
    foreach c $corners {
        lassign [oxb::sleep::read_point $b/sleep/point_$c.txt] bank parts sp
        dict set banks $c $bank
        dict set partsd $c $parts
        dict set splits $c $sp
        dict set energies $c [oxb::sleep::read_energy $b/sleep/energy_$c.txt]
    }
    set fig [oxb::sleep::figures $banks]
    set fmtw {{w} {
        # an operating point's rounding, not a current (decaps at zero bias)
        if {abs($w) < 1e-21} { return "0" }
        if {$w >= 1e-9} { return [format "%.3g nW" [expr {$w*1e9}]] }
        if {$w >= 1e-12} { return [format "%.3g pW" [expr {$w*1e12}]] }
        return [format "%.3g fW" [expr {$w*1e15}]]
    }}
    set o "# Sleep: the bank holding its bits at a reduced supply (SPEC.md 8.7, 8.8)\n\n"
    append o "Regenerated by `make sleep-report` from the checks of `make test` (bias/sleep.tcl; retention voltages: reports/retention.txt).\n"
    append o "Power per held bit: the bank oxb_cfg8x8 (16 slices, PEX; its service row's clkbuf_16, buf_8, decap_8 x 12 and decap_4 x 18;\n"
    append o "the macro's dnwell/substrate and pwell/dnwell diodes from its drawn areas, every edge counted) over 64 bits, against\n"
    append o "64 kit `sdfxtp_1` (their layout extracted by the same flow, with their nwell/substrate junction by the kit's model of it,\n"
    append o "`sky130_fd_pr__model__parasitic__diode_ps2nw`; taps and their nwell not counted).  Clock stopped low, inputs at their isolation\n"
    append o "levels (data 0, SCE 0, WE 0); mean of the bits all 0 and all 1, every stored state confirmed after every operating point.\n"
    append o "Nominal: VDD, zero bias; best bias at nominal: the lowest of the plane.step grid (VNB 0 .. -0.4 V, VPB - VDD 0 .. 0.4 V).\n"
    append o "Sleep point: VPWR_sleep = the worst retention voltage of 8.7 (every flop, both states, zero and sleep bias, [spec::value retention.samples]\n"
    append o "mismatch samples) + [spec::value retention.margin] V, (VNB, VPB) the grid's lowest there.  The kit sleeps at its own: its worst\n"
    append o "retention voltage + the same margin, VNB = 0 (its pwell is the substrate), its best VPB.\n\n"
    append o "Retention (reports/retention.txt): the worst retention voltage over every mismatch sample, state and bias, and the\n"
    append o "sleep supply it gives (+ [spec::value retention.margin] V, rounded up to [spec::value retention.step] V):\n\n"
    append o "| corner | ours: worst | ours: VPWR_sleep | kit sdfxtp_1: worst | kit: VPWR_sleep |\n|---|---|---|---|---|\n"
    foreach c $corners {
        set wd [oxb::sleep::worst_drv $root/reports/retention.txt $c]
        append o "| $c | [dict get $wd ours] V | [oxb::sleep::rule_supply [dict get $wd ours]] V | [dict get $wd kit] V | [oxb::sleep::rule_supply [dict get $wd kit]] V |\n"
    }
    append o "\n"
    append o "| corner | ours nominal | ours, best bias at nominal (VNB, VPB) | ours at the sleep point (VPWR, VNB, VPB) | kit nominal | kit at its sleep point (VPWR, VPB) | kit at our VPWR_sleep, its best VPB | ours sleep / kit nominal | ours sleep / kit sleep | ours / kit at our supply |\n"
    append o "|---|---|---|---|---|---|---|---|---|---|\n"
    set lines {}
    dict for {c bk} $banks {
        dict with bk {}
        append o "| $c | [apply $fmtw $ours_nominal] | [apply $fmtw $ours_nominal_best] ($ours_nominal_best_vnb, $ours_nominal_best_vpb V) | [apply $fmtw $ours_sleep] ($vpwr_sleep, $vnb_sleep, $vpb_sleep V) | [apply $fmtw $kit_nominal] | [apply $fmtw $kit_sleep] ($kit_vpwr_sleep, $kit_vpb_sleep V) | [apply $fmtw $kit_at_ours] | [format %.3g [expr {$ours_sleep/$kit_nominal}]] | [format %.3g [expr {$ours_sleep/$kit_sleep}]] | [format %.3g [expr {$ours_sleep/$kit_at_ours}]] |\n"
        lappend lines "bank $bk"
    }
    append o "\nWhere the bank's sleep power goes (the bank's share of each part at the sleep point, per bit):\n\n"
    append o "| corner | [join [lmap p [dict keys [lrange [dict get $partsd [lindex $corners 0]] 8 end]] {string cat $p}] { | }] |\n"
    append o "|---|[string repeat ---| [llength [dict keys [lrange [dict get $partsd [lindex $corners 0]] 8 end]]]]\n"
    dict for {c p} $partsd {
        set pp [lrange $p 8 end]
        append o "| $c | [join [lmap {k w} $pp {apply $fmtw [expr {$w/64.0}]}] { | }] |\n"
    }
    append o "\nThe macro's wells apart (its dnwell's area, its dnwell's edge, its pwell) and the slices' share through their body\n"
    append o "terminals (source/drain junctions and GIDL: VNB from the nodes at VPWR, VPB to the nodes at 0) against their channels\n"
    append o "(VPWR to VGND), per bit at the sleep point; beside them the kit's whole sleep power and its nwell diode's part.  Bound:\n"
    append o "the wells alone over the kit's whole; where it exceeds the figure's goal no flop however drawn meets it in this bank.\n\n"
    append o "| corner | dnwell area | dnwell edge | pwell | slices: body terminals | slices: channels | kit sleep (its nwell) | ours wells alone / kit sleep |\n|---|---|---|---|---|---|---|---|\n"
    dict for {c sp} $splits {
        set bk [dict get $banks $c]
        set sl [dict get [lrange [dict get $partsd $c] 8 end] slices]
        set wsum [expr {[dict get $sp w_dn_area] + [dict get $sp w_dn_edge] + [dict get $sp w_pwell]}]
        append o "| $c | [apply $fmtw [expr {[dict get $sp w_dn_area]/64.0}]] | [apply $fmtw [expr {[dict get $sp w_dn_edge]/64.0}]] | [apply $fmtw [expr {[dict get $sp w_pwell]/64.0}]] | [apply $fmtw [expr {[dict get $sp slice_body]/64.0}]] | [apply $fmtw [expr {($sl - [dict get $sp slice_body])/64.0}]] | [apply $fmtw [dict get $bk kit_sleep]] ([apply $fmtw [dict get $bk kit_sleep_nwell]]) | [format %.3g [expr {$wsum/64.0/[dict get $bk kit_sleep]}]] |\n"
        lappend lines [format "bound corner %s wells_over_kit %.6g" $c [expr {$wsum/64.0/[dict get $bk kit_sleep]}]]
    }
    # ---- what the kit's models leave out (SPEC.md 4.5)
    append o "\nWhat the kit's models leave out (SPEC.md 4.5, check `kit_models`).  The well diodes' cards (`..._diode_ps2dn`, `..._diode_pw2dn`,\n"
    append o "the kit's `..._diode_ps2nw`) give N = 1.0791 and no NS, so ngspice scales their edge (sidewall) saturation current with\n"
    append o "temperature by NS = 1, its default, and their area current by N.  The figures and every table above use the cards as\n"
    append o "ngspice reads them (NS = 1): they are the kit's models as given, and when hot, where the dnwell's edge is the largest\n"
    append o "part of this bank's wells, the larger edge current of the two readings (near the cards' 30 C reference temperature\n"
    append o "the two differ little: the ratio column).  NS = N is the sensitivity: the same sleep points (chosen with NS = 1), per\n"
    append o "bit, the dnwell's area unchanged (it has no edge), the kit's nwell diode with NS = N as well:\n\n"
    append o "| corner | dnwell edge, NS = 1 | dnwell edge, NS = N | ratio | pwell, NS = 1 | pwell, NS = N | wells, NS = 1 | wells, NS = N | kit's nwell, NS = 1 | kit's nwell, NS = N | ours sleep / kit sleep, NS = 1 | ours sleep / kit sleep, NS = N | ours wells alone / kit sleep, NS = N |\n"
    append o "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    set nbanks {}; set bnd {}
    dict for {c sp} $splits {
        set bk [dict get $banks $c]
        set e1 [dict get $sp w_dn_edge]; set en [dict get $sp w_dn_edge_nsn]
        set w1 [expr {[dict get $sp w_dn_area] + $e1 + [dict get $sp w_pwell]}]
        set wn [dict get $sp w_macro_nsn]
        append o "| $c | [apply $fmtw [expr {$e1/64.0}]] | [apply $fmtw [expr {$en/64.0}]] | [expr {$e1 > 0 ? [format %.3g [expr {$en/$e1}]] : "-"}] | [apply $fmtw [expr {[dict get $sp w_pwell]/64.0}]] | [apply $fmtw [expr {[dict get $sp w_pwell_nsn]/64.0}]] | [apply $fmtw [expr {$w1/64.0}]] | [apply $fmtw [expr {$wn/64.0}]] | [apply $fmtw [dict get $bk kit_sleep_nwell]] | [apply $fmtw [dict get $bk kit_sleep_nwell_nsn]] | [format %.3g [expr {[dict get $bk ours_sleep]/[dict get $bk kit_sleep]}]] | [format %.3g [expr {[dict get $bk ours_sleep_nsn]/[dict get $bk kit_sleep_nsn]}]] | [format %.3g [expr {$wn/64.0/[dict get $bk kit_sleep_nsn]}]] |\n"
        lappend lines [format "nsn corner %s dn_edge_ratio %.6g wells %.6g wells_nsn %.6g ours_sleep_nsn %.6g kit_sleep_nsn %.6g wells_over_kit_nsn %.6g" $c [expr {$e1 > 0 ? $en/$e1 : 0}] [expr {$w1/64.0}] [expr {$wn/64.0}] [dict get $bk ours_sleep_nsn] [dict get $bk kit_sleep_nsn] [expr {$wn/64.0/[dict get $bk kit_sleep_nsn]}]]
        dict set nbanks $c [dict replace $bk ours_sleep [dict get $bk ours_sleep_nsn] kit_sleep [dict get $bk kit_sleep_nsn]]
        lappend bnd "$c [format %.3g [expr {$w1/64.0/[dict get $bk kit_sleep]}]] and [format %.3g [expr {$wn/64.0/[dict get $bk kit_sleep_nsn]}]]"
    }
    set fn [oxb::sleep::figures $nbanks]
    append o "\nWith NS = N, sleep_vs_kit_sleep (the greatest over the corners, as in SPEC.md 9) would be [format %.3g [dict get $fn sleep_vs_kit_sleep]] at [dict get $fn sleep_vs_kit_sleep_corner],\n"
    append o "against [format %.3g [dict get $fig sleep_vs_kit_sleep]] at [dict get $fig sleep_vs_kit_sleep_corner] with the cards as given (the figure).  The bound of the wells alone over the\n"
    append o "kit's whole sleep power, NS = 1 (the table above) and NS = N (the last column): [join $bnd {; }].\n"
    lappend lines [format "sensitivity sleep_vs_kit_sleep_nsn %.6g corner %s" [dict get $fn sleep_vs_kit_sleep] [dict get $fn sleep_vs_kit_sleep_corner]]
    set rev {}
    dict for {c bk} $banks { if {[dict get $bk vnb_sleep] < 0} { lappend rev "$c at VNB [dict get $bk vnb_sleep] V" } }
    append o "\nThe kit's `nfet_01v8` models have `agidl = 0` in every bin of every section the benches load (the `pfet_01v8_hvt`\n"
    append o "models do not): nfet GIDL, which grows with the drain-to-body voltage that reverse bias on VNB raises, is absent.  Every\n"
    append o "simulated saving of reverse bias on the nfets is therefore an upper bound: here the sleep points whose VNB is below 0\n"
    append o "([expr {[llength $rev] ? [join $rev {, }] : "none"}]), chosen as the grid's lowest, and what the tables and\n"
    append o "figures give there.  The kit flop's nfets (the same models, and the kit's `special_nfet_01v8`, also `agidl = 0`) lack it too.\n"
    append o "\nEntering and leaving sleep (SPEC.md 8.8: VPWR ramped in [spec::value seq.supply_ramp] s, the bodies in [spec::value seq.bias_ramp] s; one transient of\n"
    append o "the bank's parts, each part's count; a source's energy is counted where it gives energy, never credited where it takes\n"
    append o "some back).  Break-even: the sleep that saves that energy against idling at nominal (zero bias, clock stopped).\n\n"
    append o "| corner | enter + leave | of which wells (macro diodes) | slices | service row | break-even sleep |\n|---|---|---|---|---|---|\n"
    dict for {c e} $energies {
        set bk [dict get $banks $c]
        set pidle [expr {64*[dict get $bk ours_nominal]}]
        set psleep [expr {64*[dict get $bk ours_sleep]}]
        set et [dict get $e joules]
        set tbe [expr {$et/($pidle - $psleep)}]
        set pw [dict get $e parts]
        set ew [expr {[dict exists $pw wells] ? [dict get $pw wells] : 0}]
        set es [expr {[dict exists $pw slice] ? [dict get $pw slice] : 0}]
        append o [format "| %s | %.3g pJ | %.3g pJ | %.3g pJ | %.3g pJ | %.3g ms |\n" $c [expr {$et*1e12}] [expr {$ew*1e12}] [expr {$es*1e12}] [expr {($et-$ew-$es)*1e12}] [expr {$tbe*1e3}]]
        lappend lines [format "energy corner %s joules %.6g breakeven_s %.6g" $c $et $tbe]
    }
    append o "\nThe entry/exit sequence (checks sleep_seq_<corner>, SPEC.md 8.8), as verified on the extracted slice at tt_025C_1v80:\n\n"
    append o "!\[sleep entry and exit\](sleep_sequence.svg)\n"
    append o "\nFigures (SPEC.md 9): sleep_vs_nominal = ours at the tt 25 C sleep point / kit nominal at tt 25 C = [format %.3g [dict get $fig sleep_vs_nominal]] (goal <= [spec::value figure.sleep_vs_nominal]);\n"
    append o "sleep_vs_kit_sleep = the greatest of ours / kit at their sleep points over every corner = [format %.3g [dict get $fig sleep_vs_kit_sleep]] at [dict get $fig sleep_vs_kit_sleep_corner] (goal <= [spec::value figure.sleep_vs_kit_sleep]).\n"
    lappend lines [format "figure sleep_vs_nominal %.6g" [dict get $fig sleep_vs_nominal]]
    lappend lines [format "figure sleep_vs_kit_sleep %.6g corner %s" [dict get $fig sleep_vs_kit_sleep] [dict get $fig sleep_vs_kit_sleep_corner]]
    set h [open $b/sleep/bank.txt.tmp w]; puts $h [join $lines \n]; close $h
    file rename -force $b/sleep/bank.txt.tmp $b/sleep/bank.txt
    set h [open $out.tmp w]; puts -nonewline $h $o; close $h
    file rename -force $out.tmp $out
    puts [format "PASS bank sleep power (SPEC.md 8.8) at %d corners: sleep_vs_nominal %.3g, sleep_vs_kit_sleep %.3g (%s)" [llength $corners] [dict get $fig sleep_vs_nominal] [dict get $fig sleep_vs_kit_sleep] [dict get $fig sleep_vs_kit_sleep_corner]]
    return 0
}

# ---------------------------------------------------------------- main
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    set root [file normalize [lindex $argv 1]]
    set oxb::leak::root $root
    source $root/char/corners.tcl
    source $root/char/spice.tcl
    source $root/bias/wells.tcl
    set oxb::leak::hi_frac [spec::value func.high_level]
    set oxb::leak::lo_frac [spec::value func.low_level]
    if {[catch {
        switch -- $mode {
            plane  { lassign [lrange $argv 2 end] corner out; set st [oxb::sleep::plane_main $root $corner $out] }
            point  { lassign [lrange $argv 2 end] corner plane out; set st [oxb::sleep::point_main $root $corner $plane $out] }
            energy {
                lassign [lrange $argv 2 end] corner out
                set e [oxb::sleep::energy $root $corner [file normalize [file rootname $out]]]
                set h [open $out.tmp w]
                puts $h "energy [list corner $corner joules [dict get $e energy] parts [dict get $e parts] phases [dict get $e phases]]"
                close $h; file rename -force $out.tmp $out
                puts [format "PASS energy to enter and leave sleep at %s: %.4g pJ" $corner [expr {[dict get $e energy]*1e12}]]
                set st 0
            }
            bank   { set st [oxb::sleep::bank_main $root [lindex $argv 2] [lindex $argv 3] [lrange $argv 4 end]] }
            default { puts "usage: tclsh bias/sleep.tcl point|energy <root> <corner> <out> | bank <root> <build> <out.md> <corner>..."; set st 2 }
        }
    } err]} { puts "FAIL sleep $mode: $err"; exit 1 }
    exit $st
}
