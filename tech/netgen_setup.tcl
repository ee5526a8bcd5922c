# netgen_setup.tcl -- the LVS setup of oxbiasscan: the kit's sky130A setup,
# then W and L of the two devices the library draws compared exactly.  The
# kit allows 1 %, so a transistor one 5 nm grid step wider than its schematic
# (0.65 -> 0.655, 0.8 %) would match.  Magic extracts W and L on the grid and
# netgen adds parallel W, so equal devices agree far inside 1e-6.
source [file join $::env(PDK_ROOT) $::env(PDK) libs.tech netgen sky130A_setup.tcl]
foreach dev {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} {
    if {[lsearch $cells1 $dev] >= 0} { property "-circuit1 $dev" tolerance {w 1e-6} {l 1e-6} }
    if {[lsearch $cells2 $dev] >= 0} { property "-circuit2 $dev" tolerance {w 1e-6} {l 1e-6} }
}
