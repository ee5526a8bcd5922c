# pnr.tcl -- damage cases of the P&R block: its LVS and body check (at the end
# of this file) and its DRC (pnr_drc: Magic drc(full),
# KLayout sky130A_mr.drc and sky130A.lydrc on the merged oxb_block).  The
# routed DEF gets one wire of a new net beside a routed met3 wire
# (tests/def_add_wire.tcl picks the spot by rule): one grid step under the
# met3 spacing (met3.2 / m3.2, 0.3 um) it must be failed by all three, for that
# rule alone; exactly at the rule it must pass.
#
# P&R needs every cell's Liberty and LEF, too costly per copy: the routed DEF
# and every cell's .mag are seeds of this run's build (never rebuilt here).
# Being a seed (make -o), the edited DEF remakes nothing by itself, and with
# .SECONDARY a missing merged layout is not remade while the DRC reports are
# newer than its (old) prerequisites: so each edit removes the merged layout
# and the three reports, and the merge and the DRCs run again.
set cells [lsort [glob -tails -directory [file join [file dirname [file normalize [info script]]] .. .. .. cells] oxb__*]]
damage::group pnr_drc [list \
    what "oxb_block: the routed DEF edited, merged again over the cells' .mag (seeds), Magic and KLayout DRC" \
    seed [concat build/pnr/oxb_block.def [lmap c $cells {string cat build/mag/ $c .mag}]]]
damage::group pnr_bodies [list \
    what "oxb_block: a cell's .mag (a seed) edited, merged again over the routed DEF (seed), extracted flat, netgen and the body check" \
    seed [concat build/pnr/oxb_block.def build/pnr/oxb_block.v [lmap c $cells {string cat build/mag/ $c .mag}]]]
unset cells
# the edit: a met3 wire at the rule + delta (um) beside a routed met3 wire
proc damage::pnr_wire {delta} {
    damage::writes build/pnr/oxb_block.def
    foreach f {mag magic_drc.rpt mr.lyrdb mr.lyrdb.rc feol.lyrdb feol.lyrdb.rc} {
        file delete -force [damage::path build/pnr/$f]
    }
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    damage::run tclsh tests/def_add_wire.tcl build/pnr/oxb_block.def \
        $::env(PDK_ROOT)/$pdk/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef \
        build/mag met3 $delta build/pnr/def_add_wire.txt
}
damage::pair pnr_met3_spacing {
    group pnr_drc gate "P&R block DRC" kind "routed met3 spacing" limit "met3.2: 0.3 um"
    measure {build/pnr/def_add_wire.txt {met3 spacing (\S+) um}}
} {
    value "a met3 wire of a new net 0.300 um beside a routed met3 wire"
    edit {damage::pnr_wire 0}
    near {0.300 0.0001}
    expect {pnr_drc {}}
} {
    value "a met3 wire of a new net 0.295 um beside a routed met3 wire (one 5 nm grid step under)"
    edit {damage::pnr_wire -0.005}
    near {0.295 0.0001}
    expect {pnr_drc {magic_drc_errors \d+ \[(\d+ x Metal3 spacing < 0\.3\S* \(met3\.2\) in [^;]*;)+\]; mr klayout_drc_errors \d+ \(\d+ rules\) \[m3\.2 x\d+\]; lydrc klayout_drc_errors \d+ \(\d+ rules\) \[m3\.2 x\d+\] }}
}

# The block's LVS and body check (pnr_lvs, pnr_bodies: one netlist extracted
# flat with the block's own labels only).  A seeded cell layout loses shapes:
# the rects of one layer in a band of y (Magic units of 0.005 um, the .mag's
# own); the merged layout and what is made from it are removed, so that the
# merge, the extraction and netgen run again (as damage::pnr_wire does).
proc damage::pnr_mag_drop {cell layer y0 y1} {
    set f build/mag/$cell.mag
    damage::keep $f
    set out {}; set in 0; set n 0
    foreach l [split [damage::slurp [damage::path $f]] \n] {
        if {[regexp {^<< (\S+) >>} $l -> sec]} { set in [expr {$sec eq $layer}] }
        if {$in && [regexp {^rect \S+ (-?\d+) \S+ (-?\d+)} $l -> a b] && $a >= $y0 && $b <= $y1} { incr n; continue }
        lappend out $l
    }
    if {!$n} { error "no $layer rect of $cell between y $y0 and $y1" }
    damage::spit [damage::path $f] [join $out \n]
    foreach d {mag ext} { file delete -force [damage::path build/pnr/$d] }
}
damage::case pnr_c1a_tap_via {
    group pnr_bodies side past gate "P&R block LVS and bodies" kind "C1a: tap's VNB via" limit "every pwell reaches VNB through a drawn tap"
    value "the tap's via1 onto the VNB strap removed (every tap of the block; the tap's .mag, y 1.36..1.64 um)"
    edit {damage::pnr_mag_drop oxb__tapvb_1 via1 272 328}
    expect {pnr_lvs {pin matching failed \(.*\(no pin, node is [aw]_\S+#\)/VNB, VNB/\(no matching pin\)\)|net counts differ} pnr_bodies {bodies not on their straps \(on [aw]_\S+# x\d+}}
}
damage::case pnr_c2_no_dnwell {
    group pnr_bodies side past gate "P&R block LVS and bodies" kind "C2: deep nwell under a cell" limit "every pwell isolated by dnwell"
    value "the scan mux (one instance, u_mux) drawn without dnwell, so the block repeats none under it"
    edit {damage::pnr_mag_drop oxb__mux2_1 dnwell -1000000 1000000}
    expect {pnr_lvs {net counts differ \(\d+ vs \d+\);.* netlists do not match} pnr_bodies {\(on VSUBS x\d+\)}}
}

# One deck failing alone (the three verdicts are ANDed; the FAIL line gives
# each deck's count): the tap cell's via1 onto the VNB strap (a seed's .mag,
# every tap of the block) drawn one grid step narrower than Magic's via1
# width rule (0.26 um: via.1a 0.15 cut + 2 x via.4a 0.055 enclosure), its
# met1 and met2 kept whole.  Magic flags the width (drc(full) on its own
# database); the GDS it writes for a 0.255 um via1 area holds no cut at all
# (a cut needs 0.15 + 2 x 0.055), so both KLayout decks see whole met1 and
# met2 and pass.  The twin is pnr_met3_spacing_inside: the block as drawn,
# the tap's via1 exactly 0.26 um wide, passes all three.
proc damage::pnr_tap_via_narrow {} {
    set f build/mag/oxb__tapvb_1.mag
    damage::keep $f
    set t [damage::slurp [damage::path $f]]
    # the via1 area x 108..160, y 274..326 (Magic units of 0.005 um) ends at
    # x 159; the column 159..160 gets met1 and met2
    foreach {old new} {
        "rect 108 317 160 326\n" "rect 108 317 159 326\n"
        "rect 151 283 160 317\n" "rect 151 283 159 317\n"
        "rect 108 274 160 283\n" "rect 108 274 159 283\n"
        "<< metal1 >>\n" "<< metal1 >>\nrect 159 274 160 326\n"
        "<< metal2 >>\n" "<< metal2 >>\nrect 159 274 160 326\n"} {
        if {[regexp -all -- [string map {\n \\n + \\+} $old] $t] != 1} { error "'[string trim $old]' is not once in $f" }
        set t [string map [list $old $new] $t]
    }
    damage::spit [damage::path $f] $t
    foreach g {mag magic_drc.rpt mr.lyrdb mr.lyrdb.rc feol.lyrdb feol.lyrdb.rc} {
        file delete -force [damage::path build/pnr/$g]
    }
}
damage::case pnr_one_deck_past {
    group pnr_drc side past gate "P&R block DRC" kind "one deck alone (Magic): the tap's via1 narrower than its rule"
    limit "via1 width 0.26 um (via.1a + 2 x via.4a)"
    value "the tap's via1 onto the VNB strap 0.255 um wide (one grid step under), its met1 and met2 whole: every tap of the block"
    edit {damage::pnr_tap_via_narrow}
    expect {pnr_drc {magic_drc_errors \d+ \[\d+ x Via1 width < 0\.26um \(via\.1a \+ 2 \* via\.4a\) in [^;]*;\]; mr klayout_drc_errors 0 \(161 rules\); lydrc klayout_drc_errors 0 \(372 rules\) \(build/pnr\)}}
}
