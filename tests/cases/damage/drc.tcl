# drc.tcl -- damage cases of the DRC checks in context (the cell between taps
# and end caps, beside itself and every other cell, tcl/oxb_context.tcl):
# <cell>.drc_magic (Magic drc(full), the kit's sky130A.tech), <cell>.drc_mr
# (the kit's sky130A_mr.drc) and <cell>.drc_feol (the kit's sky130A.lydrc with
# FEOL on, tcl/lydrc_feol.tcl).  Each limit sits exactly at a rule: the twin
# at the rule must pass all three decks; the case 0.005 um (one grid step)
# past it must fail every deck that checks the rule, and for that rule only
# (the reason names the one violated category: KLayout "[rule xN]", Magic
# "[<why> xN]", nothing else listed).  Decks without the rule:
# sky130A_mr.drc has no diff/tap.8 and no nwell.5; the FEOL deck's nwell.6
# (dnwell.enclosing(nwell)) does not measure the ring's inner edge (see
# drc_nwell_in_past).
# New shapes sit 0.30 um or more from the cell's sides and away from the
# rails, so every placement in the context (abutted, beside other cells) sees
# only the shape's own distance.
namespace eval drccase {}
# a reason that lists one rule and nothing else
proc drccase::re {s} { regsub -all {[][(){}.*+?^$\\|]} $s {\\&} }
proc drccase::kl {rule} {
    return "klayout_drc_errors \\d+ \\(\\d+ rules\\) \\\[[drccase::re $rule] x\\d+\\\] \\(build/"
}
proc drccase::mg {why} {
    return "magic_drc_errors \\d+ \\\[[drccase::re $why] x\\d+\\\] \\(build/"
}
# Seeds: the layouts of every cell but the one a group edits, from this run's
# build (a copy then builds one layout and the context, not every layout).
set drccase::root [file normalize [file join [file dirname [info script]] .. .. ..]]
proc drccase::mags_but {cell} {
    lmap c [lsort [glob -tails -directory $drccase::root/cells oxb__*]] {
        if {$c eq $cell} continue
        string cat build/mag/$c.mag
    }
}
# every deck of a cell passes (the twin at the rule)
proc drccase::pass {cell} {
    return [list $cell.drc_magic {} $cell.drc_mr {} $cell.drc_feol {}]
}

# ---------------------------------------------------------------- inv_1 pairs
# one pair on oxb__inv_1: the text OLD of its layout script becomes IN (the
# twin at the rule) or PAST (one grid step past it); PAST must be failed by
# each deck in FAILS {check-suffix reason-regexp ...} for that rule alone
proc drccase::pair {name what gate kind limit old in inval past pastval fails} {
    set cell oxb__inv_1
    set script cells/$cell/$cell.tcl
    damage::group $name [list what "$cell: $what; DRC of its context in the copy" \
        prebuild [list build/ctx/$cell/ctx.gds] seed [drccase::mags_but $cell]]
    damage::pair $name [list group $name gate $gate kind $kind limit $limit] \
        [list value $inval edit [list damage::replace $script $old $in] expect [drccase::pass $cell]] \
        [list value $pastval edit [list damage::replace $script $old $past] \
             expect [concat {*}[lmap {deck re} $fails {list $cell.$deck $re}]]]
}
set ypin "oxb::pin Y locali 0.98 1.45 1.15 4.78 2 output signal"

# li.3: pin A's li1 widened towards Y's li1 (x 0.98)
drccase::pair drc_li_space "pin A's li1 widened towards Y's li1" "DRC li1" "li1 spacing (li.3)" "0.17 um" \
    "oxb::rect locali 0.605 2.30 0.775 3.30" \
    "oxb::rect locali 0.605 2.30 0.81 3.30" "A's li1 right edge 0.775 -> 0.81: 0.17 from Y's li1 (x 0.98)" \
    "oxb::rect locali 0.605 2.30 0.815 3.30" "A's li1 right edge 0.775 -> 0.815: 0.165 from Y's li1" \
    [list drc_magic [drccase::mg "Local interconnect spacing < 0.17um (li.3)"] drc_mr [drccase::kl li.3] drc_feol [drccase::kl li.3]]

# met1.2: two met1 pads (0.25 x 0.40 and 0.26 x 0.40: above met1.6's
# 0.083 um2), between the VGND rail and the poly contact
drccase::pair drc_m1_space "two met1 pads added, one grid step apart from the rule" "DRC met1" "met1 spacing (met1.2 / m1.2)" "0.14 um" \
    $ypin \
    "$ypin\noxb::rect metal1 0.30 1.00 0.55 1.40\noxb::rect metal1 0.69 1.00 0.95 1.40" "met1 pads x 0.30..0.55 and 0.69..0.95 (y 1.00..1.40): 0.14 apart" \
    "$ypin\noxb::rect metal1 0.30 1.00 0.55 1.40\noxb::rect metal1 0.685 1.00 0.95 1.40" "met1 pads x 0.30..0.55 and 0.685..0.95: 0.135 apart" \
    [list drc_magic [drccase::mg "Metal1 spacing < 0.14um (met1.2)"] drc_mr [drccase::kl m1.2] drc_feol [drccase::kl m1.2]]

# met1.1: a met1 line 1.00 long (0.135 x 1.00 = 0.135 um2: above met1.6 either way)
drccase::pair drc_m1_width "a met1 line added at and under the minimum width" "DRC met1" "met1 width (met1.1 / m1.1)" "0.14 um" \
    $ypin \
    "$ypin\noxb::rect metal1 0.60 3.60 0.74 4.60" "met1 line x 0.60..0.74, y 3.60..4.60: 0.14 wide" \
    "$ypin\noxb::rect metal1 0.60 3.60 0.735 4.60" "met1 line x 0.60..0.735: 0.135 wide" \
    [list drc_magic [drccase::mg "Metal1 width < 0.14um (met1.1)"] drc_mr [drccase::kl m1.1] drc_feol [drccase::kl m1.1]]

# diff/tap.8: the template's p-diff window starts at pdiff_ymin 3.58, 0.18
# above the top nwell's edge (3.40): inv_1's pfet diffusion (from 3.86) is
# moved down to it and one step past it.  sky130A_mr.drc has no diff/tap.8:
# the past case names Magic and the FEOL deck.
drccase::pair drc_pdiff_nwell "the pfet's p-diff moved down to the top nwell's edge" "DRC wells" "nwell enclosure of p-diff (diff/tap.8)" "0.18 um" \
    "oxb::fet pfethvt 0.18 3.86 1.20 4.86" \
    "oxb::fet pfethvt 0.18 3.58 1.20 4.86" "p-diff from y 3.58 (the template's pdiff_ymin): 0.18 inside the nwell (from 3.40)" \
    "oxb::fet pfethvt 0.18 3.575 1.20 4.86" "p-diff from y 3.575: 0.175 inside the nwell" \
    [list drc_magic [drccase::mg "N-well overlap of P-Diffusion < 0.18um (diff/tap.8)"] drc_feol [drccase::kl difftap.8]]

# ---------------------------------------------------------------- nwell ring
# The nwell ring closing the dnwell (tcl/oxb_template.tcl header) overlaps
# the dnwell edge by 0.40 outside (nwell.5) and 1.03 inside (nwell.6).  Both
# sit exactly at the rule in the end cap's context as drawn: the left end cap
# (dnwell from x 0.40, its nwell column 0 .. 1.43) and the block's bottom and
# top edge (oxb::edge_wells: dnwell 0.20 past the rows, nwell 0.40 beyond it).
# One twin at both rules, one case past each.  Magic checks both in one rule
# (nwell.5a, 7); sky130A_mr.drc has nwell.6 (on the nwell's holes) but no
# nwell.5; the FEOL deck has nwell.5, and its nwell.6
# (dnwell.enclosing(nwell)) only measures nwell lying wholly inside the
# dnwell, never a ring's inner edge: the inner case names Magic and mr.
# The edge_wells edit reaches the context through its rule (mk/views.mk
# lists tcl/oxb_template.tcl: context.tcl calls oxb::edge_wells) and through
# the end cap's layout, which sources the template (the others are seeds).
damage::group drc_nwell_ring [list \
    what "the left end cap's nwell ring and the block-edge nwell strips (oxb::edge_wells) cut one step short; DRC of the end cap's context in the copy" \
    prebuild {build/ctx/oxb__endcapl_4/ctx.gds} seed [drccase::mags_but oxb__endcapl_4]]
damage::case drc_nwell_ring_inside {
    group drc_nwell_ring side inside gate "DRC wells" kind "nwell ring overlap of the dnwell edge (nwell.5, nwell.6)"
    limit "0.40 um outside, 1.03 um inside"
    value "as drawn: end cap nwell 0 .. 1.43 over dnwell from 0.40 (0.40 out, 1.03 in); edge strips 0.40 beyond the dnwell"
    edit {}
    expect {oxb__endcapl_4.drc_magic {} oxb__endcapl_4.drc_mr {} oxb__endcapl_4.drc_feol {}}
}
damage::case drc_nwell_in_past [list \
    group drc_nwell_ring side past gate "DRC wells" kind "nwell ring overlap inside the dnwell edge (nwell.6)" \
    limit "1.03 um" \
    value "the end cap's pwell (the ring's hole) from x 1.425 instead of 1.43: 1.025 inside the dnwell edge" \
    edit {damage::replace cells/oxb__endcapl_4/oxb__endcapl_4.tcl {oxb::rect pwell 1.43 $oxb::nwb_y1} {oxb::rect pwell 1.425 $oxb::nwb_y1}} \
    expect [list oxb__endcapl_4.drc_magic [drccase::mg "N-well overlap of Deep N-well < 0.4um outside, 1.03um inside (nwell.5a, 7)"] \
                 oxb__endcapl_4.drc_mr [drccase::kl nwell.6]]]
damage::case drc_nwell_out_past [list \
    group drc_nwell_ring side past gate "DRC wells" kind "nwell ring overlap outside the dnwell edge (nwell.5)" \
    limit "0.40 um" \
    value "oxb::edge_wells' bottom nwell strip from 0.395 below the dnwell instead of 0.40 (the template: the end cap's layout, which sources it, and so the context rebuilt)" \
    edit {damage::replace tcl/oxb_template.tcl {nwell $x0 [expr {$y0-$e-0.40}]} {nwell $x0 [expr {$y0-$e-0.395}]}} \
    expect [list oxb__endcapl_4.drc_magic [drccase::mg "N-well overlap of Deep N-well < 0.4um outside, 1.03um inside (nwell.5a, 7)"] \
                 oxb__endcapl_4.drc_feol [drccase::kl nwell.5]]]
