# ties.tcl -- damage cases of the body ties through drawn metal only (SPEC.md
# 5.3, gate.ties_metal_only: macro.ties on the bank oxb_cfg8x8, pnr_ties on the
# P&R block oxb_block; fault.tap_vpb_cut).  In both, the end caps' n-taps tie
# every row's nwell to VPB, so a tap whose metal path is cut still joins VPB
# through the well (the flat LVS and body checks of the bank and block pass);
# the ties check must fail it, for its term: n-taps not on VPB, p-taps not
# on VNB by drawn metal.  VPB and VNB alike:
#   *_via_past          one tap's via1 onto the strap removed (a copy of the
#                       tap cell without it, for that one tap only)
#   *_strap_cut_past    the strap cut 0.10 um on both sides of each tap (in the
#                       tap cell, and in the slices' own strap over the taps)
#   *_strap_cut_inside  the twin, where metal still reaches the tap:
#     block: one tap's strap cut on its left side only (a copy of the tap
#            cell); the block feeds each row's strap from three met4 stripes,
#            so the strap reaches the tap from the right.
#     bank:  one tap's strap cut on both sides (a copy of the tap cell) and
#            drawn again by the bank over the tap.  The bank feeds each row's
#            strap at its right end only, so any one cut, even on one side of
#            one tap, leaves the strap left of it (taps, the left end cap's
#            n-tap) without a metal tie: the check rightly fails that.
# The one-tap copies are written from the tap's .mag of the copy (made again
# first, so a restored tap script is built before it is read).
# The latch-up distance term, each diffusion against the tied taps of its own
# well: a pair in the bank and one in the block, one tap replaced by
# oxb__fill_2 (measured distances, pinned); the block's strap-cut cases fail
# it too.  Last, ties_unit: min and max of the distances the check reports,
# each turned in a copy of klayout/ties.py.
namespace eval damage::ties {
    variable tap  cells/oxb__tapvb_1/oxb__tapvb_1.tcl
    variable tile macro/oxb_cfg_tile.tcl
    variable bank macro/oxb_cfg8x8.tcl
    variable tapmag build/mag/oxb__tapvb_1.mag
    variable tap_end  "oxb::end_cell oxb__tapvb_1 \$outdir"
    variable bank_end "select top cell\nproperty LEFclass BLOCK"
    # each strap's y span (the template's names), the tap's via1 on it
    # (x, y in um) and the strap's band of y in the .mag (0.005 um units)
    variable strap {VPB {vpb_y0 vpb_y1 0.305 0.60 92 148} VNB {vnb_y0 vnb_y1 0.67 1.50 272 328}}
    # the cuts (um, tap cell x) and the same in .mag units
    variable cuts  {left {0 0.10} right {0.82 0.92}}
}

# ---- every tap: the strap cut 0.10 um at both edges of the tap cell and,
# in the bank, of the slices' own strap over each tap
proc damage::ties::cut_all {net {tile 1}} {
    variable strap; variable cuts
    lassign [dict get $strap $net] y0 y1
    set c ""; set t ""
    dict for {s ab} $cuts {
        lassign $ab a b
        append c "oxb::erase_rect metal2 $a \$oxb::$y0 $b \$oxb::$y1\n"
        append t "foreach x \$oxm::tx { oxb::erase_rect metal2 \[expr {\$x+$a}\] \$oxb::$y0 \[expr {\$x+$b}\] \$oxb::$y1 }\n"
    }
    damage::replace $::damage::ties::tap $::damage::ties::tap_end "$c$::damage::ties::tap_end"
    if {$tile} {
        set line "oxb::rect metal2 0 \$oxb::$y0 \$W \$oxb::$y1\n"
        damage::replace $::damage::ties::tile $line "$line$t"
    }
}

# ---- one tap: a copy of the tap's .mag, named NAME in build/mag, edited by
# OP: via (its via1 onto the strap dropped) or cut SIDES (its met2 in the
# strap's band clipped 0.10 um at those edges).  Returns the new cell's name.
proc damage::ties::variant {net op {sides {}}} {
    variable strap; variable cuts
    # the tap's .mag from the copy's tap script as it is now
    if {[damage::make [damage::path $::damage::ties::tapmag]]} { error "the tap's .mag did not build" }
    lassign [dict get $strap $net] - - - - b0 b1
    set xa 0; set xb 184
    foreach s $sides {
        lassign [dict get $cuts $s] a b
        if {$a == 0} { set xa [expr {round($b*200)}] } else { set xb [expr {round($a*200)}] }
    }
    set out {}; set sec ""; set n 0
    foreach l [split [damage::slurp [damage::path $::damage::ties::tapmag]] \n] {
        regexp {^<< (\S+) >>} $l -> sec
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> x0 y0 x1 y1] && $y0 >= $b0 && $y1 <= $b1} {
            if {$op eq "via" && $sec eq "via1"} { incr n; continue }
            if {$op eq "cut" && $sec eq "metal2"} {
                incr n
                set x0 [expr {max($x0, $xa)}]; set x1 [expr {min($x1, $xb)}]
                if {$x1 > $x0} { lappend out "rect $x0 $y0 $x1 $y1" }
                continue
            }
        }
        lappend out $l
    }
    if {!$n} { error "no $op shape of $net in the tap's layout" }
    set name oxb__tapvb_1_[join [concat [string tolower $net] $op $sides] _]
    damage::spit [damage::path build/mag/$name.mag] [join $out \n]
    damage::say "variant $name: $n shapes of the tap's $net strap band edited ($op $sides)"
    return $name
}

# ---- the bank: its service row's first tap (S2, x 3.68) is the one-tap copy;
# with redraw, the bank draws over it again what the copy lost (the via stack,
# or the strap across the tap and its cuts)
proc damage::ties::bank_one {net op {sides {}} {redraw 0}} {
    variable bank
    lassign [dict get $::damage::ties::strap $net] y0 y1 vx vy
    set v [damage::ties::variant $net $op $sides]
    damage::replace $bank {    lappend uses [list $c S$n $x 0 R0 $w]} \
        "    if {\$c eq \"oxb__tapvb_1\" && !\[info exists one_tap\]} { set one_tap \$x; set c $v }
    lappend uses \[list \$c S\$n \$x 0 R0 \$w\]"
    if {$redraw} {
        if {$op eq "via"} {
            set draw "oxb::via_to_m2 \[expr {\$one_tap+$vx}\] $vy\n"
        } else {
            set draw "oxb::rect metal2 \[expr {\$one_tap-0.2}\] \$oxb::$y0 \[expr {\$one_tap+1.12}\] \$oxb::$y1\n"
        }
        damage::replace $bank $::damage::ties::bank_end "$draw$::damage::ties::bank_end"
    }
}

damage::group ties_bank {
    what "oxb_cfg8x8: the tap, slice and bank layouts edited (the other cells' .mag are seeds); the bank's GDS and its ties check in the copy"
    prebuild {build/macro/mag/oxb_cfg8x8.gds}
    seed {build/mag/oxb__sedfxtp_1.mag build/mag/oxb__endcapl_4.mag build/mag/oxb__endcapr_4.mag
          build/mag/oxb__decap_4.mag build/mag/oxb__decap_8.mag build/mag/oxb__fill_2.mag
          build/mag/oxb__clkbuf_16.mag build/mag/oxb__buf_8.mag}
}
# n: the bank's taps of the kind; one: those of one tap cell (its two n-taps,
# bottom strip and pfet well, are joined on li1)
foreach {net tap n one x} {VPB n-tap 94 2 3.860 VNB p-tap 38 1 4.225} {
    set lc [string tolower $net]
    set common [list group ties_bank gate "bank body ties through drawn metal" \
        limit "every $tap reaches $net through tap, licon, li1 and metal (no well)"]
    damage::case bank_${lc}_via_past [dict merge $common [list side past kind "one tap's $net via" \
        value "the service row's first tap without its $net via1 (one tap of 38; its well still joins $net)" \
        edit [list damage::ties::bank_one $net via] \
        expect [list macro.ties "^FAIL .*: $one of $n ${tap}s not on $net by drawn metal \\(first: $tap of oxb__tapvb_1_${lc}_via at \\($x, "]]]
    damage::pair bank_${lc}_strap_cut [dict merge $common [list kind "$net strap cut beside the taps"]] [list \
        value "the service row's first tap with its $net strap cut 0.10 um on both sides, the strap drawn again by the bank across the tap" \
        edit [list damage::ties::bank_one $net cut {left right} 1] \
        expect {macro.ties {}}] [list \
        value "the $net strap cut 0.10 um on both sides of each tap, in the tap and in every slice (the wells still join $net)" \
        edit [list damage::ties::cut_all $net] \
        expect [list macro.ties "^FAIL .*: [expr {$n == 94 ? 85 : 38}] of $n ${tap}s not on $net by drawn metal \\(first: $tap of oxb__(tapvb_1|endcapl_4) at "]]
}

# ---- the latch-up distance in the bank: each diffusion against the tied taps
# of its own well (the pwells of the rows are isolated from each other by the
# nwell strips and the dnwell under them).  One tap replaced by oxb__fill_2:
# the same two sites, wells, rails and straps, no tap.
#   past:   slice B of word row 4 (R0, y 21.76) without its first tap (T0,
#           x 44.62): a copy of the slice's .mag with that one use renamed,
#           used by that slice only.  Its F1's n-diffusions (x 45.72) lie
#           16.005 um from the p-tap of its T1 (x 61.725), its F0's (x 44.09)
#           15.235 um from that of slice A's T1 (x 28.855): the nearest p-taps
#           of their isolated pwell.  The p-taps of the rows above and below
#           lie nearer, in other pwells (the check before it measured within
#           the well passed this layout).
#   inside: the service row's last tap (x 68.08, its site 140) so replaced:
#           the row's right decap_4's n-diffusion (x 71.58) then lies 14.665 um
#           from the nearest p-tap of its pwell (the tap at x 56.12).
# No one tap's loss in the bank lands nearer the limit: the farthest
# n-diffusion then lies 14.665 um away or less (service row), or 16.005 um or
# more (word rows: any tap of theirs; every p-tap tried on the bank as drawn).
# No tap of a word row has a free site beside it to move into.
# The farthest n-diffusion from a tied p-tap of its own well (the report's
# "farthest" line) is the measured value: 10.025 um in the bank as drawn.
# the copy of the slice: its T0 use renamed, with timestamp 0 as
# oxm::write_uses writes its uses (the fill's own stamp differs)
proc damage::ties::bank_slice_notap {k} {
    set tile build/macro/mag/oxb_cfg_tile.mag
    if {[damage::make [damage::path $tile]]} { error "the slice's .mag did not build" }
    set t [damage::slurp [damage::path $tile]]
    if {[regsub {\nuse oxb__tapvb_1 +T0([^\n]*)\ntimestamp \d+\n} $t "\nuse oxb__fill_2 T0\\1\ntimestamp 0\n" t] != 1} {
        error "no use T0 of oxb__tapvb_1 in $tile"
    }
    damage::spit [damage::path build/macro/mag/oxb_cfg_tile_t0fill.mag] $t
    damage::replace $::damage::ties::bank {    lappend uses [list oxb_cfg_tile B$k $oxm::xb $y $o $oxm::tilew]} \
        "    lappend uses \[list \[expr {\$k == $k ? \"oxb_cfg_tile_t0fill\" : \"oxb_cfg_tile\"}\] B\$k \$oxm::xb \$y \$o \$oxm::tilew\]"
    damage::say "bank_slice_notap: slice B of row $k is oxb_cfg_tile_t0fill (its T0 an oxb__fill_2)"
}
proc damage::ties::bank_service_notap {} {
    damage::replace $::damage::ties::bank {foreach c [concat oxb__endcapl_4 oxb__decap_4 $oxm::srow oxb__decap_4 oxb__endcapr_4] } \
        {foreach c [concat oxb__endcapl_4 oxb__decap_4 [lreplace $oxm::srow end-1 end-1 oxb__fill_2] oxb__decap_4 oxb__endcapr_4] }
}
damage::pair bank_latchup_distance {
    group ties_bank gate "bank latch-up distance within the well" kind "n-diffusion to a tied p-tap of its own pwell"
    limit "latchup.tap_distance 15 um (SPEC.md 5.3)"
} {
    value "the service row's last tap (x 68.08) replaced by oxb__fill_2: an n-diffusion 14.665 um from the nearest p-tap of its pwell"
    edit {damage::ties::bank_service_notap}
    measure {build/macro/ties/ties.txt {^farthest from a tied tap of its own well: n-diffusion ([0-9.]+) um}}
    near {14.665 0.0005}
    expect {macro.ties {}}
} {
    value "slice B of word row 4 with its first tap (x 44.62) replaced by oxb__fill_2: n-diffusions 16.005 um (its F1) and 15.235 um (its F0) from the nearest p-taps of their pwell"
    edit {damage::ties::bank_slice_notap 4}
    measure {build/macro/ties/ties.txt {^farthest from a tied tap of its own well: n-diffusion ([0-9.]+) um}}
    near {16.005 0.0005}
    expect {macro.ties {^FAIL .*: 4 of 416 n-diffusions over 15 um from a VNB-tied p-tap of their pwell \(first: n-diff of oxb__sedfxtp_1 at \(36\.980, 24\.400\)-\(44\.090, 24\.820\) um in isolated pwell \(1\.430, 22\.790\)-\(72\.170, 25\.160\) um: 15\.235 um from the nearest tied p-tap of that well\)}}
}

# ---- the block: the routed DEF and every other cell's .mag are seeds; the
# tap's .mag is built in the copy from its script, so a strap cut in the tap
# remakes it and the merge.  A DEF edit (a seed, remaking nothing by itself)
# removes the merged layout so that the merge runs again; every case does.
set cells [lsort [glob -tails -directory [file join [file dirname [file normalize [info script]]] .. .. .. cells] oxb__*]]
damage::group ties_pnr [list \
    what "oxb_block: the tap cell or the routed DEF (seed) edited, merged again over the cells' .mag (seeds but the tap's), its ties check" \
    prebuild {build/pnr/mag/oxb_block.gds} \
    seed [concat build/pnr/oxb_block.def [lmap c $cells {if {$c eq "oxb__tapvb_1"} continue; string cat build/mag/ $c .mag}]]]
unset cells
proc damage::ties::pnr_fresh {} { file delete -force [damage::path build/pnr/mag] }
# one tap of the DEF becomes the one-tap copy: the first (in its COMPONENTS
# order) with a VPB and a VNB stripe (pnr/config.tcl, bias_m4_x) on each
# side, so that the row's strap is fed left and right of it
proc damage::ties::pnr_one {net op {sides {}}} {
    damage::ties::pnr_fresh
    if {![regexp {set ::oxb\(bias_m4_x\) \{VPB \{([^\}]*)\} VNB \{([^\}]*)\}\}} [damage::slurp [damage::path pnr/config.tcl]] -> xp xn]} {
        error "no bias_m4_x in pnr/config.tcl"
    }
    set lo [expr {max([lindex $xp 0], [lindex $xn 0])}]
    set hi [expr {min([lindex $xp end], [lindex $xn end])}]
    set def build/pnr/oxb_block.def
    set line ""
    foreach {l inst x} [regexp -all -inline {\n    - (\S+) oxb__tapvb_1 [^\n]*\( (-?\d+) -?\d+ \) N ;} [damage::slurp [damage::path $def]]] {
        if {$x / 1000.0 > $lo && $x / 1000.0 + 0.92 < $hi} { set line $l; break }
    }
    if {$line eq ""} { error "no tap of $def between stripes at $lo and $hi um" }
    set v [damage::ties::variant $net $op $sides]
    damage::replace $def $line [string map [list oxb__tapvb_1 $v] $line]
    damage::say "pnr_one: $inst at x [expr {$x / 1000.0}] um is $v"
}
proc damage::ties::pnr_cut_all {net} {
    damage::ties::pnr_fresh
    damage::ties::cut_all $net 0
}
# that tap is TAP_TAPCELL_ROW_0_18 at x 23.92 um (row 0, between 17.48 and 33.12).
# With every tap cut, only the taps under a stripe (fed by its via stack) and
# the end caps' n-taps stay tied, so these cases fail the distance term too,
# by a measured value the case pins (the report's farthest diffusion from a
# tied tap of its own well): VPB, a p-diffusion 15.127 um from a tied n-tap
# (the block's nwell is one region); VNB, only the p-taps at x 17.48 of rows 0
# and 7 (under the stripe) stay tied, the other rows' pwells have none, and an
# n-diffusion of row 0 lies 37.665 um from its tap
foreach {net tap n one x dk dt wk far} {VPB n-tap 90 2 24.100 p-diff n-tap nwell 15.127 VNB p-tap 37 1 24.465 n-diff p-tap pwell 37.665} {
    set lc [string tolower $net]
    set common [list group ties_pnr gate "P&R block body ties through drawn metal" \
        limit "every $tap reaches $net through tap, licon, li1 and metal (no well)"]
    damage::case pnr_${lc}_via_past [dict merge $common [list side past kind "one tap's $net via" \
        value "one tap of the block (row 0, x 23.92 um) without its $net via1 (one tap; its well still joins $net)" \
        edit [list damage::ties::pnr_one $net via] \
        expect [list pnr_ties "^FAIL .*: $one of $n ${tap}s not on $net by drawn metal \\(first: $tap of oxb__tapvb_1_${lc}_via at \\($x, "]]]
    damage::pair pnr_${lc}_strap_cut [dict merge $common [list kind "$net strap cut beside the taps"]] [list \
        value "one tap of the block (row 0, x 23.92 um, stripes feed the strap on both sides) with its $net strap cut 0.10 um on its left side only" \
        edit [list damage::ties::pnr_one $net cut left] \
        expect {pnr_ties {}}] [list \
        value "the $net strap cut 0.10 um on both sides of each tap, in the tap cell (the wells still join $net)" \
        edit [list damage::ties::pnr_cut_all $net] \
        measure [list build/pnr/ties/ties.txt "^farthest from a tied tap of its own well: ${dk}usion (\[0-9.\]+) um"] \
        near [list $far 0.0005] \
        expect [list pnr_ties "^FAIL .*: \\d+ of $n ${tap}s not on $net by drawn metal \\(first: $tap of oxb__(tapvb_1|endcapl_4) at .*; \\d+ of 132 ${dk}usions over \\S+ um from a $net-tied $dt of their $wk \\(first: $dk of "]]
}
unset net tap n one x dk dt wk far lc common

# ---- the latch-up distance in the block, within each well as in the bank:
# one tap of the routed DEF replaced by oxb__fill_2 (the same two sites,
# wells, rails and straps; tapcell's distance as configured).  Row 2 (y 16.32,
# R0) holds taps at x 11.5, 25.3, 39.1 and 52.9 um:
#   past:   the last (x 52.9): the row's right decap_8 n-diffusion (x 57.32)
#           then lies 17.425 um from the nearest p-tap of its pwell (x 39.1);
#   inside: the second (x 25.3): an inv_1 n-diffusion (x 26.40) then lies
#           13.245 um from the nearest (x 39.1).
# No one tap's loss in the block puts a diffusion nearer the limit: the
# farthest then lies 13.245 um away or less, or 17.425 um or more (every tap
# tried on the layout of the same DEF).  The block as routed: 12.325 um.
proc damage::ties::pnr_notap {row x} {
    damage::ties::pnr_fresh
    set def build/pnr/oxb_block.def
    set t [damage::slurp [damage::path $def]]
    if {![regexp "\n(    - TAP_TAPCELL_ROW_${row}_\\d+ )oxb__tapvb_1( \[^\n\]*\\( [expr {round($x * 1000)}] -?\\d+ \\) \[^\n\]*)" $t -> head tail]} {
        error "no tap of row $row at x $x um in $def"
    }
    damage::replace $def "${head}oxb__tapvb_1$tail" "${head}oxb__fill_2$tail"
    damage::say "pnr_notap: [string trim $head] (row $row, x $x um) is an oxb__fill_2"
}
damage::pair pnr_latchup_distance {
    group ties_pnr gate "P&R block latch-up distance within the well" kind "n-diffusion to a tied p-tap of its own pwell"
    limit "latchup.tap_distance 15 um (SPEC.md 5.3)"
} {
    value "row 2's second tap (x 25.3) replaced by oxb__fill_2: an n-diffusion 13.245 um from the nearest p-tap of its pwell"
    edit {damage::ties::pnr_notap 2 25.3}
    measure {build/pnr/ties/ties.txt {^farthest from a tied tap of its own well: n-diffusion ([0-9.]+) um}}
    near {13.245 0.0005}
    expect {pnr_ties {}}
} {
    value "row 2's last tap (x 52.9) replaced by oxb__fill_2: an n-diffusion 17.425 um from the nearest p-tap of its pwell"
    edit {damage::ties::pnr_notap 2 52.9}
    measure {build/pnr/ties/ties.txt {^farthest from a tied tap of its own well: n-diffusion ([0-9.]+) um}}
    near {17.425 0.0005}
    expect {pnr_ties {^FAIL .*: 1 of 132 n-diffusions over 15 um from a VNB-tied p-tap of their pwell \(first: n-diff of oxb__decap_8 at \(54\.000, 17\.690\)-\(57\.320, 18\.980\) um in isolated pwell \(6\.030, 17\.350\)-\(58\.370, 19\.720\) um: 17\.425 um from the nearest tied p-tap of that well\)}}
}

# ---- the distance the ties check reports for a diffusion: its farthest
# corner (max) from the nearest tied tap of its well (min); and the farthest
# diffusion a passing run reports: the greatest (max) over a well's
# diffusions and over the wells.  Each turned in a copy of klayout/ties.py
# must fail the check's unit test (ties_unit, tests/ties_unit.py): the
# distance's min or max turned fails every layout whose verdict names a
# distance, the two-tap layouts (near tap drawn first and last) among them (a
# diffusion 15.005 um away is then reported 15.505 um, max over edges, or
# 0.500 um, min over corners; one 14.995 um away 15.495 or 0.500 um); the
# farthest's max turned fails the two mirrored two-well layouts (8.0 um
# reported for 11.0).  The twin, as committed, passes.
damage::group ties_unit {
    what "klayout/ties.py turned in the copy (min and max of its reported distances); the ties check's unit test in the copy"
}
set dist_layouts "x_ndiff_inside, x_ndiff_past, x_pdiff_inside, x_pdiff_past, diag_inside, diag_past, minmax_near_first, minmax_far_first, pwell_own_inside, pwell_own_past, nwell_own_inside, nwell_own_past, farthest_far_well_first, farthest_far_well_last"
damage::pair ties_distance_min {
    group ties_unit gate "ties check: the distance it reports" kind "nearest tied tap: min over taps and edges"
    limit "a diffusion's farthest corner from the nearest tied tap of its well (19.5 um in the unit test)"
} {
    value "klayout/ties.py as committed"
    edit {}
    expect {ties_unit {}}
} [list \
    value "min over the taps' edges turned to max in the copy's klayout/ties.py" \
    edit {damage::replace klayout/ties.py "best = d if best is None else min(best, d)" "best = d if best is None else max(best, d)"} \
    expect [list ties_unit "^FAIL .*: 14 of 21 layouts not given their verdict: $dist_layouts \\(first: x_ndiff_inside: result PASS .*; farthest: n-diffusion 15\\.495 um "]]
damage::case ties_distance_max_past [list \
    group ties_unit side past gate "ties check: the distance it reports" kind "farthest corner: max over a diffusion's corners" \
    limit "a diffusion's farthest corner from the nearest tied tap of its well (19.5 um in the unit test)" \
    value "max over the diffusion's corners turned to min in the copy's klayout/ties.py" \
    edit {damage::replace klayout/ties.py "return max(point_dist(pt, taps) for pt in p.each_point_hull()) * dbu" "return min(point_dist(pt, taps) for pt in p.each_point_hull()) * dbu"} \
    expect [list ties_unit "^FAIL .*: 14 of 21 layouts not given their verdict: $dist_layouts \\(first: x_ndiff_inside: result PASS .*; farthest: n-diffusion 0\\.500 um "]]
unset dist_layouts
foreach {name kind from to} {
    ties_farthest_diff_past "farthest diffusion: max over a well's diffusions" "if top_d is None or v > top_d[0]:" "if top_d is None or v < top_d[0]:"
    ties_farthest_well_past "farthest diffusion: max over the wells" "if farthest is None or top_d[0] > farthest[0]:" "if farthest is None or top_d[0] < farthest[0]:"
} {
    damage::case $name [list group ties_unit side past gate "ties check: the distance it reports" kind $kind \
        limit "the farthest diffusion of a passing run (11.0 um in the unit test; 3.0 and 8.0 um beside it)" \
        value "max turned to min in the copy's klayout/ties.py" \
        edit [list damage::replace klayout/ties.py $from $to] \
        expect {ties_unit {^FAIL .*: 2 of 21 layouts not given their verdict: farthest_far_well_first, farthest_far_well_last \(first: farthest_far_well_first: result PASS .*; farthest: n-diffusion 8\.000 um }}]
}
unset name kind from to
