# pex.tcl -- the slice's netlist with parasitic R and C for simulation:
# flattened with the top level's own labels only (as tcl/magic/extract_flat.tcl
# does for LVS: a body is joined to VNB/VPB only by drawn taps and straps),
# so that extresist sees whole nets as the cells' PEX does.
# env: OXB_ROOT, OXB_TOP, OXB_PATH (search dirs), OXB_OUT (dir); writes
# <top>.pex.spice, subcircuit <top>_flat
namespace eval oxb {}
source $::env(OXB_ROOT)/tcl/magic/common.tcl
set top [oxb::env OXB_TOP]
foreach d [oxb::env OXB_PATH] { addpath $d }
set out [oxb::env OXB_OUT]
cd $out
load $top -silent
if {[llength [cellname list children]] == 0} { oxb::fail "$top not found or has no subcells" }
flatten -dotoplabels ${top}_flat
load ${top}_flat -silent
select top cell
extract unique
extract path $out
extract do all
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $top.pex.spice
quit -noprompt
