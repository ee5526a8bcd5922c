# lvs.tcl -- netgen LVS of a macro layout against its hand-written netlist,
# with the cells' hand-written schematics (cells/*/*.spice) as definitions.
# netgen -batch source macro/lvs.tcl; env: OXB_ROOT, OXB_LAYOUT (SPICE
# extracted flat by tcl/magic/extract_flat.tcl, subcircuit <top>_flat;
# netgen flattens the schematic's cells to compare), OXB_SCHEM (hand-written SPICE files, in order), OXB_TOP,
# OXB_SETUP (kit netgen setup), OXB_REPORT, OXB_CELLS (cell names)
set root $::env(OXB_ROOT)
set lay [readnet spice $::env(OXB_LAYOUT)]
set cells $::env(OXB_CELLS)
set sch [readnet spice $root/cells/[lindex $cells 0]/[lindex $cells 0].spice]
foreach c [lrange $cells 1 end] { readnet spice $root/cells/$c/$c.spice $sch }
foreach s $::env(OXB_SCHEM) { readnet spice $s $sch }
lvs "$lay $::env(OXB_TOP)_flat" "$sch $::env(OXB_TOP)" $::env(OXB_SETUP) $::env(OXB_REPORT)
quit
