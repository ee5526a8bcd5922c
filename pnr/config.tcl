# config.tcl -- the oxb_block P&R configuration (in the manner of an
# OpenROAD-flow-scripts platform + design config, but for this library only).
# Paths come from the environment set by mk/pnr.mk:
#   OXB_ROOT (repository), OXB_BUILD (build/), PDK_ROOT, PDK
set ::oxb(root)   $::env(OXB_ROOT)
set ::oxb(build)  $::env(OXB_BUILD)
set ::oxb(tech)   $::env(PDK_ROOT)/$::env(PDK)
# a path as the logs write it: relative to the repository when it lies in
# it, so that no log names where the tree lies and a moved tree reads its own
# files (tcl/sta_spec.tcl resolves such a path from the repository)
proc oxb_rel {path} {
    set p [file normalize $path]
    set r [file normalize $::oxb(root)]
    if {[string first $r/ $p] == 0} { return [string range $p [string length $r/] end] }
    return $p
}

# ---- design
set ::oxb(design)  oxb_block
set ::oxb(verilog) $::oxb(root)/pnr/oxb_block.v
set ::oxb(sdc)     $::oxb(root)/pnr/oxb_block.sdc

# ---- platform: the kit's tech LEF in place, our SITE, the cells' LEFs
set ::oxb(tech_lef) $::oxb(tech)/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set ::oxb(site_lef) $::oxb(root)/tech/oxbiasscan.lef
# (none found is an error where they are read, oxb_read_platform: STA, which
# reads no LEF, does not depend on what build/lef holds)
set ::oxb(cell_lefs) [lsort [glob -nocomplain $::oxb(build)/lef/oxb__*.lef]]
set ::oxb(libs) [list $::oxb(build)/lib/oxbiasscan__tt_025C_1v80.lib]
set ::oxb(site) oxb_site

# ---- floorplan (um).  8 rows of 5.44, 120 sites of 0.46 per row.
set ::oxb(die_area)  {0 0 64.40 54.40}
set ::oxb(core_area) {4.60 5.44 59.80 48.96}

# end caps (left and right differ) and body taps
set ::oxb(endcap_left)  oxb__endcapl_4
set ::oxb(endcap_right) oxb__endcapr_4
set ::oxb(tap)          oxb__tapvb_1
# place_tapcells: the top and bottom rows get a tap every ~distance, inner rows
# every ~2*distance, staggered.  7 um keeps every n-diff within ~12.7 um of a
# p-tap (LU.2.1 allows 15 um; the end caps tap only the nwell, not the pwell).
set ::oxb(tap_distance) 7

# ---- placement, routing
set ::oxb(density)      0.45
set ::oxb(pad_masters)  {oxb__sdfxtp_1 oxb__sdfxtp_2 oxb__sdfxtp_4 oxb__sdfrtp_1 oxb__sdfrtp_2
                         oxb__edfxtp_1 oxb__edfxtp_2 oxb__sedfxtp_1}
set ::oxb(pad_sites)    1
set ::oxb(signal_layers) {met1 met4}
set ::oxb(pin_hor_layer) met3
set ::oxb(pin_ver_layer) met4
set ::oxb(decaps)  {oxb__decap_8 oxb__decap_4}
set ::oxb(fillers) {oxb__fill_8 oxb__fill_4 oxb__fill_2 oxb__fill_1}

# ---- static timing (pnr/scripts/6_rcx.tcl, sta.tcl): each corner's Liberty
# with the routed block's parasitics extracted by OpenRCX with the kit's rules
# for that corner, SPEC.md 7.3.  The kit's .calibre rules: its .spef_extractor
# rules give about half the capacitance.
set ::oxb(sta_corners) {tt_025C_1v80 nom ss_100C_1v60 max}
set ::oxb(rcx_rules_dir) $::oxb(tech)/libs.tech/openlane

# ---- clock tree (OpenROAD clock_tree_synthesis), in 3_place.tcl
set ::oxb(clock_port)  ck
set ::oxb(cts_buffers) {oxb__clkbuf_8 oxb__clkbuf_16}
set ::oxb(cts_root)    oxb__clkbuf_16

# ---- power: VPWR/VGND met1 rails, met4/met5 straps
set ::oxb(rail_width)   0.48
set ::oxb(m4_width)     1.60
set ::oxb(m4_pitch)     18.40
set ::oxb(m4_offset)    6.90
set ::oxb(m5_width)     1.60
set ::oxb(m5_pitch)     10.88
set ::oxb(m5_offset)    2.72
# bias nets: met4 stripes (own nets) tied to the cells' met2 straps by
# via2/via3 stacks in every row.  Strap centres in an R0 row, from the row's
# bottom edge; an MX row mirrors them.
set ::oxb(bias_strap_y) {VPB 0.60 VNB 1.50}
set ::oxb(bias_m4_width) 1.20
# stripe centres (um, die coordinates), between the VGND (10.7..12.3,
# 29.1..30.7) and VPWR (19.9..21.5, 38.3..39.9) met4 stripes.  They run from
# the bottom core row to the top die edge, where the VPB/VNB pins are.
set ::oxb(bias_m4_x) {VPB {14.72 33.12 51.52} VNB {17.48 35.88 54.28}}
