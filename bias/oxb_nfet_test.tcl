# oxb_nfet_test.tcl -- the device bench's test structure (SPEC.md 8.4), a Magic
# batch step: one sky130_fd_pr__nfet_01v8 of W = device.w, L = device.l in an
# isolated pwell inside a dnwell closed by its nwell ring (the well stack of
# SPEC.md 2.2 drawn as a standalone structure, not a row cell), a p-tap for the
# pwell and an n-tap in the ring.  Drawn with the template's primitives
# (tcl/oxb_template.tcl).  Ports (li1): D, G, S, B (the pwell, through its
# p-tap), NW (nwell ring and dnwell, through its n-tap).  B and NW are joined
# to the wells only through the drawn taps: no label sits on a well.
# Writes into OXB_OUT: oxb_nfet_test.mag, oxb_nfet_test.gds and
# oxb_nfet_test_drc.mag (one instance of the structure: tcl/magic/drc.tcl
# flattens a cell with subcells).
# env: OXB_ROOT, OXB_OUT
namespace eval oxb {}
source $::env(OXB_ROOT)/tcl/magic/common.tcl
set root [oxb::env OXB_ROOT]
set out  [oxb::env OXB_OUT]
source $root/tcl/oxb_template.tcl
source $root/tcl/spec.tcl
set W [::spec::value device.w]
set L [::spec::value device.l]
if {![string is double -strict $W] || ![string is double -strict $L] || $W < 0.42 || $L < 0.15} {
    oxb::fail "device.w $W / device.l $L: not a drawable nfet_01v8 (W >= 0.42, L >= 0.15 um)"
}
# snap to Magic's 0.005 um grid
proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

set name oxb_nfet_test
load $name -silent
select top cell
erase *

# ---- wells (x, y in um; dnwell from the origin)
# ring: nwell from 0.40 outside to 1.03 inside every dnwell edge (nwell.5a/.6);
# the isolated pwell fills the ring's hole.  Inside the hole: n-diff >= 0.34
# from the nwell, p-tap >= 0.13.
set ring_in 1.03
set ring_out 0.40
# the nfet's diffusion: source contact column, gate, drain contact column as
# in oxb__inv_1 (contact centre 0.135 inside the diffusion end, 0.30 from the
# contact centre to the gate)
set nx0 2.40
set sx  [g [expr {$nx0 + 0.135}]]
set gx  [g [expr {$nx0 + 0.435}]]
set dx  [g [expr {$gx + $L + 0.30}]]
set nx1 [g [expr {$dx + 0.135}]]
set ny0 1.45
set ny1 [g [expr {$ny0 + $W}]]
# gate contact 0.50 above the diffusion (as oxb__inv_1's is 0.73)
set pcy [g [expr {$ny1 + 0.50}]]
set pcx [g [expr {$gx + $L/2.0}]]
set dnw_w [g [expr {$nx1 + 0.34 + $ring_in + 0.01}]]
set dnw_h [g [expr {$pcy + 0.165 + 0.40 + $ring_in}]]

oxb::rect dnwell 0 0 $dnw_w $dnw_h
set o $ring_out; set i $ring_in
oxb::rect nwell -$o -$o [expr {$dnw_w+$o}] $i
oxb::rect nwell -$o [expr {$dnw_h-$i}] [expr {$dnw_w+$o}] [expr {$dnw_h+$o}]
oxb::rect nwell -$o $i $i [expr {$dnw_h-$i}]
oxb::rect nwell [expr {$dnw_w-$i}] $i [expr {$dnw_w+$o}] [expr {$dnw_h-$i}]
oxb::rect pwell $i $i [expr {$dnw_w-$i}] [expr {$dnw_h-$i}]

# ---- the nfet: one gate of length L over W of n-diffusion
oxb::rect ndiff $nx0 $ny0 $nx1 $ny1
oxb::rect nfet $gx $ny0 [expr {$gx+$L}] $ny1
oxb::poly $gx [expr {$ny0-0.13}] [expr {$gx+$L}] $pcy
oxb::polycon $pcx $pcy
oxb::diffcon ndcontact $sx $ny0 $ny1
oxb::diffcon ndcontact $dx $ny0 $ny1

# ---- p-tap of the pwell (B), 0.75 left of the n-diffusion (psdm and nsdm,
# 0.125 around each, stay 0.38 apart)
set tx0 1.40
set tx1 1.65
oxb::rect psubdiff $tx0 $ny0 $tx1 $ny1
oxb::diffcon psubdiffcont [expr {($tx0+$tx1)/2.0}] $ny0 $ny1 0.12

# ---- n-tap in the bottom ring strip (NW): 0.18 inside the nwell, 0.22 from
# the pwell (as oxb__tapvb_1's)
set ntx0 1.40
set ntx1 [g [expr {$dnw_w - 1.40}]]
oxb::rect nsubdiff $ntx0 0.39 $ntx1 0.81
box ${ntx0}um 0.39um ${ntx1}um 0.81um
# one row of n-tap contacts along the strip, li1 over them
for {set x [expr {$ntx0 + 0.12}]} {$x + 0.17 <= $ntx1 - 0.12 + 1e-9} {set x [expr {$x + 0.34}]} {
    oxb::rect nsubdiffcont $x 0.515 [expr {$x+0.17}] 0.685
    set xl $x
}
oxb::rect locali [expr {$ntx0 + 0.04}] 0.515 [expr {$xl + 0.17 + 0.08}] 0.685

# ---- ports on li1 (port order D G S B NW, as the schematic)
set lo [expr {[lindex [oxb::con_span $ny0 $ny1] 0] - 0.08}]
set hi [expr {[lindex [oxb::con_span $ny0 $ny1] 1] + 0.08}]
oxb::pin D  locali [expr {$dx-0.085}] $lo [expr {$dx+0.085}] $hi 1 inout signal
oxb::pin G  locali [expr {$pcx-0.085}] [expr {$pcy-0.165}] [expr {$pcx+0.085}] [expr {$pcy+0.165}] 2 input signal
oxb::pin S  locali [expr {$sx-0.085}] $lo [expr {$sx+0.085}] $hi 3 inout signal
lassign [oxb::con_span $ny0 $ny1 0.12] tlo thi
set tc [expr {($tx0+$tx1)/2.0}]
oxb::pin B  locali [expr {$tc-0.085}] [expr {$tlo-0.08}] [expr {$tc+0.085}] [expr {$thi+0.08}] 4 inout ground
oxb::pin NW locali [expr {$ntx0 + 0.04}] 0.515 [expr {$xl + 0.25}] 0.685 5 inout power

select top cell
save $out/$name.mag
gds write $out/$name.gds

# the DRC step's cell: one instance of the structure
addpath $out
load ${name}_drc -silent
select top cell
erase *
box 0 0 0 0
getcell $name
save $out/${name}_drc.mag
quit -noprompt
