# netgen_lvs.tcl -- LVS of the Magic-extracted block against the Verilog
# netlist written by OpenROAD, with the cells' hand-written schematics.
# netgen -batch source pnr/scripts/netgen_lvs.tcl, env: OXB_ROOT, OXB_LAYOUT
# (SPICE extracted flat by tcl/magic/extract_flat.tcl, subcircuit <top>_flat),
# OXB_VERILOG, OXB_TOP, OXB_SETUP (kit netgen setup), OXB_REPORT, OXB_CELLS
# (the cell names)
set root $::env(OXB_ROOT)
set cells $::env(OXB_CELLS)
set lay [readnet spice $::env(OXB_LAYOUT)]
set sch [readnet spice $root/cells/[lindex $cells 0]/[lindex $cells 0].spice]
foreach c [lrange $cells 1 end] { readnet spice $root/cells/$c/$c.spice $sch }
readnet verilog $::env(OXB_VERILOG) $sch
lvs "$lay $::env(OXB_TOP)_flat" "$sch $::env(OXB_TOP)" $::env(OXB_SETUP) $::env(OXB_REPORT)
quit
