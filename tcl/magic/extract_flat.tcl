# extract_flat.tcl -- device netlist of a layout, flat, in which a net is
# joined only by drawn shapes: the layout is flattened keeping the top cell's
# own labels and no label of any subcell (every cell labels its own pwell,
# nwell and straps VNB/VPB, so by name a cut strap or an untapped well would
# still join them), and `extract unique` renames any top-level label that
# sits on more than one net (a stray VNB on a floating island becomes
# VNB_uq0).  The LVS of the slice, the bank and the P&R block compares this
# netlist, and the body check (tcl/bodies_ok.tcl) reads it.
# env: OXB_ROOT, OXB_TOP, OXB_PATH (search dirs), OXB_OUT (netlist file);
# the subcircuit is named <top>_flat.
namespace eval oxb {}
source $::env(OXB_ROOT)/tcl/magic/common.tcl
set top [oxb::env OXB_TOP]
foreach d [oxb::env OXB_PATH] { addpath $d }
set out [oxb::env OXB_OUT]
cd [file dirname $out]
load $top -silent
if {[cellname list children] eq ""} { oxb::fail "$top not found or has no subcells" }
flatten -dotoplabels ${top}_flat
load ${top}_flat -silent
select top cell
extract unique
extract path [file dirname $out]
extract no all
extract all
ext2spice lvs
ext2spice -o $out
quit -noprompt
