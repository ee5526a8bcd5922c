# netgen_setup.tcl -- the LVS setup of oxbiasscan: the kit's sky130A setup,
# then W and L of the two devices the library draws compared exactly.  The
# kit allows 1 %, so a transistor one 5 nm grid step wider than its schematic
# (0.65 -> 0.655, 0.8 %) would match.  Magic extracts W and L on the grid and
# netgen adds parallel W, so equal devices agree far inside 1e-6.
# The tolerances are SPEC.md 5.2 (spec/limits.txt lvs.w_rel_tol, lvs.l_rel_tol).
source [file join $::env(PDK_ROOT) $::env(PDK) libs.tech netgen sky130A_setup.tcl]
# netgen reads a setup file ignoring its errors: a spec that cannot be read
# stops netgen instead (else the kit's 1 % would pass), and so fails the LVS.
# OXB_ROOT: the repository (mk/setup.mk's NETGEN sets it)
if {[catch {
    source [file join $::env(OXB_ROOT) tcl spec.tcl]
    set oxb_wtol [spec::value lvs.w_rel_tol]
    set oxb_ltol [spec::value lvs.l_rel_tol]
} err]} { puts stderr "netgen_setup.tcl: cannot read the LVS tolerances of SPEC.md 5.2: $err"; exit 2 }
foreach dev {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt} {
    if {[lsearch $cells1 $dev] >= 0} { property "-circuit1 $dev" tolerance [list w $oxb_wtol] [list l $oxb_ltol] }
    if {[lsearch $cells2 $dev] >= 0} { property "-circuit2 $dev" tolerance [list w $oxb_wtol] [list l $oxb_ltol] }
}
