# macro_drc.tcl -- damage cases of the DRC checks of the slice and the bank:
# tile.drc_* on oxb_cfg_tile_ctx (the slice in three rows between end caps,
# macro/oxb_cfg_tile_ctx.tcl) and macro.drc_* on oxb_cfg8x8, each by Magic
# drc(full), the kit's sky130A_mr.drc and the kit's sky130A.lydrc with FEOL on
# (mk/macro.mk).  The edit is to a shape the macro's own layout script draws:
# the twin puts it exactly at the rule's spacing (all three decks pass), the
# past case one 0.005 um grid step closer (every deck fails, for that rule
# alone: the reason lists the one violated category, KLayout "[rule xN]",
# Magic "[<why> xN]", and names the report under build/macro/drc).
# Seeds: the layouts of the cells the macro uses (and, for the bank, the
# slice), so that a copy builds one layout, its GDS and its three decks.
namespace eval mdrc {
    variable cells {oxb__sedfxtp_1 oxb__tapvb_1 oxb__endcapl_4 oxb__endcapr_4 oxb__decap_4
                    oxb__decap_8 oxb__fill_2 oxb__clkbuf_16 oxb__buf_8}
}
proc mdrc::seeds {args} {
    concat [lmap c $mdrc::cells {string cat build/mag/$c.mag}] build/tech/sky130A_feol.drc $args
}
# a reason that lists one rule and nothing else (drccase::re of drc.tcl,
# loaded first, quotes the text)
proc mdrc::kl {rule} {
    return "klayout_drc_errors \\d+ \\(\\d+ rules\\) \\\[[drccase::re $rule] x\\d+\\\] \\(\\S*build/macro/drc/"
}
proc mdrc::mg {why} {
    return "magic_drc_errors \\d+ \\\[[drccase::re $why] x\\d+\\\] \\(\\S*build/macro/drc/"
}
# every deck of CHECK (tile or macro) passes, or fails with the reasons given
proc mdrc::pass {top} { list $top.drc_magic {} $top.drc_mr {} $top.drc_feol {} }
proc mdrc::fail {top why rule} {
    list $top.drc_magic [mdrc::mg $why] $top.drc_mr [mdrc::kl $rule] $top.drc_feol [mdrc::kl $rule]
}

# ---------------------------------------------------------------- the slice
# met3.2 / m3.2: each flop's D pad (met3, local x 6.85..7.60, y 2.935..3.265)
# widened left towards the rise of its Q bar (met3, x 5.95..6.25, from y 3.135)
damage::group macro_drc_tile [list \
    what "oxb_cfg_tile: its layout script edited; the slice's context, its GDS and its three DRC decks in the copy" \
    seed [mdrc::seeds]]
damage::pair tile_drc_m3_space [list group macro_drc_tile gate "slice DRC (tile.drc_*)" \
    kind "met3 spacing (met3.2 / m3.2)" limit "0.30 um"] [list \
    value "every D pad's left edge fx+6.85 -> fx+6.55: 0.30 from its Q bar's rise (fx+6.25)" \
    edit {damage::replace macro/oxb_cfg_tile.tcl {oxb::rect metal3 [expr {$fx+6.85}]} {oxb::rect metal3 [expr {$fx+6.55}]}} \
    expect [mdrc::pass tile]] [list \
    value "every D pad's left edge fx+6.85 -> fx+6.545: 0.295 from its Q bar's rise" \
    edit {damage::replace macro/oxb_cfg_tile.tcl {oxb::rect metal3 [expr {$fx+6.85}]} {oxb::rect metal3 [expr {$fx+6.545}]}} \
    expect [mdrc::fail tile "Metal3 spacing < 0.3um (met3.2)" m3.2]]

# ---------------------------------------------------------------- the bank
# met4.2 / m4.2: the VGND column (met4, x 0.40..0.80, the bank's height)
# widened right towards the VPWR column (x 1.40..1.80)
damage::group macro_drc_bank [list \
    what "oxb_cfg8x8: its layout script edited; its GDS and its three DRC decks in the copy (the slice's layout seeded)" \
    seed [mdrc::seeds build/macro/mag/oxb_cfg_tile.mag]]
damage::pair bank_drc_m4_space [list group macro_drc_bank gate "bank DRC (macro.drc_*)" \
    kind "met4 spacing (met4.2 / m4.2)" limit "0.30 um"] [list \
    value "the VGND column's right edge 0.80 -> 1.10: 0.30 from the VPWR column (1.40)" \
    edit {damage::replace macro/oxb_cfg8x8.tcl {oxb::rect metal4 [expr {$oxm::x_vgnd-0.2}] 0 [expr {$oxm::x_vgnd+0.2}] $TOP} {oxb::rect metal4 [expr {$oxm::x_vgnd-0.2}] 0 [expr {$oxm::x_vgnd+0.5}] $TOP}} \
    expect [mdrc::pass macro]] [list \
    value "the VGND column's right edge 0.80 -> 1.105: 0.295 from the VPWR column" \
    edit {damage::replace macro/oxb_cfg8x8.tcl {oxb::rect metal4 [expr {$oxm::x_vgnd-0.2}] 0 [expr {$oxm::x_vgnd+0.2}] $TOP} {oxb::rect metal4 [expr {$oxm::x_vgnd-0.2}] 0 [expr {$oxm::x_vgnd+0.505}] $TOP}} \
    expect [mdrc::fail macro "Metal4 spacing < 0.3um (met4.2)" m4.2]]
