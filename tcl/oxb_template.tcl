# oxb_template.tcl -- the oxbiasscan row template, shared by every cell script.
#
# Sourced inside Magic (batch).  All coordinates are in microns, origin at the
# cell's lower-left corner.  One place for rails, wells, straps and contacts.
#
# Row stack-up (y, um), see README "Well stack-up":
#   VGND  met1 rail   -0.24 .. 0.24   (li1 rail -0.085 .. 0.085)
#   VPWR  met1 rail    5.20 .. 5.68   (li1 rail  5.355 .. 5.525)
#   nwell bottom strip -0.40 .. 1.03   closes the dnwell ring below the pwell
#   isolated pwell     1.03 .. 3.40   nfet_01v8 live here (n-diff 1.37 .. 3.06)
#   nwell top          3.40 .. 5.84   pfet_01v8_hvt live here (p-diff >= 3.58)
#   dnwell             0.00 .. 5.44   full width, merges with neighbours/rows
#   VPB met2 strap     0.46 .. 0.74   over the bottom nwell strip
#   VNB met2 strap     1.36 .. 1.64   over the isolated pwell
# Rows left/right are closed by oxb__endcapl_4 / oxb__endcapr_4.

namespace eval oxb {
    variable site_w 0.46
    variable row_h  5.44
    # well stack-up
    variable nwb_y0 -0.40
    variable nwb_y1  1.03
    variable nwt_y0  3.40
    variable nwt_y1  5.84
    # device windows implied by the wells (nwell.5/6 rings, diff/nwell rules)
    variable ndiff_ymin 1.37
    variable ndiff_ymax 3.06
    variable pdiff_ymin 3.58
    # bias straps (met2)
    variable vpb_y0 0.46
    variable vpb_y1 0.74
    variable vnb_y0 1.36
    variable vnb_y1 1.64
}

# Paint layer over a rectangle given in microns.
proc oxb::rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc oxb::erase_rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    erase $layer
}

# Label a rectangle as a port.  idx orders the LEF/SPICE pin list;
# use/class become LEF USE / DIRECTION.
proc oxb::pin {name layer x0 y0 x1 y1 idx class use} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $idx
    port class $class
    port use $use
}

# Start a new cell of nsites sites: clear, set the boundary.
proc oxb::begin_cell {name nsites} {
    variable site_w
    variable row_h
    load $name -silent
    select top cell
    erase *
    set w [expr {$nsites * $site_w}]
    # FIXED_BBOX is set in lambda (0.01 um); the .mag stores it in 0.005 um
    property FIXED_BBOX "0 0 [expr {round($w*100)}] [expr {round($row_h*100)}]"
    return $w
}

# Rails on met1 and li1, with mcon at every site so li1 can reach either.
proc oxb::rails {w} {
    variable site_w
    variable row_h
    rect metal1 0 -0.24 $w 0.24
    rect metal1 0 [expr {$row_h-0.24}] $w [expr {$row_h+0.24}]
    rect locali 0 -0.085 $w 0.085
    rect locali 0 [expr {$row_h-0.085}] $w [expr {$row_h+0.085}]
    for {set x 0.145} {$x < $w} {set x [expr {$x+$site_w}]} {
        rect viali $x -0.085 [expr {$x+0.17}] 0.085
        rect viali $x [expr {$row_h-0.085}] [expr {$x+0.17}] [expr {$row_h+0.085}]
    }
    pin VGND metal1 0 -0.24 $w 0.24 10 inout ground
    pin VPWR metal1 0 [expr {$row_h-0.24}] $w [expr {$row_h+0.24}] 11 inout power
}

# dnwell over the whole cell, nwell strips closing its ring, isolated pwell.
# A cell with no pwell (end cap) passes pwell 0.
proc oxb::wells {w {with_pwell 1}} {
    variable row_h
    variable nwb_y0; variable nwb_y1; variable nwt_y0; variable nwt_y1
    rect dnwell 0 0 $w $row_h
    rect nwell 0 $nwb_y0 $w $nwb_y1
    rect nwell 0 $nwt_y0 $w $nwt_y1
    if {$with_pwell} {
        rect pwell 0 $nwb_y1 $w $nwt_y0
        # body labels: the isolated pwell is VNB, the nwell (with dnwell) VPB
        pin VNB pwell 0.1 2.0 0.3 2.2 12 inout ground
    }
    pin VPB nwell 0.1 4.0 0.3 4.2 13 inout power
}

# met2 bias straps, full width, never touching the rails.
proc oxb::straps {w} {
    variable vpb_y0; variable vpb_y1; variable vnb_y0; variable vnb_y1
    rect metal2 0 $vpb_y0 $w $vpb_y1
    rect metal2 0 $vnb_y0 $w $vnb_y1
    pin VPB metal2 0 $vpb_y0 $w $vpb_y1 13 inout power
    pin VNB metal2 0 $vnb_y0 $w $vnb_y1 12 inout ground
}

# The common frame of every cell.
proc oxb::frame {w {with_pwell 1}} {
    wells $w $with_pwell
    rails $w
    straps $w
}

# licon column centred at xc over y0..y1 on diffusion of type ctype
# (ndcontact, pdcontact, nsubdiffcont, psubdiffcont), with li1 over it.
# Contacts are 0.17 at 0.34 pitch, centred in the span.
# enc is the diffusion's end enclosure of the contacts: 0.06 on a fet,
# 0.12 on a tap (licon.5c, licon.7).
proc oxb::diffcon {ctype xc y0 y1 {enc 0.06}} {
    set n [expr {int(floor(($y1 - $y0 - 2*$enc - 0.17) / 0.34 + 1e-6)) + 1}]
    if {$n < 1} { set n 1 }
    set span [expr {0.17 + ($n-1)*0.34}]
    set yb [expr {($y0 + $y1 - $span) / 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set yc [expr {$yb + $i*0.34}]
        rect $ctype [expr {$xc-0.085}] $yc [expr {$xc+0.085}] [expr {$yc+0.17}]
    }
    # li1 overlaps the end contacts by 0.08 (li.5)
    rect locali [expr {$xc-0.085}] [expr {$yb-0.08}] [expr {$xc+0.085}] [expr {$yb+$span+0.08}]
}

# A transistor column: diffusion from x0 to x1 (y0..y1), gates given as a list
# of left x edges (length 0.15).  fet is nfet or pfethvt.
proc oxb::fet {fet x0 y0 x1 y1 gates} {
    set diff [expr {$fet eq "nfet" ? "ndiff" : "pdiff"}]
    rect $diff $x0 $y0 $x1 $y1
    foreach gx $gates {
        rect $fet $gx $y0 [expr {$gx+0.15}] $y1
    }
}

# Poly stripe (gate extension / routing)
proc oxb::poly {x0 y0 x1 y1} { rect poly $x0 $y0 $x1 $y1 }

# Poly contact centred at (xc,yc): licon 0.17 with poly pad and li1 pad.
proc oxb::polycon {xc yc} {
    rect poly [expr {$xc-0.165}] [expr {$yc-0.135}] [expr {$xc+0.165}] [expr {$yc+0.135}]
    rect polycont [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
    rect locali [expr {$xc-0.085}] [expr {$yc-0.165}] [expr {$xc+0.085}] [expr {$yc+0.165}]
}

# li1 -> met1 -> met2 stack at (xc,yc) (mcon + via1), to reach a strap.
proc oxb::via_to_m2 {xc yc} {
    rect locali [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
    rect viali [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
    rect metal1 [expr {$xc-0.16}] [expr {$yc-0.145}] [expr {$xc+0.16}] [expr {$yc+0.145}]
    # Magic draws via1 at its metal enclosure size: 0.15 cut + 2 x 0.055
    rect via1 [expr {$xc-0.13}] [expr {$yc-0.13}] [expr {$xc+0.13}] [expr {$yc+0.13}]
}

# Finish: save the .mag into dir.
proc oxb::end_cell {name dir} {
    select top cell
    property LEFsite oxb_site
    property LEFclass CORE
    property LEFsymmetry "X Y"
    save $dir/$name.mag
    hvtp_cover $dir/$name.mag
}

# --- added for flop cells
# Poly contact with its poly pad stood on end (0.27 wide, 0.33 tall) and a
# 0.17 x 0.33 li pad, so pads of gates 0.48 apart keep poly.2 (0.21).
proc oxb::polycon_v {xc yc} {
    rect poly [expr {$xc-0.135}] [expr {$yc-0.165}] [expr {$xc+0.135}] [expr {$yc+0.165}]
    rect polycont [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
    rect locali [expr {$xc-0.085}] [expr {$yc-0.165}] [expr {$xc+0.085}] [expr {$yc+0.165}]
}

# mcon at (xc,yc) with its li pad and a met1 pad: 0.23 x 0.37 (met1.4/.5,
# met1.6 area); dir v stands it up, h lays it down.
proc oxb::mcon_pad {xc yc {dir v}} {
    rect locali [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
    rect viali [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
    if {$dir eq "v"} {
        rect metal1 [expr {$xc-0.115}] [expr {$yc-0.185}] [expr {$xc+0.115}] [expr {$yc+0.185}]
    } else {
        rect metal1 [expr {$xc-0.185}] [expr {$yc-0.115}] [expr {$xc+0.185}] [expr {$yc+0.115}]
    }
}

# via1 at (xc,yc): Magic's 0.26 via1 plus 0.03 more metal on both layers
# left and right (via.5a / met2.5 directional).
proc oxb::via1 {xc yc} {
    rect metal1 [expr {$xc-0.16}] [expr {$yc-0.13}] [expr {$xc+0.16}] [expr {$yc+0.13}]
    rect metal2 [expr {$xc-0.16}] [expr {$yc-0.13}] [expr {$xc+0.16}] [expr {$yc+0.13}]
    rect via1 [expr {$xc-0.13}] [expr {$yc-0.13}] [expr {$xc+0.13}] [expr {$yc+0.13}]
}

# --- added for drive cells
# Multi-finger inverter stages for the drive cells.  Columns of diffusion
# contacts sit at x0 + k*0.46 (one site per gate), sources at even k, drains
# at odd k, gates between columns; n-diff 1.37..1.37+wn, p-diff 3.58..3.58+wp.
# Between the diffusions two rows: L (lower) holds the li1 output bar,
# U (upper) the poly gate bar with its poly contacts at source columns.
# Source/drain li1 is 0.25 wide (0.21 apart at this pitch) for current.
namespace eval oxb {
    variable col_pitch 0.46
    # p-diff top: gate poly end (+0.13) stays 0.21 from the mirrored row's poly
    variable pdiff_ymax 5.20
}

# Contact column of oxb::diffcon over y0..y1: returns {bottom top} of the cuts.
proc oxb::con_span {y0 y1 {enc 0.06}} {
    set n [expr {int(floor(($y1 - $y0 - 2*$enc - 0.17) / 0.34 + 1e-6)) + 1}]
    if {$n < 1} { set n 1 }
    set span [expr {0.17 + ($n-1)*0.34}]
    set yb [expr {($y0 + $y1 - $span) / 2.0}]
    return [list $yb [expr {$yb + $span}]]
}

# y of the gap rows for n-diff width wn: {yL yU} (centres).  The L bar keeps
# li.3 (0.17) from the n-source li1 ends, the U pads 0.17 from the L bar.
proc oxb::mf_rows {wn} {
    variable ndiff_ymin
    lassign [con_span $ndiff_ymin [expr {$ndiff_ymin + $wn}]] nb nt
    set yL [expr {$nt + 0.08 + 0.17 + 0.165}]
    set yU [expr {$yL + 0.165 + 0.17 + 0.165}]
    return [list $yL $yU]
}

# mcon (li1 -> met1) cut centred at (xc,yc); the caller draws li1 and met1.
proc oxb::mcon {xc yc} {
    rect viali [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
}

# x of contact column k
proc oxb::mf_x {x0 k} {
    variable col_pitch
    return [expr {$x0 + $k*$col_pitch}]
}

# One inverter stage of nf fingers (nf even: sources at both ends) on columns
# k0..k0+nf, n-fingers wn, p-fingers wp.  pads: source columns that get a
# poly contact in row U (never a column shared with another stage: its pad
# would touch the neighbour stage's gate).  Draws diffusion, gates, poly bar,
# contacts, source li1 to the rails, drain li1 n->p and the row-L output bar.
# A stage sharing its first column with a stage of narrower n-fingers passes
# ncon (that stage's wn, so the shared n-contacts coincide) and lhalf 1 (its
# n-diff starts at the column centre: the width step sits between contacts,
# away from either gate).
proc oxb::inv_stage {x0 k0 nf wn wp pads {ncon ""} {lhalf 0}} {
    variable ndiff_ymin; variable pdiff_ymin; variable pdiff_ymax; variable row_h
    if {$nf % 2} { error "inv_stage: nf must be even" }
    set ny0 $ndiff_ymin
    set ny1 [expr {$ndiff_ymin + $wn}]
    set py0 $pdiff_ymin
    set py1 [expr {$pdiff_ymin + $wp}]
    if {$py1 > $pdiff_ymax + 1e-9} { error "inv_stage: wp $wp too tall" }
    if {$ncon eq ""} { set ncon $wn }
    lassign [mf_rows $ncon] yL yU
    set k1 [expr {$k0 + $nf}]
    set xa [mf_x $x0 $k0]
    set xb [mf_x $x0 $k1]
    # diffusion reaches 0.05 past the end contacts (as in oxb__inv_1)
    set gates {}
    for {set k $k0} {$k < $k1} {incr k} { lappend gates [expr {[mf_x $x0 $k] + 0.155}] }
    fet nfet    [expr {$lhalf ? $xa : $xa-0.135}] $ny0 [expr {$xb+0.135}] $ny1 $gates
    fet pfethvt [expr {$xa-0.135}] $py0 [expr {$xb+0.135}] $py1 $gates
    # gate fingers: poly.8 end cap 0.13, joined by the row-U bar
    foreach gx $gates {
        poly $gx [expr {$ny0-0.13}] [expr {$gx+0.15}] [expr {$py1+0.13}]
    }
    poly [lindex $gates 0] [expr {$yU-0.135}] [expr {[lindex $gates end]+0.15}] [expr {$yU+0.135}]
    lassign [con_span $ny0 [expr {$ny0 + $ncon}]] nb nt
    lassign [con_span $py0 $py1] pb pt
    for {set k $k0} {$k <= $k1} {incr k} {
        set x [mf_x $x0 $k]
        diffcon ndcontact $x $ny0 [expr {$ny0 + $ncon}]
        diffcon pdcontact $x $py0 $py1
        if {($k - $k0) % 2 == 0} {
            # source: li1 to VGND and VPWR rails
            rect locali [expr {$x-0.125}] 0 [expr {$x+0.125}] [expr {$nt+0.08}]
            rect locali [expr {$x-0.125}] [expr {$pb-0.08}] [expr {$x+0.125}] $row_h
        } else {
            # drain: one li1 strip from the n-drain to the p-drain
            rect locali [expr {$x-0.125}] [expr {$nb-0.08}] [expr {$x+0.125}] [expr {$pt+0.08}]
        }
    }
    # output bar over the drains in row L
    rect locali [expr {[mf_x $x0 [expr {$k0+1}]]-0.125}] [expr {$yL-0.165}] \
                [expr {[mf_x $x0 [expr {$k1-1}]]+0.125}] [expr {$yL+0.165}]
    foreach k $pads {
        if {($k - $k0) % 2 || $k < $k0 || $k > $k1} {
            error "inv_stage: pad column $k is not a source column of the stage"
        }
        polycon [mf_x $x0 $k] $yU
    }
}

# met1 strap over x0..x1 centred at yc, h tall, with an mcon at each x in xs
# (the li1 under each cut is the caller's).
proc oxb::m1_strap {x0 x1 y0 y1 xs yc} {
    rect metal1 $x0 $y0 $x1 $y1
    foreach x $xs { mcon $x $yc }
}

# --- added for scan flop family
# oxb::sdf_scanflop draws the oxb__sdfxtp_<n> family (rising-edge scan flop,
# Q <= SCE ? SCD : D; circuit in cells/oxb__sdfxtp_1/oxb__sdfxtp_1.spice):
# clock inverters I1/I2, SCE inverter I3, mux-inverter, transmission-gate
# master (TG1, I4, I5, TGF1) and slave (TG2, I6, I7, TGF2), output inverter
# I8 of nf fingers.  Only the output stage and the right edge change with nf.
#
# Two transistor rows share the 5.44 um row:
#   lower row: pfets in the bottom nwell strip (lane B, y 0.235..0.655) and
#              nfets low in the pwell (lane NL, y 1.37..1.79), gates shared;
#              holds the plain inverters I3 | I1 I2 | I6 | I8.. I7.
#   upper row: nfets high in the pwell (lane NU, y 2.64..3.06) and pfets in
#              the top nwell (lane P, y 3.86..4.28); one diffusion chain
#              A | mux | A | TG1 | M | TGF1 | F | I5 | I4 | MB | TG2 | S | TGF2 | R.
# Output stage (lower row, wider fingers: p 0.50, n 0.65): contact columns
# c_k = 5.145 + 0.48 k, k = 0..nf+1, all gates on SB: I8 fingers on
# k = 0..nf, I7 between c_nf and c_nf+1.  c_nf+1 is R, c_nf a source (V);
# going left, Q and V alternate (nf odd: c_0 is Q; nf even: c_0 is V).
# Supplies far from their rail: the B-lane sources reach VPWR through a met1
# line over lane B (y 0.38..0.61) and a trunk at the right edge; the NL/NU
# sources reach VGND through a met2 bus (y 1.78..2.04) and an li trunk
# (x 1.55).  Own met2 stays out of the VPB/VNB strap bands.
# Gate pads: lower gates in row Rb (y 0.995, below NL); upper cut gates (n
# and p halves see different signals) have their n pads in row Ru (y 3.35)
# or below NU (y 2.31) and their p pads in row Rt (y 4.60, its licon 0.235
# above lane P).  Contact-to-gate pitch is 0.34 where a pad or an li riser
# passes a drain, else 0.24.
namespace eval oxb::sdf {}
# contact with its li pad (0.17 x 0.33) at (xc,yc)
proc oxb::sdf::ct {type xc yc} {
    oxb::rect $type [expr {$xc-0.085}] [expr {$yc-0.085}] [expr {$xc+0.085}] [expr {$yc+0.085}]
    oxb::rect locali [expr {$xc-0.085}] [expr {$yc-0.165}] [expr {$xc+0.085}] [expr {$yc+0.165}]
}
proc oxb::sdf::gate {xc y0 y1} { oxb::poly [expr {$xc-0.075}] $y0 [expr {$xc+0.075}] $y1 }
proc oxb::sdf::hvt {xc y0 y1} { oxb::rect pfethvt [expr {$xc-0.075}] $y0 [expr {$xc+0.075}] $y1 }
proc oxb::sdf::li {x0 y0 x1 y1} { oxb::rect locali $x0 $y0 $x1 $y1 }
proc oxb::sdf::m1 {x0 y0 x1 y1} { oxb::rect metal1 $x0 $y0 $x1 $y1 }
proc oxb::sdf::m2 {x0 y0 x1 y1} { oxb::rect metal2 $x0 $y0 $x1 $y1 }
# via1 with its 0.03 extra metal left/right (h) or above/below (v)
proc oxb::sdf::via1 {xc yc {dir h}} {
    if {$dir eq "h"} { set ex 0.16; set ey 0.13 } else { set ex 0.13; set ey 0.16 }
    m1 [expr {$xc-$ex}] [expr {$yc-$ey}] [expr {$xc+$ex}] [expr {$yc+$ey}]
    m2 [expr {$xc-$ex}] [expr {$yc-$ey}] [expr {$xc+$ex}] [expr {$yc+$ey}]
    oxb::rect via1 [expr {$xc-0.13}] [expr {$yc-0.13}] [expr {$xc+0.13}] [expr {$yc+0.13}]
}
# vertical / horizontal wires (li or met1) of the minimum width
proc oxb::sdf::vli {x y0 y1} { li [expr {$x-0.085}] $y0 [expr {$x+0.085}] $y1 }
proc oxb::sdf::vm1 {x y0 y1} { m1 [expr {$x-0.07}] $y0 [expr {$x+0.07}] $y1 }
proc oxb::sdf::hm1 {y x0 x1} { m1 $x0 [expr {$y-0.07}] $x1 [expr {$y+0.07}] }

# The whole cell: name, width in sites, output fingers nf (>= 1), output
# directory.  The width must hold the output stage and the VPWR trunk
# (w-0.23 .. w-0.09) clear of it; it is checked, not guessed.
# i6b 1 adds a second I6 finger (S -> SB, p 0.42, n 0.42) between the SB
# column (4.605) and c_0, which must then be a source (nf even): with many
# output fingers on SB the lone I6 makes Q fall late.  Its gate (4.855, 0.09
# from the wider output diffusion at 5.02: poly.4) joins the I6 gate by a
# poly bar in row Rb under the SB column.
# muxpins names the inputs on the mux's two data gates: {the gate selected
# when SCE = 0 (pad x 2.185), the one selected when SCE = 1 (pad x 0.545)};
# each name keeps its own port index (D 2, SCD 3).
proc oxb::sdf_scanflop {name nsites nf outdir {i6b 0} {muxpins {D SCD}}} {
    set w [oxb::begin_cell $name $nsites]
    oxb::frame $w
    set xq [oxb::sdf::core $w $nsites $nf $i6b]
    set RtY 4.60
    set idx {D 2 SCD 3}
    lassign $muxpins p0 p1
    oxb::pin CLK locali 2.50 0.83 2.67 1.16 1 input clock
    oxb::pin $p0 locali 2.10 [expr {$RtY-0.165}] 2.27 [expr {$RtY+0.165}] [dict get $idx $p0] input signal
    oxb::sdf::pin_pad0 $p1 [dict get $idx $p1]
    oxb::pin SCE locali 0.56 2.15 1.11 2.32 4 input signal
    oxb::sdf::pin_q $xq $nf $i6b 5
    oxb::end_cell $name $outdir
}

# The scan-flop core in a cell of width w begun and framed by the caller:
# every device and wire, no pins.  Returns x of the first Q column.
# feed "" leaves the mux gate at x 2.185 to a pin on its row-Rt pad (D of
# oxb__sdfxtp_<n>); feed {x y0} drives it from li column x (from y0 up) over
# an li line above row Rt (y 4.935..5.105), as oxb__edfxtp_<n> (x = R) and
# oxb__sedfxtp_1 (x = Y) do; the line crosses x 4.065, so that VPWR source
# then reaches its rail on met1 instead of li.
proc oxb::sdf::core {w nsites nf i6b {feed ""}} {
    if {$nf < 1} { error "sdf_scanflop: nf must be >= 1" }
    if {$i6b && $nf % 2} { error "sdf_scanflop: a second I6 finger needs an even nf" }

    # ---- lanes (y)
    set B0 0.235;  set B1 0.655;  set Bc 0.495
    set NL0 1.37;  set NL1 1.79;  set NLc 1.58
    set NU0 2.64;  set NU1 3.06;  set NUc 2.85
    set P0 3.86;   set P1 4.28;   set Pc 4.07
    set QB1 0.735; set QN1 2.02
    set RuY 3.35;  set RtY 4.60
    # pad of a lower gate in row Rb (licon centre y 0.995)
    set RbY 0.995

    # ---- output stage columns (see the header): xs all, V sources, Q drains
    set xs {}; set vs {}; set qs {}
    for {set k 0} {$k <= $nf+1} {incr k} {
        set x [format %.3f [expr {5.145 + 0.48*$k}]]
        lappend xs $x
        if {$k <= $nf && ($nf-$k) % 2} { lappend qs $x }
        if {$k <= $nf && ($nf-$k) % 2 == 0} { lappend vs $x }
    }
    set xv [lindex $xs $nf]          ;# the source shared by I8 and I7
    set xr [lindex $xs end]          ;# R
    set gs {}
    foreach x [lrange $xs 0 end-1] { lappend gs [expr {$x + 0.24}] }
    set v0 [expr {$nf % 2 == 0}]     ;# c_0 is a V source
    # right edge: VPWR trunk clear (met1.2) of the SB pad at c_nf and past
    # the diffusion
    if {$w - 0.23 < $xv + 0.185 + 0.14 - 1e-9 || $w - 0.09 < $xr + 0.125} {
        error "sdf_scanflop: $nsites sites too narrow for $nf output fingers"
    }

    # ---- lower row: I3 | I1 I2 | I6 | I8.. I7   (gates shared by lanes B and NL)
    #  V | SCE | sb     cn | CLK | V | cn | cp     V | S | SB     output stage
    foreach {x0 x1} {0.18 1.11  2.12 3.53  3.80 4.73} {
        oxb::rect pdiff $x0 $B0 $x1 $B1
        oxb::rect ndiff $x0 $NL0 $x1 $NL1
    }
    foreach x {0.305 0.985 2.245 2.825 3.405 3.925 4.605} {
        ct pdcontact $x $Bc
        ct ndcontact $x $NLc
    }
    foreach g {0.645 2.585 3.065 4.265} {
        gate $g [expr {$B0-0.13}] [expr {$NL1+0.13}]
        hvt $g $B0 $B1
    }
    if {$i6b} {
        # I6 diffusion runs on at lane width into the output stage's c_0
        oxb::rect pdiff 4.73 $B0 5.02 $B1
        oxb::rect ndiff 4.73 $NL0 5.02 $NL1
        gate 4.855 [expr {$B0-0.13}] [expr {$NL1+0.13}]
        hvt 4.855 $B0 $B1
    }
    # I8 and I7 share the SB gate; the output stage is wider
    oxb::rect pdiff 5.02 $B0 [expr {$xr+0.125}] $QB1
    oxb::rect ndiff 5.02 $NL0 [expr {$xr+0.125}] $QN1
    foreach x $xs {
        ct pdcontact $x $Bc
        oxb::diffcon ndcontact $x $NL0 $QN1
    }
    foreach g $gs {
        gate $g [expr {$B0-0.13}] [expr {$QN1+0.13}]
        hvt $g $B0 $QB1
    }

    # ---- upper row: one chain (lanes NU and P)
    #  A | SCD | cb | V | ca | D | A | TG1 | M | TGF1 | F | I5 | V | I4 | MB | TG2 | S | TGF2 | R
    oxb::rect ndiff 0.18 $NU0 6.23 $NU1
    oxb::rect pdiff 0.18 $P0 6.23 $P1
    foreach x {0.305 1.365 2.425 2.905 3.385 4.065 4.745 5.425 6.105} {
        ct ndcontact $x $NUc
        ct pdcontact $x $Pc
    }
    # shared gates: SCD, D, MB (I5), M (I4)
    foreach g {0.545 2.185 3.725 4.405} {
        gate $g [expr {$NU0-0.13}] [expr {$P1+0.13}]
        hvt $g $P0 $P1
    }
    # cut gates: cb ca (mux), TG1 TGF1 TG2 TGF2
    foreach g {1.025 1.705 2.665 3.145 5.085 5.765} {
        gate $g [expr {$NU0-0.13}] [expr {$NU1+0.13}]
        gate $g [expr {$P0-0.13}] [expr {$P1+0.13}]
        hvt $g $P0 $P1
    }

    # ---- gate pads
    foreach g {0.645 2.585 3.065 4.265} { oxb::polycon_v $g $RbY }
    # second I6 gate: poly bar from the I6 pad under the SB column
    if {$i6b} { oxb::poly 4.265 0.92 4.93 1.16 }
    # the output gates share SB: poly bridge in row Rb.  Without the second
    # I6 finger SB stays off met2 there, so that the band between the VPB and
    # VNB straps is free over Q (a router's via1 + via2 on Q): the bridge runs
    # left under c_0 to its contact at x 4.80, joined on li to the I6 drain.
    # With it (gate 4.855 in the way) the contact sits over the V column c_nf
    # and SB crosses on met2 (Q is then reached on its last column from
    # above, see the end).
    if {$i6b} {
        oxb::poly 5.31 0.92 [expr {[lindex $gs end]+0.075}] 1.19
        oxb::rect polycont [expr {$xv-0.085}] 0.97 [expr {$xv+0.085}] 1.14
        li [expr {$xv-0.165}] 0.97 [expr {$xv+0.165}] 1.14
    } else {
        oxb::poly 4.665 0.92 [expr {[lindex $gs end]+0.075}] 1.19
        oxb::polycon_v 4.80 1.055
        li 4.52 0.89 4.885 1.22
    }
    # upper cut gates: n halves of TG1/TGF1 below NU (y 2.31)
    foreach g {2.665 3.145} {
        gate $g 2.31 $NU0
        oxb::polycon_v $g 2.31
    }
    # row Ru: n halves of cb, ca, TG2, TGF2 and the I5 gate (MB)
    foreach g {1.025 1.705 3.725 5.085 5.765} { oxb::polycon_v $g $RuY }
    # row Rt: p halves and the other shared gates
    foreach g {0.545 1.025 1.705 2.185 2.665 3.145 4.405 5.085 5.765} {
        gate $g $P1 $RtY
        oxb::polycon_v $g $RtY
    }

    # ---- drains on li
    foreach x {0.985 2.245 3.405 4.605} { vli $x 0.33 1.745 }
    foreach x $qs { vli $x 0.33 2.03 }
    # more than one Q column: joined on li in row Rb, clear of the SB pad
    if {[llength $qs] > 1} {
        li [expr {[lindex $qs 0]-0.085}] 0.97 [expr {[lindex $qs end]+0.085}] 1.14
    }
    foreach x {0.305 2.425 2.905 3.385 4.745 5.425} { vli $x 2.685 4.235 }
    if {$nf == 1} {
        # R: lower I7 drain straight up to the upper TGF2 contacts
        vli 6.105 0.33 4.235
    } else {
        # R: upper TGF2 contacts down to row Rm, across to the lower I7 drain
        vli 6.105 2.20 4.235
        li 6.02 2.20 [expr {$xr+0.085}] 2.37
        vli $xr 0.33 2.37
    }

    # ---- VPWR: upper pfet sources on li to the rail (4.065 on met1 when the
    # feed line above row Rt passes it)
    vli 1.365 4.07 5.44
    if {$feed eq ""} {
        vli 4.065 4.07 5.44
    } else {
        oxb::mcon_pad 4.065 $Pc v
        vm1 4.065 $Pc 5.44
    }
    # lower (B lane) pfet sources: met1 line over lane B, trunk at the right edge
    foreach x [concat {0.305 2.825 3.925} $vs] { oxb::mcon_pad $x $Bc h }
    m1 0.12 0.38 [expr {$w-0.09}] 0.61
    m1 [expr {$w-0.23}] 0.38 [expr {$w-0.09}] 5.44

    # ---- VGND: met2 bus y 1.78..2.04; li trunk to the rail at x 1.55
    set VGy 1.91
    m2 0.145 1.78 [expr {$xv+0.16}] 2.04
    # (the 2.825 source rises on li to a cut at y 1.80, above the cn hop)
    li 2.74 1.415 2.91 1.965
    oxb::mcon 2.825 1.80
    m1 2.71 1.60 2.94 2.04
    via1 2.825 $VGy
    set vgnd {0.305 1.58}
    # (c_0 as a source has its own via, below)
    foreach x [lrange $vs $v0 end] { lappend vgnd $x 1.525 }
    foreach {x yc} $vgnd {
        oxb::mcon_pad $x $yc v
        m1 [expr {$x-0.115}] [expr {$yc-0.185}] [expr {$x+0.115}] 2.04
        via1 $x $VGy
    }
    # lower I6 source (3.925) and upper I5/I4 source (4.065) share one via
    oxb::mcon_pad 3.925 $NLc v
    m1 3.81 1.395 4.135 2.04
    via1 3.995 $VGy
    oxb::mcon_pad 4.065 $NUc h
    vm1 4.065 $VGy $NUc
    if {$v0} {
        # I8 source at 5.145: via moved left, clear of the cp via at (5.425, 2.31)
        oxb::mcon_pad 5.145 1.525 v
        m1 4.79 1.34 5.26 1.78
        via1 4.95 $VGy
    }
    # upper mux source (1.365) and the li trunk
    oxb::mcon_pad 1.365 $NUc h
    vm1 1.365 $VGy $NUc
    via1 1.45 $VGy
    vli 1.55 0 1.885
    oxb::mcon_pad 1.55 1.80 v
    m1 1.435 1.685 1.665 2.04
    m1 1.365 1.78 1.665 2.04

    # ---- SCE: lower I3 pad (row Rb) up on li to a bar in row Rm, which also
    # rises (li) to the n half of cb; met1 from there over the mux source column
    # to the p half of ca.
    vli 0.645 0.83 2.32
    li 0.56 2.15 1.11 2.32
    vli 1.025 2.15 3.515
    oxb::mcon_pad 1.025 $RuY v
    hm1 $RuY 0.955 1.435
    vm1 1.365 [expr {$RuY-0.07}] [expr {$RtY+0.07}]
    hm1 $RtY 1.295 1.775
    oxb::mcon_pad 1.705 $RtY v
    # ---- sb: lower I3 drain -> met1 riser at x 0.70 -> p half of cb (row Rt);
    # met2 at y 3.95 to the n half of ca (row Ru)
    oxb::mcon_pad 0.985 $NLc v
    m1 0.63 1.51 1.10 1.765
    vm1 0.70 1.51 [expr {$RtY+0.07}]
    hm1 $RtY 0.63 1.14
    oxb::mcon_pad 1.025 $RtY v
    via1 0.70 3.95 v
    m2 0.57 3.82 1.835 4.08
    via1 1.705 3.95 v
    vm1 1.705 $RuY 3.95
    oxb::mcon_pad 1.705 $RuY v
    # ---- A and M (oxb::sdf::mux_a_m), I4 gate at x 4.405
    mux_a_m 4.405
    # ---- the mux gate pad at x 0.545 (row Rt, a pin): the sb riser (met1,
    # x 0.63..0.77) beside it leaves no room for a router's mcon on the pad,
    # so its li runs left to an mcon and a met1 pad (x 0.26..0.49, the pin's
    # way in) where a via1 up to met2 fits (oxb::sdf::pin_pad0 labels it)
    li 0.29 [expr {$RtY-0.165}] 0.63 [expr {$RtY+0.165}]
    oxb::mcon 0.375 $RtY
    m1 0.26 [expr {$RtY-0.185}] 0.49 [expr {$RtY+0.185}]
    # ---- MB: I5 gate pad (row Ru) joined on li to the MB drain column
    li 3.64 3.265 4.83 3.435
    # ---- cn: I1 drain rises on li to a bar in Rm that feeds the TG1 n pad;
    # met1/met2 (y 2.80, then y 3.95) to TGF1 p, TG2 p and TGF2 n; I2 gate on
    # met2 in row Rb
    vli 2.245 1.745 2.385
    li 2.16 2.15 2.75 2.385
    oxb::mcon_pad 2.45 2.30 h
    vm1 2.45 2.30 2.80
    via1 2.45 2.80 v
    m2 2.32 2.67 3.68 2.93
    via1 3.55 2.80 v
    vm1 3.55 2.80 3.95
    via1 3.55 3.95 v
    m2 3.015 3.82 5.895 4.08
    foreach x {3.145 5.085} {
        oxb::mcon_pad $x $RtY v
        vm1 $x 3.95 $RtY
        via1 $x 3.95 v
    }
    oxb::mcon_pad 5.765 $RuY v
    vm1 5.765 $RuY 3.95
    via1 5.765 3.95 v
    # I1 drain (2.245) to the I2 gate pad (3.065) over the CLK pad on met1 at
    # y 1.32..1.46 (not met2 at the pad's height), so that CLK can be reached
    # from above by a via stack on its pad (pin access)
    oxb::mcon_pad 2.245 1.505 v
    oxb::mcon_pad 3.065 0.995 v
    m1 2.13 1.32 3.18 1.46
    m1 2.95 0.995 3.18 1.46
    # ---- cp: I2 drain rises on li to a bar feeding the TGF1 n pad; met2 at
    # y 2.31 to TG2 n and a riser at x 5.425 up to met2 at y 4.60 (TG1 p, TGF2 p)
    vli 3.405 1.745 2.385
    li 3.06 2.145 3.49 2.385
    oxb::mcon_pad 3.35 2.30 v
    via1 3.35 2.31 h
    m2 3.19 2.18 5.585 2.44
    oxb::mcon_pad 5.085 $RuY v
    vm1 5.085 2.31 $RuY
    # the TG2 n riser's via sits left of it when c_0 is a V source (its
    # VGND met1 comes up to 1.78 there)
    set xcp [expr {$v0 ? 4.95 : 5.085}]
    m1 $xcp 2.18 5.425 2.44
    via1 $xcp 2.31 h
    via1 5.425 2.31 h
    vm1 5.425 2.31 $RtY
    m1 5.355 [expr {$RtY-0.13}] 5.765 [expr {$RtY+0.07}]
    foreach x {2.665 5.765} {
        oxb::mcon_pad $x $RtY v
        via1 $x $RtY h
    }
    m2 2.505 [expr {$RtY-0.13}] 5.925 [expr {$RtY+0.13}]
    # ---- S: upper TG2/TGF2 node down on li to the I6 gate pad
    vli 4.265 0.83 2.37
    li 4.18 2.20 5.51 2.37
    vli 5.425 2.20 2.685
    # ---- SB: I6 drain to the output gate bridge: on li and poly (see the
    # gate pads); with the second I6 finger on met2 in row Rb
    if {$i6b} {
        if {[llength $qs] < 2} { error "sdf_scanflop: a second I6 finger needs two Q columns (nf >= 4)" }
        oxb::mcon_pad 4.605 1.05 h
        via1 4.605 1.05 h
        oxb::mcon_pad $xv 1.055 h
        via1 $xv 1.055 h
        m2 4.445 0.92 [expr {$xv+0.16}] 1.18
        # Q's way in: an mcon at the top of its last column (clear of cp's
        # met1 there) and a met1 riser into the band y 2.44..3.22, where no
        # met2 runs right of x 5.585 and a via1 + via2 fit
        set xql [lindex $qs end]
        oxb::mcon $xql 1.945
        m1 [expr {$xql-0.13}] 1.80 [expr {$xql+0.13}] 2.99
    } else {
        # Q's way in: an mcon and a met1 pad on its first column centred in
        # the band between the VPB and VNB straps (y 1.05), where a via1 + via2
        # fit; on li alone a router's access points fall on the met1 tracks
        # (y 0.85, 1.19), where a via1 does not fit between the straps
        set xq [lindex $qs 0]
        oxb::mcon $xq 1.05
        m1 [expr {$xq-0.115}] 0.865 [expr {$xq+0.115}] 1.235
    }

    # ---- feed of the mux gate at x 2.185 (row Rt pad) from column x, on li
    # above row Rt
    if {$feed ne ""} {
        lassign $feed xf yf
        li 2.10 4.70 2.27 5.105
        li 2.10 4.935 [expr {$xf+0.085}] 5.105
        vli $xf $yf 5.105
    }
    # Q on its first drain column
    return [lindex $qs 0]
}

# --- added for cell-family procs
# oxb::decap draws the oxb__decap_<n> family: decoupling capacitor of nsites
# sites with ncap cap fingers of length capL per type.  Gates are not on the
# rails: a cross-coupled tie pair (nfet G=X S=VGND D=Y, pfet G=Y S=VPWR D=X)
# drives X high and Y low; nfet caps have G=X, pfet caps G=Y, all cap
# sources/drains on the rails.  Tie fingers share the cap diffusion.  The
# fingers must fill the width exactly, ncap*(capL+0.28) = w - 1.06: the last
# pfet VPWR column is the Y contact's column, and the n tie gate then sits
# 0.055 (licon.11) from the Y contact.
proc oxb::decap {name nsites ncap capL outdir} {
    set w [oxb::begin_cell $name $nsites]
    oxb::frame $w
    if {abs($ncap*($capL+0.28) - ($w-1.06)) > 1e-6} {
        error "decap: $ncap fingers of $capL do not fill $nsites sites"
    }
    # y: ndiff 1.37..2.66, gate-contact rows X 2.94 / Y 3.36 (licon 0.19 from
    # n-diff, 0.235 from p-diff incl. psdm, poly 0.21 apart), pdiff 3.68..5.20
    # (poly end 0.21 from the flipped row)
    set nt 2.66; set pb 3.68; set pt 5.20; set yx 2.94; set yy 3.36
    set xr [expr {$w - 0.18}]
    set cr [expr {$w - 0.315}]
    # nfet: VGND | cap .. VGND | tie | Y(right end)
    set ngates {}; set nvgnd {0.315}
    set x 0.455
    for {set i 0} {$i < $ncap} {incr i} {
        lappend ngates [list $x $capL]
        set x [expr {$x + $capL + 0.14}]
        lappend nvgnd $x
        set x [expr {$x + 0.14}]
    }
    lappend ngates [list $x 0.15]
    oxb::rect ndiff 0.18 1.37 $xr $nt
    foreach g $ngates {
        lassign $g gx gl
        oxb::rect nfet $gx 1.37 [expr {$gx+$gl}] $nt
        oxb::poly $gx 1.24 [expr {$gx+$gl}] $yx
    }
    oxb::poly 0.15 [expr {$yx-0.075}] [expr {$gx+$gl}] [expr {$yx+0.075}]
    oxb::polycon 0.315 $yx
    foreach c $nvgnd {
        # the left column stops 0.17 (li) short of the X contact above it
        set top [expr {$c == 0.315 ? 2.55 : $nt}]
        oxb::diffcon ndcontact $c 1.37 $top
        oxb::rect locali [expr {$c-0.085}] 0 [expr {$c+0.085}] 1.60
    }
    # Y: nfet tie drain up to the pfet gate contact
    oxb::diffcon ndcontact $cr 1.37 $nt
    oxb::rect locali [expr {$cr-0.085}] 1.60 [expr {$cr+0.085}] [expr {$yy+0.165}]
    # pfet: X(left end) | tie | VPWR | cap .. VPWR
    set pgates {{0.455 0.15}}; set pvpwr {0.745}
    set x 0.885
    for {set i 0} {$i < $ncap} {incr i} {
        lappend pgates [list $x $capL]
        set x [expr {$x + $capL + 0.14}]
        lappend pvpwr $x
        set x [expr {$x + 0.14}]
    }
    oxb::rect pdiff 0.18 $pb $xr $pt
    foreach g $pgates {
        lassign $g gx gl
        oxb::rect pfethvt $gx $pb [expr {$gx+$gl}] $pt
        oxb::poly $gx $yy [expr {$gx+$gl}] [expr {$pt+0.13}]
    }
    oxb::poly 0.455 [expr {$yy-0.075}] [expr {$cr+0.165}] [expr {$yy+0.075}]
    oxb::polycon $cr $yy
    foreach c $pvpwr {
        # the right column stops 0.17 (li) above the Y contact below it
        set bot [expr {abs($c-$cr) < 1e-6 ? 3.72 : $pb}]
        oxb::diffcon pdcontact $c $bot $pt
        oxb::rect locali [expr {$c-0.085}] 4.00 [expr {$c+0.085}] 5.44
    }
    # X: pfet tie drain down to the nfet gate contact, clear of the VPWR rail
    oxb::diffcon pdcontact 0.315 $pb 5.10
    oxb::rect locali 0.23 [expr {$yx-0.165}] 0.40 4.00
    oxb::end_cell $name $outdir
}

# oxb::tie draws oxb__tiehi_1 (out hi) and oxb__tielo_1 (out lo), 3 sites,
# one drawing: pfet (S=VPWR, left drain "a") and nfet (S=VGND, right drain
# "b"), each drain on the other's gate, so no gate sits on a rail (ESD on the
# gate oxide).  a is HI (b the internal n1) for hi; b is LO (a is n1) for lo.
proc oxb::tie {name out outdir} {
    set w [oxb::begin_cell $name 3]
    oxb::frame $w
    # nfet W 0.65 (gate x 0.615), pfet W 1.00 (gate x 0.615), separate polys
    oxb::fet nfet    0.18 1.37 1.20 2.02 {0.615}
    oxb::fet pfethvt 0.18 3.86 1.20 4.86 {0.615}
    oxb::poly 0.615 1.24 0.765 2.60
    oxb::polycon 0.69 2.60
    oxb::poly 0.615 3.20 0.765 4.99
    oxb::polycon 0.69 3.20
    # nfet source (left) to VGND, pfet source (right) to VPWR
    oxb::diffcon ndcontact 0.315 1.37 2.02
    oxb::rect locali 0.23 0 0.40 1.60
    oxb::diffcon pdcontact 1.065 3.86 4.86
    oxb::rect locali 0.98 4.00 1.15 5.44
    # a: pfet drain (left) down to the nfet gate contact
    oxb::diffcon pdcontact 0.315 3.86 4.86
    oxb::rect locali 0.23 2.435 0.40 4.78
    oxb::rect locali 0.23 2.435 0.775 2.765
    # b: nfet drain (right) up to the pfet gate contact
    oxb::diffcon ndcontact 1.065 1.37 2.02
    oxb::rect locali 0.98 1.45 1.15 3.365
    oxb::rect locali 0.605 3.035 1.15 3.365
    switch -- $out {
        hi { oxb::pin HI locali 0.23 2.435 0.40 4.78 1 output signal }
        lo { oxb::pin LO locali 0.98 1.45 1.15 3.365 1 output signal }
        default { error "tie: out must be hi or lo, not $out" }
    }
    oxb::end_cell $name $outdir
}

# oxb::edf_flop draws the oxb__edfxtp_<n> family (rising-edge flop with data
# enable, Q <= DE ? D : Q; circuit in cells/oxb__edfxtp_1/oxb__edfxtp_1.spice)
# on the scan-flop core (oxb::sdf::core, floorplan in "scan flop family"):
# the mux selects with DE (in place of SCE) between D (in place of SCD) and
# the stored value R (= Q, driven by I7), fed from the R column to the mux
# gate at x 2.185 on the li line above row Rt.  The core's R column is the
# upper TGF2 contact at x 6.105 (lane P top 4.235), for any nf.
proc oxb::edf_flop {name nsites nf outdir} {
    set w [oxb::begin_cell $name $nsites]
    oxb::frame $w
    set xq [oxb::sdf::core $w $nsites $nf 0 {6.105 4.235}]
    set RtY 4.60
    oxb::pin CLK locali 2.50 0.83 2.67 1.16 1 input clock
    oxb::sdf::pin_pad0 D 2
    oxb::pin DE locali 0.56 2.15 1.11 2.32 3 input signal
    oxb::sdf::pin_q $xq $nf 0 4
    oxb::end_cell $name $outdir
}

# Wiring shared by both scan-flop floorplans (oxb::sdf::core, oxb::sdfr_flop),
# whose upper chains agree from A to M:  A, the two mux outputs (x 0.305,
# 2.425), joined on met2 at y 3.35 (row Ru); M, the TG1/TGF1 node (x 2.905),
# on met2 at y 3.35 to the I4 gate at xi4, up on met1 to its row-Rt pad.
proc oxb::sdf::mux_a_m {xi4} {
    set RuY 3.35; set RtY 4.60
    foreach x {0.305 2.425} {
        oxb::mcon_pad $x $RuY v
        via1 $x $RuY v
    }
    m2 0.175 3.22 2.555 3.48
    oxb::mcon_pad 2.905 $RuY v
    via1 2.905 $RuY v
    m2 2.775 3.22 [format %.3f [expr {$xi4 + 0.13}]] 3.48
    via1 $xi4 $RuY v
    vm1 $xi4 $RuY $RtY
    oxb::mcon_pad $xi4 $RtY v
}

# oxb::sdfr_flop draws the oxb__sdfrtp_<n> family (rising-edge scan flop with
# asynchronous active-low reset; circuit in cells/oxb__sdfrtp_1/
# oxb__sdfrtp_1.spice: oxb__sdfxtp_1 with its master feedback inverter and
# slave forward inverter turned into NAND2 gates on RESET_B).  nf is the
# output inverter's finger count, 1 or 2: the second I8 finger closes
# diffusion B with its own V column (x 4.385), and everything right of it
# (diffusion C and the upper chain from the RESET_B column on) sits dx = 0.48
# further right.  Its own floorplan, not the sdf core's: the NAND gates need
# diffusion C in the lower row, which moves I1/I2/I3/I8 and every route.
#
# Two transistor rows share the 5.44 um row, as in oxb__sdfxtp_1:
#   lower row: pfets in the bottom nwell strip (lane B, y 0.235..0.655) and
#              nfets low in the pwell (lane NL, y 1.37..1.79), gates shared.
#              Three diffusions, each a chain of gates around shared supplies:
#                A  cp | I2 | V | I3 | sb
#                B  cn | I1 | V | I8 | Q  [| I8 | V]   (I8 wider: 0.5 / 0.65)
#                C  F | P5B | V/SB | NAND6(RB) | SB/- | NAND6(S) | V | I7 | R
#              C carries the master's RESET_B pull-up P5B (p only) and NAND6:
#              its pfets V-SB-V in lane B, its series nfets SB-n6-VGND in NL.
#   upper row: nfets high in the pwell (lane NU, y 2.64..3.06) and pfets in
#              the top nwell (lane P, y 3.86..4.28); one diffusion chain
#              A | mux | A | TG1 | M | TGF1 | F | NAND5(MB) | NAND5(RB, n only)
#              | V | I4 | MB | TG2 | S | TGF2 | R.  In lane P the RESET_B
#              column has no gate: the MB pfet's source diffusion runs on to V.
# RESET_B is one poly net: the upper n-only gate, the two lower gates of C
# and a bar between the rows (y 2.00..2.29) that joins them; the pin is a
# poly contact on the bar.
# Supplies far from their rail: lane-B sources reach VPWR through a met1 line
# over lane B (y 0.38..0.61) and a trunk at the right edge; NL/NU sources
# reach VGND through a met2 bus (y 1.78..2.04) and an li trunk (x 2.105)
# between diffusions A and B.  Own met2 stays out of the VPB/VNB strap bands.
# Gate pads: lower gates in row Rb (y 0.995, below NL) or, where a drain sits
# 0.24 away, above NL (y 2.09); upper cut gates have their n pads in row Ru
# (y 3.35) or below NU (y 2.31), p pads in row Rt (y 4.60).  Contact-to-gate
# pitch is 0.34 where a pad or an li riser passes a drain, else 0.24.
# Wires and contacts are the scan flop's (oxb::sdf::ct, vli, via1, ...).
namespace eval oxb::sdfr {
    namespace path {::oxb::sdf}
    variable dx 0
}
# x (or a list of x) right of I8, shifted by dx; three decimals, as written
proc oxb::sdfr::X {args} {
    variable dx
    set out {}
    foreach x $args { lappend out [format %.3f [expr {$x + $dx}]] }
    return $out
}

proc oxb::sdfr_flop {name nsites nf outdir} {
    if {$nf ni {1 2}} { error "sdfr_flop: nf must be 1 or 2" }
    set oxb::sdfr::dx [expr {0.48 * ($nf - 1)}]
    oxb::sdfr::body $name $nsites $nf $outdir
}

proc oxb::sdfr::body {name nsites nf outdir} {
    set w [oxb::begin_cell $name $nsites]
    oxb::frame $w
    # the VPWR trunk (right edge at x 6.81 + dx) must stay inside the cell
    if {$w < [X 6.81] - 1e-6} { error "sdfr_flop: $nsites sites too narrow for nf $nf" }
    # the second finger's V column, when there is one
    set v2 [expr {$nf == 2 ? {4.385} : {}}]

    # ---- lanes (y)
    set B0 0.235;  set B1 0.655;  set Bc 0.495
    set NL0 1.37;  set NL1 1.79;  set NLc 1.58
    set NU0 2.64;  set NU1 3.06;  set NUc 2.85
    set P0 3.86;   set P1 4.28;   set Pc 4.07
    set QB1 0.735; set QN1 2.02
    set RbY 0.995; set RmY 2.09; set RuY 3.35;  set RtY 4.60

    # ---- lower row
    # A: cp | cn(I2) | V | SCE(I3) | sb
    oxb::rect pdiff 0.18 $B0 1.59 $B1
    oxb::rect ndiff 0.18 $NL0 1.59 $NL1
    # B: cn | CLK(I1) | V | SB(I8) | Q ..; the I8 half is wider (the step 0.25
    # from the I8 gate, poly.7)
    oxb::rect pdiff 2.62 $B0 3.24 $B1
    oxb::rect ndiff 2.62 $NL0 3.24 $NL1
    oxb::rect pdiff 3.24 $B0 [X 4.03] $QB1
    oxb::rect ndiff 3.24 $NL0 [X 4.03] $QN1
    # C: F | RB(P5B) | V,SB | RB(NAND6) | SB,- | S(NAND6) | V | SB(I7) | R
    oxb::rect pdiff [X 4.30] $B0 [X 6.67] $B1
    oxb::rect ndiff [X 4.88] $NL0 [X 6.67] $NL1
    foreach x [concat {0.305 0.885 1.465 2.745 3.325} $v2 [X 4.425 5.005 5.485 5.965 6.545]] {
        ct pdcontact $x $Bc
    }
    foreach x [concat {0.305 0.885 1.465 2.745 3.325} $v2 [X 5.005 5.965 6.545]] {
        ct ndcontact $x $NLc
    }
    # Q: the wide I8 drain gets two n contacts
    ct pdcontact 3.905 $Bc
    oxb::diffcon ndcontact 3.905 $NL0 $QN1
    # gates over lanes B and NL
    foreach g [concat {0.645 1.125 3.085} [X 5.725 6.205]] {
        gate $g [expr {$B0-0.13}] [expr {$NL1+0.13}]
        hvt $g $B0 $B1
    }
    if {$nf == 1} {
        gate 3.565 [expr {$B0-0.13}] [expr {$QN1+0.13}]
        hvt 3.565 $B0 $QB1
    } else {
        # I8 in two fingers V | SB | Q | SB | V; the second gate has no pad: a
        # poly bridge above NL joins it to the first
        foreach g {3.565 4.145} {
            gate $g [expr {$B0-0.13}] 2.245
            hvt $g $B0 $QB1
        }
        oxb::poly 3.49 2.095 4.22 2.245
    }
    # RESET_B: P5B (lane B only; no n diffusion under it) and the NAND6
    # column, both carried up to the bar between the rows
    foreach g [X 4.665 5.245] {
        gate $g [expr {$B0-0.13}] 2.29
        hvt $g $B0 $B1
    }

    # ---- upper row: one chain (lanes NU and P)
    oxb::rect ndiff 0.18 $NU0 [X 6.67] $NU1
    oxb::rect pdiff 0.18 $P0 [X 6.67] $P1
    foreach x [concat {0.305 1.365 2.425 2.905 3.385} [X 4.505 5.185 5.865 6.545]] {
        ct ndcontact $x $NUc
        ct pdcontact $x $Pc
    }
    # shared gates: SCD, D, MB (NAND5), M (I4)
    foreach g [concat {0.545 2.185 3.725} [X 4.845]] {
        gate $g [expr {$NU0-0.13}] [expr {$P1+0.13}]
        hvt $g $P0 $P1
    }
    # cut gates: cb ca (mux), TG1 TGF1 TG2 TGF2
    foreach g [concat {1.025 1.705 2.665 3.145} [X 5.525 6.205]] {
        gate $g [expr {$NU0-0.13}] [expr {$NU1+0.13}]
        gate $g [expr {$P0-0.13}] [expr {$P1+0.13}]
        hvt $g $P0 $P1
    }
    # RESET_B over NU only (NAND5 series nfet), down to the bar
    gate [X 4.265] 2.00 [expr {$NU1+0.13}]
    # the RESET_B bar and its pin contact
    oxb::poly [X 4.19] 1.965 [X 5.32] 2.29
    oxb::polycon_v [X 4.90] 2.13

    # ---- gate pads
    # lower: row Rb
    foreach g [concat 0.645 [X 6.205]] { oxb::polycon_v $g $RbY }
    # CLK and I8 pads sit higher: their licons keep 0.235 from the wide p
    # diffusion (licon.9)
    foreach g {3.085 3.565} { oxb::polycon_v $g 1.055 }
    # lower, above NL: SCE and S (a drain 0.24 away leaves no room for a riser)
    foreach g [concat 1.125 [X 5.725]] {
        gate $g [expr {$NL1+0.13}] $RmY
        oxb::polycon_v $g $RmY
    }
    # upper cut gates: n halves of TG1/TGF1 below NU (y 2.31)
    foreach g {2.665 3.145} {
        gate $g 2.31 $NU0
        oxb::polycon_v $g 2.31
    }
    # row Ru: n halves of cb, ca, TG2, TGF2 and the NAND5 gate (MB)
    foreach g [concat {1.025 1.705 3.725} [X 5.525 6.205]] { oxb::polycon_v $g $RuY }
    # row Rt: p halves and the other shared gates
    foreach g [concat {0.545 1.025 1.705 2.185 2.665 3.145} [X 4.845 5.525 6.205]] {
        gate $g $P1 $RtY
        oxb::polycon_v $g $RtY
    }

    # ---- drains on li
    # lower risers lane B -> NL
    foreach x {0.305 1.465} { vli $x 0.33 1.745 }
    vli 3.905 0.33 2.03
    # upper risers NU -> P
    foreach x [concat {0.305 2.425 2.905 3.385} [X 5.185 5.865]] { vli $x 2.685 4.235 }
    # R: lower I7 drain straight up to the upper TGF2 contacts
    vli [X 6.545] 0.33 4.235

    # ---- VPWR: upper pfet sources on li to the rail
    foreach x [concat 1.365 [X 4.505]] { vli $x 4.07 5.44 }
    # lower (B lane) pfet sources: met1 line over lane B, trunk at the right edge
    foreach x [concat {0.885 3.325} $v2 [X 5.005 5.965]] { oxb::mcon_pad $x $Bc h }
    m1 0.12 0.38 [X 6.81] 0.61
    m1 [X 6.67] 0.38 [X 6.81] 5.44

    # ---- VGND: met2 bus y 1.78..2.04; li trunk to the rail at x 2.105
    set VGy 1.91
    m2 0.725 1.78 [X 6.125] 2.04
    foreach x [concat {0.885 3.325} $v2 [X 5.965]] {
        oxb::mcon_pad $x $NLc v
        m1 [expr {$x-0.115}] [expr {$NLc-0.185}] [expr {$x+0.115}] 2.04
        via1 $x $VGy
    }
    # upper mux source (1.365): met1 down and left to the via at 0.885
    oxb::mcon_pad 1.365 $NUc v
    vm1 1.365 1.78 $NUc
    m1 0.725 1.78 1.435 2.04
    # upper NAND5/I4 source
    oxb::mcon_pad [X 4.505] $NUc h
    vm1 [X 4.505] $VGy $NUc
    via1 [X 4.505] $VGy
    # li trunk
    vli 2.105 0 1.885
    oxb::mcon_pad 2.105 1.80 v
    via1 2.105 $VGy

    # ---- SCE: pad above NL at 1.125, li over to x 1.025 and up to the n half
    # of cb (row Ru); met1 from there over the mux source column to the p half
    # of ca
    li 0.94 2.09 1.21 2.30
    vli 1.025 2.09 3.515
    oxb::mcon_pad 1.025 $RuY v
    hm1 $RuY 0.955 1.435
    vm1 1.365 [expr {$RuY-0.07}] [expr {$RtY+0.07}]
    hm1 $RtY 1.295 1.775
    oxb::mcon_pad 1.705 $RtY v
    # ---- sb: I3 drain (1.465) -> met1 riser at x 1.705 -> n half of ca (row
    # Ru) -> met2 at y 3.95 -> p half of cb (row Rt)
    oxb::mcon_pad 1.465 1.50 h
    m1 1.28 1.385 1.775 1.615
    vm1 1.705 1.385 3.95
    oxb::mcon_pad 1.705 $RuY v
    via1 1.705 3.95 v
    m2 0.895 3.82 1.835 4.08
    via1 1.025 3.95 v
    vm1 1.025 3.95 $RtY
    oxb::mcon_pad 1.025 $RtY v
    # ---- A and M (oxb::sdf::mux_a_m), I4 gate at x 4.845 + dx
    mux_a_m [X 4.845]
    # ---- MB: NAND5 gate pad (row Ru) joined on li to the MB drain column
    li 3.64 3.265 [X 5.27] 3.435
    # ---- F: upper TGF1/NAND5 node down on li, along y 2.2..2.37 to the
    # lower P5B drain
    li 3.40 2.20 3.57 3.015
    li 3.40 2.20 [X 4.51] 2.37
    vli [X 4.425] 0.33 2.37
    # ---- S: upper TG2/TGF2 node down on li to the NAND6 gate pad above NL
    vli [X 5.865] 2.09 2.685
    li [X 5.64] 2.09 [X 5.95] 2.30
    # ---- SB: NAND6 n drain and p drain joined in row Rb with the I7 pad;
    # met2 in row Rb to the I8 pad
    vli [X 5.005] 0.91 1.745
    vli [X 5.485] 0.33 1.08
    li [X 4.92] 0.91 [X 6.29] 1.08
    oxb::mcon_pad [X 5.245] $RbY v
    via1 [X 5.245] 1.05 h
    # (the I8 via stands up, x 3.435..3.695, and the cn via below sits at
    # x 2.50: between them a router's via1 + via2 on the CLK pad at the met2
    # track x 2.99 keep 0.14)
    oxb::mcon_pad 3.565 1.055 v
    via1 3.565 1.05 v
    m2 3.435 0.92 [X 5.405] 1.18
    # ---- cn: I1 drain (2.745) up on li to the TG1 n pad; met2 in row Rb to
    # the I2 gate (from an li stub left of the drain at x 2.50); met1/met2
    # (y 2.80, then y 3.95) to TGF1 p, TG2 p and TGF2 n
    vli 2.745 0.33 2.30
    li 2.58 2.145 2.83 2.475
    oxb::mcon_pad 0.645 1.05 v
    via1 0.645 1.05 h
    oxb::mcon_pad 2.50 1.05 v
    via1 2.50 1.05 v
    li 2.415 0.965 2.83 1.135
    m2 0.485 0.92 2.63 1.18
    oxb::mcon_pad 2.685 2.39 v
    m1 2.555 2.205 2.815 2.96
    via1 2.685 2.80 v
    # (the lower via at x 3.45, a jog up to x 3.55 above y 3.36: a router's
    # via1 + via2 on Q at the met2 track x 3.91 keep 0.14 from it)
    m2 2.555 2.67 3.58 2.93
    via1 3.45 2.80 v
    vm1 3.45 2.80 3.50
    m1 3.38 3.36 3.62 3.50
    vm1 3.55 3.36 3.95
    via1 3.55 3.95 v
    m2 3.015 3.82 [X 6.335] 4.08
    foreach x [concat 3.145 [X 5.525]] {
        via1 $x 3.95 v
        vm1 $x 3.95 $RtY
        oxb::mcon_pad $x $RtY v
    }
    via1 [X 6.205] 3.95 v
    vm1 [X 6.205] $RuY 3.95
    oxb::mcon_pad [X 6.205] $RuY v
    # ---- cp: I2 drain (0.305) up on met1 to a met2 bus at y 2.31 that feeds
    # the TGF1 n pad and TG2 n (row Ru), and rises at the S column to met2 in
    # row Rt (TG1 p, TGF2 p)
    oxb::mcon_pad 0.305 $NLc v
    vm1 0.305 $NLc 2.31
    via1 0.305 2.31 h
    m2 0.145 2.18 [X 6.025] 2.44
    oxb::mcon_pad 3.145 2.31 h
    via1 3.145 2.31 h
    via1 [X 5.525] 2.31 h
    via1 [X 5.865] 2.31 h
    m1 [X 5.365] 2.18 [X 6.025] 2.44
    vm1 [X 5.525] 2.31 $RuY
    oxb::mcon_pad [X 5.525] $RuY v
    vm1 [X 5.865] 2.31 $RtY
    m1 [X 5.795] 4.47 [X 6.365] 4.67
    foreach x [concat 2.665 [X 6.205]] {
        oxb::mcon_pad $x $RtY v
        via1 $x $RtY h
    }
    m2 2.505 [expr {$RtY-0.13}] [X 6.365] [expr {$RtY+0.13}]

    # ---- ways in for RESET_B and Q: both sit under own met2 (the VGND bus
    # and cp at y 1.78..2.44; SB over Q in row Rb) between met1 of other
    # nets.  Each gets an mcon and a met1 riser (part of the pin, its way in)
    # up into the band y 2.44..3.22, where met2 is free right of the cn bar
    # (x 3.68) and a via1 + via2 fit (0.23 from cp and from M).
    # RESET_B: its li runs right to an mcon at x 5.03 + dx
    li [X 4.815] 1.965 [X 5.115] 2.295
    oxb::mcon [X 5.03] 2.13
    m1 [X 4.90] 1.985 [X 5.16] 2.99
    # Q: mcon at the top of its column, riser at x 3.82..4.08 (clear of the
    # second finger's VGND cut at 4.225) to the way in above y 2.18, x
    # 3.85..4.17, which holds the met2 track x 3.91 (a router's access
    # points lie on the tracks: via1 + via2 there keep 0.14 from cn)
    oxb::mcon 3.905 1.945
    m1 3.79 1.80 4.02 2.09
    m1 3.82 1.80 4.08 2.30
    m1 3.85 2.18 4.17 2.99

    # CLK: an mcon and a met1 pad on its pad (between the cn and I8 vias,
    # x 2.63 / 3.435), the way in: on li alone a router's access points fall
    # on the tracks, where its mcon comes too close to the li around
    oxb::mcon 3.085 1.055
    m1 2.97 0.87 3.20 1.24

    # ---- pins (li; CLK, RESET_B and Q with their met1 ways in)
    oxb::pin CLK locali 3.00 0.89 3.17 1.22 1 input clock
    oxb::pin CLK metal1 2.97 0.87 3.20 1.24 1 input clock
    oxb::pin D locali 2.10 [expr {$RtY-0.165}] 2.27 [expr {$RtY+0.165}] 2 input signal
    oxb::pin SCD locali 0.46 [expr {$RtY-0.165}] 0.63 [expr {$RtY+0.165}] 3 input signal
    oxb::pin SCE locali 1.04 1.925 1.21 2.255 4 input signal
    oxb::pin RESET_B locali [X 4.815] 1.965 [X 5.115] 2.295 5 input signal
    oxb::pin RESET_B metal1 [X 4.90] 1.985 [X 5.16] 2.99 5 input signal
    oxb::pin Q locali 3.82 0.33 3.99 2.03 6 output signal
    oxb::pin Q metal1 3.85 2.18 4.17 2.99 6 output signal
    oxb::end_cell $name $outdir
}

# --- added for the P&R block (task wt-pnr): implants across the rails
# Magic derives hvtp from each pfet_01v8_hvt grown by 0.18 and psdm from
# p-diff grown by 0.125, so the drive cells' and decaps' hvtp/psdm ended
# 0.06-0.14 short of the VPWR edge while the small cells' ended 0.40-0.46
# short (the flops' pfets in the bottom strip: 0.055-0.11 short of VGND).  Two
# rows sharing a rail then met with gaps under hvtp.2/psdm (0.38) that Magic
# bridged in the parent with steps, which in turn came within 0.38 of a third
# cell's hvtp/psdm (hvtp.2, psdm.1 in the P&R block).  A cell with hvt pfets
# therefore covers its whole width with hvtp and psdm from the nwell edge to
# 0.20 past the VPWR edge, and, when it has pfets in the bottom strip, from
# 0.20 past the VGND edge over that strip (mask hints, as the kit's cells
# draw their implants): two such cells in rows sharing a rail overlap by 0.40,
# and these edges at a rail fall on site boundaries, so what faces them in the
# other row is either the same layer (merged, >= 0.40 contact) or >= 0.46
# away.  No cell has nsdm within 0.20 of a rail (taps: 0.265), so psdm never
# reaches the neighbour row's nsdm.  At the outer edges of a block (and of a
# DRC context) the psdm would straddle the dnwell edge (dnwell.5): there the
# block closes the dnwell 0.20 further out, with nwell 0.40 beyond it
# (oxb::edge_wells).
namespace eval oxb { variable implant_past_rail 0.20 }
# Called on the saved .mag: Magic 8.3.629 reads a MASKHINTS_ property from a
# .mag (internal units, 0.005 um) but writes it back empty, so the lines are
# added to the file.
proc oxb::hvtp_cover {magfile} {
    variable row_h; variable nwt_y0; variable nwb_y0; variable nwb_y1; variable implant_past_rail
    select top cell
    lassign [property FIXED_BBOX] x0 y0 x1 y1
    set iu 0.005
    set e $implant_past_rail
    set hvtp {}; set psdm {}
    # {search window} {hvtp rect y} {psdm rect y}: top nwell, bottom strip
    # psdm from y 3.455, where the drive cells' own psdm starts (a step there
    # left a 0.03 sliver where Magic joins it to a tap's p-tap psdm); bottom
    # strip psdm to 0.78, the flops' own
    foreach {b0 b1 h0 h1 p0 p1} [list $nwt_y0 [expr {$row_h-$nwb_y0}] $nwt_y0 [expr {$row_h+$e}] 3.455 [expr {$row_h+$e}] \
                                     $nwb_y0 $nwb_y1 [expr {-$e}] $nwb_y1 [expr {-$e}] 0.78] {
        box [expr {$x0*$iu}]um ${b0}um [expr {$x1*$iu}]um ${b1}um
        select area pfethvt
        set hvt [expr {[lindex [what -list] 0] ne ""}]
        select clear
        if {$hvt} {
            lappend hvtp $x0 [expr {round($h0/$iu)}] $x1 [expr {round($h1/$iu)}]
            lappend psdm $x0 [expr {round($p0/$iu)}] $x1 [expr {round($p1/$iu)}]
        }
    }
    if {$hvtp eq ""} return
    set f [open $magfile]; set t [read $f]; close $f
    set add "string MASKHINTS_HVTP $hvtp\nstring MASKHINTS_PSDM $psdm"
    if {![regsub {\n<< end >>\n$} $t "\n$add\n<< end >>\n" t]} { error "hvtp_cover: no << end >> in $magfile" }
    set f [open $magfile w]; puts -nonewline $f $t; close $f
}

# Well strips that close a block of rows at its bottom and top edge (see the
# implants across the rails above): dnwell from x0+0.40 to x1-0.40 (as the
# end caps stop it) reaching 0.20 past the rows, and nwell over x0..x1 from
# 0.40 to 0.60 past the rows (the cells' own nwell covers the first 0.40).
# Returns {layer x0 y0 x1 y1 ...} in um; x0 x1 y0 y1: the rows' outline.
proc oxb::edge_wells {x0 y0 x1 y1} {
    variable implant_past_rail
    set e $implant_past_rail
    set d0 [expr {$x0+0.40}]; set d1 [expr {$x1-0.40}]
    return [list \
        dnwell $d0 [expr {$y0-$e}] $d1 $y0 \
        dnwell $d0 $y1 $d1 [expr {$y1+$e}] \
        nwell $x0 [expr {$y0-$e-0.40}] $x1 [expr {$y0-0.40}] \
        nwell $x0 [expr {$y1+0.40}] $x1 [expr {$y1+$e+0.40}]]
}

# --- added for flop pin access (task wt-pins)
# The scan-flop core's mux gate pad at x 0.545 (row Rt) as pin name (port
# index idx): its li, run left, and the met1 pad over its mcon (x 0.26..0.49),
# the way in (the LEF pin is that met1; oxb::sdf::core draws them).
proc oxb::sdf::pin_pad0 {name idx} {
    set RtY 4.60
    oxb::pin $name locali 0.29 [expr {$RtY-0.165}] 0.63 [expr {$RtY+0.165}] $idx input signal
    oxb::pin $name metal1 0.26 [expr {$RtY-0.185}] 0.49 [expr {$RtY+0.185}] $idx input signal
}
# Q's pin: its first drain column (li) and its way in (oxb::sdf::core draws
# it): the met1 pad on that column, or with the second I6 finger the met1
# riser on its last column.
proc oxb::sdf::pin_q {xq nf i6b idx} {
    oxb::pin Q locali [expr {$xq-0.085}] 0.33 [expr {$xq+0.085}] 2.03 $idx output signal
    if {$i6b} {
        set xql [format %.3f [expr {5.145 + 0.48*($nf-1)}]]
        oxb::pin Q metal1 [expr {$xql-0.13}] 1.80 [expr {$xql+0.13}] 2.99 $idx output signal
    } else {
        oxb::pin Q metal1 [expr {$xq-0.115}] 0.865 [expr {$xq+0.115}] 1.235 $idx output signal
    }
}
