# 6_rcx.tcl -- OpenRCX extraction of the routed block for one STA corner
# (OXB_CORNER): the kit's OpenRCX rules that pnr/config.tcl pairs with that
# corner (SPEC.md 7.3), SPEF written to build/pnr/rcx/<corner>.spef.  The
# line "rcx corner ... rules ... spef ..." says which rules made which SPEF
# (read back by tcl/sta_spec.tcl; the SPEF's path is relative to the
# repository, pnr/config.tcl oxb_rel).
source $::env(OXB_ROOT)/pnr/scripts/common.tcl
set corner $::env(OXB_CORNER)
if {![dict exists $::oxb(sta_corners) $corner]} {
    oxb_fail "corner $corner has no RC rules in ::oxb(sta_corners) ($::oxb(sta_corners))"
}
set rc [dict get $::oxb(sta_corners) $corner]
set rules [file normalize [file join $::oxb(rcx_rules_dir) rules.openrcx.$::env(PDK).$rc.calibre]]
if {![file readable $rules]} { oxb_fail "no OpenRCX rules $rules" }
set spef [file normalize $::oxb(out)/rcx/$corner.spef]
file mkdir [file dirname $spef]

# the routed block (the database holds its LEF; RCX needs no Liberty)
read_db $::oxb(out)/5_finish.odb
# one process corner, the rules' only one
define_process_corner -ext_model_index 0 $rc
extract_parasitics -ext_model_file $rules
write_spef $spef
if {![file exists $spef] || [file size $spef] == 0} { oxb_fail "OpenRCX wrote no SPEF ($spef)" }
# (the SPEF named from the repository: the log holds no path of the tree)
puts "rcx corner $corner rc $rc rules $rules spef [oxb_rel $spef]"
