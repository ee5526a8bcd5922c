# pnr.tcl -- damage cases of the P&R block's DRC (pnr_drc: Magic drc(full),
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
