# device.tcl -- the device bench of SPEC.md 8.4: the Ids-Vgs family of the
# VTMOS shift-register paper, section 2.1, redrawn for sky130_fd_pr__nfet_01v8
# in the template's isolated pwell.  The device is the test structure
# bias/oxb_nfet_test.tcl (W = device.w, L = device.l), Magic-extracted (R and
# C, tcl/magic/extract.tcl), with the two well junctions the extraction lacks
# added from the kit's diode models and its drawn wells (bias/wells.tcl, the
# structure alone): isolated pwell to dnwell (pw2dn, B -> NW) and dnwell to
# p-substrate (ps2dn, VSUBS -> NW).
#
# Per corner of SPEC.md 4.1 (char/corners.tcl), one ngspice session (DC
# sweeps), two copies of the structure in the deck:
#   VAN family:        Vds = device.vds_family, source 0, body = gate - VAN
#                      for VAN in device.van (the paper's definition)
#   fixed-body family: Vds = device.vds_fixed, source 0, body = VNB for VNB in
#                      device.vnb_fixed
# Vgs sweeps device.vgs's range in steps of plot_step (the table keeps the
# points of device.vgs, the plot all of them); NW (nwell ring and dnwell) at
# the corner's VDD.  Every terminal current is recorded apart: D, G, S, B
# (the structure's body terminal: the device's body current plus the
# pwell-dnwell junction, which is also given alone, Ipw) and NW.  Currents are
# into the terminal (positive into the structure).
#
# usage:
#   tclsh bias/device.tcl layout <root> <devdir>
#       read the test structure's DRC and LVS reports under <devdir> (Magic
#       drc(full), sky130A_mr.drc, sky130A.lydrc FEOL on, netgen) and write
#       <devdir>/layout_checks.txt; exit 1 when a tool did not finish
#   tclsh bias/device.tcl bench <root> <devdir> <rundir>
#       both corners on <devdir>/ext/pex.spice; writes <rundir>/device.md,
#       <rundir>/device_ids_vgs.svg and one folder per corner
#   tclsh bias/device.tcl compare <regenerated.md> <committed.md>
#       the tables number by number (tolerance below)
#   tclsh bias/device.tcl check <root> <devdir> <committed.md>
#       the check device_bench: layout checks clean, the extracted device is
#       W x L of the spec, the bench ran whole (<devdir>/check), its tables
#       equal the committed ones.  The last line says why.
#   tclsh bias/device.tcl regen <root> <devdir> <reportsdir>
#       make device-bench: the same, then (only when the structure is clean
#       and the bench whole) its report and plot copied into <reportsdir>
#
# Comparison (compare, check): every number of every table of a corner and
# family; setting columns (Vgs, VAN, VNB, Vb) equal, currents within rel_tol
# (0.5 %) of the larger of the two or within abs_floor (1e-16 A: the bench's
# abstol, to which ngspice converges a current beside reltol 1e-4).  A table, row
# or column missing on either side is a difference.  Fails when nothing was
# compared.

namespace eval dev {
    variable rel_tol 0.005
    variable abs_floor 1e-16
    # the plot's Vgs step (V): finer than device.vgs, which must lie on it
    variable plot_step 0.01
    variable cell oxb_nfet_test
    # the paper's quoted currents (section 2.1; 65 nm, Wn = 200 nm, supply
    # 0.2 V, HSPICE): {Vgs VAN current text}.  Context only, never a mark.
    variable paper {
        0.2 0   334e-9  "334 nA"
        0.2 0.2 171e-9  "171 nA"
        0   0   1.4e-9  "1.4 nA"
        0   0.2 550e-12 "550 pA"
    }
}
proc dev::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc dev::spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc dev::num {v} { return [format %.4g $v] }
proc dev::volt {v} { return [format %.3g $v] }

# ---------------------------------------------------------------- setup
proc dev::setup {root} {
    variable S
    foreach f {char/corners.tcl char/spice.tcl bias/wells.tcl} { uplevel #0 [list source $root/$f] }
    set S(root) $root
    foreach k {w l vds_family vds_fixed} { set S($k) [::spec::value device.$k] }
    foreach k {vgs van vnb_fixed} { set S($k) [split [::spec::value device.$k] ,] }
    set S(corners) [dict keys $::oxb::corners]
    if {![llength $S(corners)]} { error "no corner in spec/limits.txt (corner.*)" }
    # the sweep: from the lowest to the highest of device.vgs in plot_step
    variable plot_step
    set lo [tcl::mathfunc::min {*}$S(vgs)]; set hi [tcl::mathfunc::max {*}$S(vgs)]
    set n [expr {round(($hi - $lo) / $plot_step)}]
    if {abs($lo + $n*$plot_step - $hi) > 1e-9} { error "device.vgs $lo..$hi is not a whole number of $plot_step V steps" }
    foreach v $S(vgs) {
        if {abs(($v - $lo)/$plot_step - round(($v - $lo)/$plot_step)) > 1e-6} { error "device.vgs point $v is not on the $plot_step V grid" }
    }
    set S(vlo) $lo; set S(vhi) $hi; set S(npts) [expr {$n + 1}]
}

# ---------------------------------------------------------------- layout checks
# one line per check: "<name> ok|bad <text>"
proc dev::layout {root devdir} {
    set lines {}; set unfinished {}
    # Magic drc(full): the report's first line is its count
    set rpt $devdir/magic_drc.rpt
    if {[file exists $rpt] && [regexp {^magic_drc_errors (\d+)} [dev::slurp $rpt] -> n]} {
        set why [lsort -unique [regexp -all -inline -line {^[^:\n]+(?= : )} [dev::slurp $rpt]]]
        lappend lines "magic_drc [expr {$n == 0 ? "ok" : "bad"}] Magic drc(full): $n errors[expr {$n ? " ([join $why {; }])" : ""}]"
    } else { lappend unfinished "Magic drc(full) wrote no count (build/device/magic_drc.log)" }
    # the kit's two KLayout decks (tcl/lyrdb_count.tcl: finished, whole, count)
    foreach {deck what} {mr sky130A_mr.drc feol "sky130A.lydrc (FEOL on)"} {
        # (exec adds "child process exited abnormally" when it exits 1)
        catch {exec tclsh $root/tcl/lyrdb_count.tcl $devdir/$deck.lyrdb $deck} out
        set out [lindex [split [string trim [regsub {\n?child process exited abnormally$} $out ""]] \n] end]
        if {[regexp {^klayout_drc_errors (\d+)} $out -> n]} {
            lappend lines "drc_$deck [expr {$n == 0 ? "ok" : "bad"}] KLayout $what: $out"
        } else { lappend unfinished "KLayout $what: $out" }
    }
    # netgen against bias/oxb_nfet_test.spice (tcl/lvs_ok.tcl)
    set rpt $devdir/lvs.rpt
    if {[file exists $rpt] && [regexp {Final result} [dev::slurp $rpt]]} {
        set st [catch {exec tclsh $root/tcl/lvs_ok.tcl $rpt} out]
        set out [regsub {\n?child process exited abnormally$} $out ""]
        lappend lines "lvs [expr {$st ? "bad" : "ok"}] netgen LVS vs bias/oxb_nfet_test.spice: [lindex [split [string trim $out] \n] end]"
    } else { lappend unfinished "netgen wrote no result (build/device/lvs.log)" }
    dev::spit $devdir/layout_checks.txt "[join $lines \n]\n"
    if {[llength $unfinished]} {
        puts "test structure: a tool did not finish: [join $unfinished {; }]"
        exit 1
    }
    foreach l $lines { puts $l }
}
# the failures recorded by `layout`, or "" when every check is clean
proc dev::layout_bad {devdir} {
    set f $devdir/layout_checks.txt
    if {![file exists $f]} { return "no layout checks ($f)" }
    set bad {}; set n 0
    foreach l [split [string trim [dev::slurp $f]] \n] {
        incr n
        if {![regexp {^(\S+) (ok|bad) (.*)$} $l -> - st text]} { lappend bad "unreadable line in $f: $l"; continue }
        if {$st ne "ok"} { lappend bad $text }
    }
    if {$n != 4} { lappend bad "layout_checks.txt holds $n checks, not 4" }
    return [join $bad {; }]
}
# the extracted device: one nfet_01v8 of W x L of the spec
proc dev::extracted_ok {netlist} {
    variable S
    set devs [regexp -all -inline -line {^X\S+ .*sky130_fd_pr__\S+.*$} [dev::slurp $netlist]]
    if {[llength $devs] != 1} { return "the extracted netlist holds [llength $devs] devices, not one" }
    set d [lindex $devs 0]
    if {![regexp {sky130_fd_pr__nfet_01v8 } $d]} { return "the extracted device is not an nfet_01v8: $d" }
    if {![regexp {\sw=(\S+)} $d -> w] || ![regexp {\sl=(\S+)} $d -> l]} { return "no w/l on the extracted device: $d" }
    if {abs($w - $S(w)) > 1e-6 || abs($l - $S(l)) > 1e-6} {
        return "the extracted device is W $w x L $l um, device.w x device.l is $S(w) x $S(l) um"
    }
    return ""
}

# ---------------------------------------------------------------- the bench
# The kit's pw2dn diode has a series resistance of 900e-12/area ohm: the
# junction current it carries, 1e-12 A, moves its anode's internal node by
# 1e-22 V, below what a double holds beside a node at 0.1 V, and ngspice lost
# it at the anode (a 0 V source in series read exactly 0 A except at 0 V,
# while the cathode source read the junction's current).  So each junction
# is read at its cathode: the diodes' anode is a copy of the body voltage
# (EW, whose current is not read), the pwell junction's cathode hangs from
# NW through VPJ, and B's current is the device's (VB) plus that junction's.
#
# one deck per corner; data files van_<i>.txt, vnb_<i>.txt; columns: Vgs,
# then the currents of VD VG VS VB VPJ VNW as ngspice signs them
proc dev::deck {corner netlist geom} {
    variable S; variable cell
    set vdd [dict get [oxb::corner $corner] vdd]
    set d [oxb::deck_header $corner $netlist]
    foreach k {1 2} {
        if {$k == 1} {
            append d "* the VAN family: body = gate - VAN (E1 copies the gate, VB1 holds VAN)\n"
            append d "X1 D1 G1 S1 B1 NW1 $cell\n"
            append d "VD1 D1 0 $S(vds_family)\nVS1 S1 0 0\nVG1 G1 0 0\nE1 BE1 0 G1 0 1\nVB1 BE1 B1 0\n"
        } else {
            append d "* the fixed-body family\n"
            append d "X2 D2 G2 S2 B2 NW2 $cell\n"
            append d "VD2 D2 0 $S(vds_fixed)\nVS2 S2 0 0\nVG2 G2 0 0\nVB2 B2 0 0\n"
        }
        append d "* the well junctions the extraction lacks, read at their cathode (NW)\n"
        append d "EW$k BW$k 0 B$k 0 1\nVPJ$k NW$k NJ$k 0\nVNW$k NW$k 0 $vdd\n"
        # pwell junction BW -> NJ, dnwell junction VSUBS -> NW
        set geom_pw [dict merge $geom {dnw_area 0}]
        set geom_dn [dict merge $geom {pw_area 0}]
        append d [oxb::wells::spice J$k $geom_pw VSUBS BW$k NJ$k]
        append d [oxb::wells::spice J$k $geom_dn VSUBS BW$k NW$k]
    }
    append d [oxb::control]
    append d "set wr_singlescale\nset wr_vecnames\n"
    set sweep "$S(vlo) $S(vhi) $dev::plot_step"
    # (no unary minus in wrdata: ngspice read "a -b" as a difference)
    set i 0
    foreach van $S(van) {
        append d "alter VB1 dc = $van\ndc VG1 $sweep\n"
        append d "wrdata van_$i.txt i(VD1) i(VG1) i(VS1) i(VB1) i(VPJ1) i(VNW1)\n"
        incr i
    }
    set i 0
    foreach vnb $S(vnb_fixed) {
        append d "alter VB2 dc = $vnb\ndc VG2 $sweep\n"
        append d "wrdata vnb_$i.txt i(VD2) i(VG2) i(VS2) i(VB2) i(VPJ2) i(VNW2)\n"
        incr i
    }
    append d "quit\n.endc\n.end\n"
    return $d
}
# rows {vgs id ig is ib ipw inw} of one data file (fam van or vnb), checked
# whole; currents into the structure's terminals: ib = the device's body
# current + ipw, the pwell junction's current into B
proc dev::read_data {f fam} {
    variable S
    if {![file exists $f]} { error "no data file [file tail $f]" }
    set rows {}
    foreach l [lrange [split [string trim [dev::slurp $f]] \n] 1 end] {
        if {[llength $l] != 7} { error "[file tail $f]: a row of [llength $l] values, not 7" }
        foreach v $l { if {![string is double -strict $v]} { error "[file tail $f]: '$v' is not a number" } }
        lassign $l vgs vd vg vs vb vpj vnw
        # ngspice: a source's current flows in at its + node; VB1 (BE1 B1)
        # feeds B from its - node, VB2 (B2 0) from its + node
        set id [expr {-$vd}]; set ig [expr {-$vg}]; set is [expr {-$vs}]
        set ibd [expr {$fam eq "van" ? $vb : -$vb}]
        set ipw [expr {-$vpj}]
        set inw [expr {-$vnw}]
        # the device's terminal currents add up to zero
        if {abs($ig) > 1e-18} { error "[file tail $f] Vgs $vgs: gate current $ig A (the report says there is none)" }
        set sum [expr {$id + $ig + $is + $ibd}]
        set big [tcl::mathfunc::max [expr {abs($id)}] [expr {abs($is)}] [expr {abs($ibd)}]]
        if {abs($sum) > max(1e-4*$big, 1e-16)} { error "[file tail $f] Vgs $vgs: the device's currents sum to $sum A (KCL)" }
        lappend rows [list $vgs $id $ig $is [expr {$ibd + $ipw}] $ipw $inw]
    }
    if {[llength $rows] != $S(npts)} { error "[file tail $f]: [llength $rows] sweep points, not $S(npts)" }
    return $rows
}
# runs one corner; returns dict van -> rows, vnb -> rows
proc dev::run_corner {corner netlist geom dir} {
    variable S
    file delete -force $dir
    file mkdir $dir
    dev::spit $dir/deck.spice [dev::deck $corner $netlist $geom]
    set here [pwd]
    cd $dir
    set st [catch {oxb::ngspice deck.spice log} err]
    cd $here
    if {$st} {
        set ec $::errorCode
        switch -- [lindex $ec 0] {
            CHILDKILLED { set why "killed by [lindex $ec 2]" }
            CHILDSTATUS { set why "exit status [lindex $ec 2]" }
            default     { set why [lindex [split $err \n] 0] }
        }
        set e [string trim [exec sh -c "grep -m1 -i error $dir/log.err $dir/log || true"]]
        error "ngspice died at $corner ($why[expr {$e ne "" ? ": $e" : ""}]; see [file tail [file dirname $dir]]/$corner/log)"
    }
    set out [dict create van {} vnb {}]
    if {[catch {
        set i 0
        foreach van $S(van) { dict set out van $van [dev::read_data $dir/van_$i.txt van]; incr i }
        set i 0
        foreach vnb $S(vnb_fixed) { dict set out vnb $vnb [dev::read_data $dir/vnb_$i.txt vnb]; incr i }
    } err]} {
        error "ngspice at $corner did not finish its sweeps: $err (see $corner/log)"
    }
    return $out
}
# the row of a sweep at vgs
proc dev::at {rows vgs} {
    foreach r $rows { if {abs([lindex $r 0] - $vgs) < 1e-6} { return $r } }
    error "no sweep point at Vgs $vgs"
}

# ---------------------------------------------------------------- report
proc dev::report {data geom} {
    variable S; variable paper; variable rel_tol; variable abs_floor
    set t "# Device bench: nfet_01v8 in the isolated pwell (SPEC.md 8.4)\n\n"
    append t "Regenerated by `make device-bench` (`bias/device.tcl`); do not edit.  The check `device_bench`\n"
    append t "(`make test`) rebuilds and checks the test structure, runs the bench again and compares every\n"
    append t "number of the corner tables below with this file: settings equal, currents within\n"
    append t "[format %g [expr {$rel_tol*100}]] % of the larger value or [format %g $abs_floor] A (the bench's abstol, to which ngspice converges a current).\n\n"
    append t "The VTMOS shift-register paper, section 2.1, plots Id against Vgs of an nMOS whose body follows its\n"
    append t "gate at a fixed offset VAN (body = gate - VAN).  Here the same family for\n"
    append t "`sky130_fd_pr__nfet_01v8` in the library's isolated pwell, and a family at fixed body voltage.\n\n"
    append t "## Device and conditions\n\n"
    append t "- Device: one `sky130_fd_pr__nfet_01v8`, W = $S(w) um, L = $S(l) um (`device.w`, `device.l`), in the\n"
    append t "  test structure `bias/oxb_nfet_test.tcl`: an isolated pwell (B, through a p-tap) inside a dnwell closed\n"
    append t "  by its nwell ring (NW, through an n-tap), drawn with the template's primitives.  It passes Magic\n"
    append t "  drc(full), `sky130A_mr.drc` and `sky130A.lydrc` (FEOL on) standalone and netgen LVS against\n"
    append t "  `bias/oxb_nfet_test.spice`.  Simulated: its Magic extraction with R and C (`tcl/magic/extract.tcl`).\n"
    dict with geom {}
    append t "- Well junctions the extraction lacks, from the kit's diode models sized by the drawn wells\n"
    append t "  (`bias/wells.tcl`, the structure alone): pwell to dnwell (`..._diode_pw2dn`, B to NW) area\n"
    append t "  [format %.4g $pw_area] um2, perimeter [format %.4g $pw_perim] um; dnwell to substrate (`..._diode_ps2dn`, substrate to NW)\n"
    append t "  area [format %.4g $dnw_area] um2, perimeter [format %.4g $dnw_perim] um.  Their currents are read on\n"
    append t "  the NW side: at the anode ngspice lost the pw2dn current (series resistance 900e-12/area ohm; see\n"
    append t "  `bias/device.tcl`).\n"
    append t "- Source at 0 V; NW at the corner's VDD; substrate at 0 V.  Models\n"
    append t "  `libs.tech/combined/sky130.lib.spice`; `.option gmin=1e-18 abstol=1e-16 reltol=1e-4` (`char/spice.tcl`).\n"
    append t "- VAN family: Vds = $S(vds_family) V (`device.vds_family`), body = Vgs - VAN for VAN in [join $S(van) {, }] V\n"
    append t "  (`device.van`): the paper's VTMOS definition (VAN = 0 is DTMOS, body tied to the gate).\n"
    append t "- Fixed-body family: Vds = $S(vds_fixed) V (`device.vds_fixed`) at every corner, body VNB in\n"
    append t "  [join $S(vnb_fixed) {, }] V (`device.vnb_fixed`).\n"
    append t "- Vgs in [join $S(vgs) {, }] V (`device.vgs`) in the tables; the plot has every $dev::plot_step V.\n"
    append t "- Currents into each terminal (positive into the structure), in A.  Id drain, Is source, Ib the\n"
    append t "  body terminal B (the device's body current plus the pwell-dnwell junction), Ipw that junction\n"
    append t "  alone (part of Ib), Inw the NW terminal (both junctions).  Ig (below 1e-18 A:\n"
    append t "  no gate current in these models; the bench checks it) is not listed.\n"
    append t "- One ngspice session per corner (DC sweeps of Vgs), fresh run folder.\n\n"
    append t "Plot: `reports/device_ids_vgs.svg` (|Id| on a log axis, one curve per VAN and per VNB, both corners).\n\n"
    foreach corner $S(corners) {
        set c [oxb::corner $corner]
        append t "## $corner ([dict get $c lib], [dict get $c temp] C, VDD [dict get $c vdd] V)\n\n"
        append t "### $corner: VAN family (Vds = $S(vds_family) V, body = gate - VAN)\n\n"
        append t "| Vgs (V) | VAN (V) | Vb (V) | Id (A) | Is (A) | Ib (A) | Ipw (A) | Inw (A) |\n"
        append t "|---|---|---|---|---|---|---|---|\n"
        foreach van $S(van) {
            set rows [dict get $data $corner van $van]
            foreach vgs $S(vgs) {
                lassign [dev::at $rows $vgs] - id ig is ib ipw inw
                append t "| [dev::volt $vgs] | [dev::volt $van] | [dev::volt [expr {$vgs - $van}]] | [dev::num $id] | [dev::num $is] | [dev::num $ib] | [dev::num $ipw] | [dev::num $inw] |\n"
            }
        }
        append t "\n### $corner: fixed-body family (Vds = $S(vds_fixed) V)\n\n"
        append t "| Vgs (V) | VNB (V) | Id (A) | Is (A) | Ib (A) | Ipw (A) | Inw (A) |\n"
        append t "|---|---|---|---|---|---|---|\n"
        foreach vnb $S(vnb_fixed) {
            set rows [dict get $data $corner vnb $vnb]
            foreach vgs $S(vgs) {
                lassign [dev::at $rows $vgs] - id ig is ib ipw inw
                append t "| [dev::volt $vgs] | [dev::volt $vnb] | [dev::num $id] | [dev::num $is] | [dev::num $ib] | [dev::num $ipw] | [dev::num $inw] |\n"
            }
        }
        append t "\n"
    }
    # the paper beside ours: context only
    set vmax [tcl::mathfunc::max {*}$S(van)]
    append t "## Beside the paper (context only, never a pass mark)\n\n"
    append t "The VTMOS shift-register paper, section 2.1, quotes four drain currents read from its Fig. 3; its\n"
    append t "set-up, stated just before that section: 65 nm nMOS, Wn = 200 nm, threshold 0.22 V, supply 0.2 V (our\n"
    append t "Vds of the VAN family), HSPICE.  Another process, width and\n"
    append t "simulator: its currents are context, not targets, and this table is not compared by `device_bench`\n"
    append t "(ours repeat the VAN tables above; W = $S(w) um, Vds = $S(vds_family) V).\n\n"
    append t "| point | the paper (65 nm, W 0.2 um) |"
    foreach corner $S(corners) { append t " ours $corner (A) |" }
    append t "\n|---|---|[string repeat ---| [llength $S(corners)]]\n"
    foreach {vgs van cur txt} $paper {
        append t "| Vgs [dev::volt $vgs] V, VAN [dev::volt $van] V (body [dev::volt [expr {$vgs - $van}]] V) | $txt |"
        foreach corner $S(corners) {
            append t " [dev::num [lindex [dev::at [dict get $data $corner van $van] $vgs] 1]] |"
        }
        append t "\n"
    }
    # ratios: width and process drop out
    set hi [tcl::mathfunc::max {*}$S(vgs)]; set lo [tcl::mathfunc::min {*}$S(vgs)]
    foreach {what vgs num den} [list "ON (Vgs $hi V): Id(VAN 0) / Id(VAN $vmax)" $hi 334e-9 171e-9 \
                                    "OFF (Vgs $lo V): Id(VAN 0) / Id(VAN $vmax)" $lo 1.4e-9 550e-12] {
        append t "| $what | [format %.2f [expr {$num/$den}]] |"
        foreach corner $S(corners) {
            set a [lindex [dev::at [dict get $data $corner van 0] $vgs] 1]
            set b [lindex [dev::at [dict get $data $corner van $vmax] $vgs] 1]
            append t " [format %.2f [expr {$a/$b}]] |"
        }
        append t "\n"
    }
    # where Is > 0 at the lowest Vgs: current enters drain and source alike
    # and leaves by the body, so the junctions carry Id, not the channel
    append t "\nReading the tables: "
    set said 0
    foreach corner $S(corners) {
        set vans {}
        foreach van $S(van) {
            if {[lindex [dev::at [dict get $data $corner van $van] $lo] 3] > 0} { lappend vans [dev::volt $van] }
        }
        if {[llength $vans]} {
            append t "at $corner, Vgs $lo V and VAN [join $vans {, }] V, Is is positive: current flows into the drain and\n"
            append t "the source alike and leaves by the body, so the drain and source junctions, not the channel, carry Id\n"
            append t "there, and more reverse body bias no longer cuts it much.  "
            set said 1
        }
    }
    if {!$said} { append t "at every corner Is < 0 at Vgs $lo V: the channel carries the drain current.  " }
    append t "The ratios above are width-free; the\nabsolute currents are not comparable (W $S(w) um against 0.2 um, and another process).\n"
    return $t
}

# ---------------------------------------------------------------- plot
# SVG, |Id| on a log axis: left the VAN family, right the fixed-body family;
# one colour per VAN (VNB), solid the first corner, dashed the second
proc dev::svg {data} {
    variable S
    set colors {#1f77b4 #d62728 #2ca02c #9467bd #ff7f0e #8c564b #17becf}
    set dashes {"" "6,4" "2,3" "8,3,2,3"}
    # the decades spanned by every |Id| plotted
    set lo 1e300; set hi 0
    foreach corner $S(corners) {
        foreach fam {van vnb} {
            dict for {k rows} [dict get $data $corner $fam] {
                foreach r $rows { set v [expr {abs([lindex $r 1])}]; if {$v > 0} { set lo [expr {min($lo,$v)}]; set hi [expr {max($hi,$v)}] } }
            }
        }
    }
    set d0 [expr {int(floor(log10($lo)))}]; set d1 [expr {int(ceil(log10($hi)))}]
    if {$d1 <= $d0} { incr d1 }
    set W 980; set H 580
    set pw 380; set ph 380; set top 60
    set x0s {80 560}
    set s "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" viewBox=\"0 0 $W $H\" font-family=\"sans-serif\" font-size=\"12\">\n"
    append s "<rect width=\"$W\" height=\"$H\" fill=\"white\"/>\n"
    append s "<text x=\"[expr {$W/2}]\" y=\"22\" text-anchor=\"middle\" font-size=\"15\">nfet_01v8 W $S(w) um L $S(l) um in the isolated pwell: Id against Vgs (the VTMOS shift-register paper, section 2.1, redrawn)</text>\n"
    set titles [list "VAN family: Vds $S(vds_family) V, body = gate - VAN" "fixed body: Vds $S(vds_fixed) V, body VNB"]
    foreach fam {van vnb} x0 $x0s title $titles {
        set fx [list apply {{v x0 pw lo hi} { expr {$x0 + ($v - $lo) / ($hi - $lo) * $pw} }}]
        set fy [list apply {{v top ph d0 d1} { expr {$top + $ph - (log10($v) - $d0) / double($d1 - $d0) * $ph} }}]
        append s "<text x=\"[expr {$x0 + $pw/2}]\" y=\"[expr {$top - 10}]\" text-anchor=\"middle\" font-size=\"13\">$title</text>\n"
        append s "<rect x=\"$x0\" y=\"$top\" width=\"$pw\" height=\"$ph\" fill=\"none\" stroke=\"black\"/>\n"
        # decades
        for {set k $d0} {$k <= $d1} {incr k} {
            set y [format %.2f [{*}$fy 1e$k $top $ph $d0 $d1]]
            append s "<line x1=\"$x0\" y1=\"$y\" x2=\"[expr {$x0+$pw}]\" y2=\"$y\" stroke=\"#cccccc\"/>\n"
            append s "<text x=\"[expr {$x0-6}]\" y=\"[expr {$y+4}]\" text-anchor=\"end\">1e$k</text>\n"
        }
        # Vgs ticks at device.vgs
        foreach v $S(vgs) {
            set x [format %.2f [{*}$fx $v $x0 $pw $S(vlo) $S(vhi)]]
            append s "<line x1=\"$x\" y1=\"$top\" x2=\"$x\" y2=\"[expr {$top+$ph}]\" stroke=\"#eeeeee\"/>\n"
            append s "<text x=\"$x\" y=\"[expr {$top+$ph+16}]\" text-anchor=\"middle\">[dev::volt $v]</text>\n"
        }
        append s "<text x=\"[expr {$x0+$pw/2}]\" y=\"[expr {$top+$ph+34}]\" text-anchor=\"middle\">Vgs (V)</text>\n"
        append s "<text x=\"[expr {$x0-52}]\" y=\"[expr {$top+$ph/2}]\" text-anchor=\"middle\" transform=\"rotate(-90 [expr {$x0-52}] [expr {$top+$ph/2}])\">|Id| (A)</text>\n"
        set ci 0
        foreach corner $S(corners) {
            set dash [lindex $dashes $ci]
            set k 0
            dict for {setting rows} [dict get $data $corner $fam] {
                set pts {}
                foreach r $rows {
                    set v [expr {abs([lindex $r 1])}]
                    if {$v <= 0} continue
                    lappend pts "[format %.2f [{*}$fx [lindex $r 0] $x0 $pw $S(vlo) $S(vhi)]],[format %.2f [{*}$fy $v $top $ph $d0 $d1]]"
                }
                set col [lindex $colors [expr {$k % [llength $colors]}]]
                append s "<polyline fill=\"none\" stroke=\"$col\" stroke-width=\"1.6\"[expr {$dash ne "" ? " stroke-dasharray=\"$dash\"" : ""}] points=\"[join $pts { }]\"/>\n"
                incr k
            }
            incr ci
        }
        # legend: colours (settings), then line styles (corners)
        set ly [expr {$top + $ph + 52}]
        set lx $x0
        set k 0
        set name [expr {$fam eq "van" ? "VAN" : "VNB"}]
        foreach v [expr {$fam eq "van" ? $S(van) : $S(vnb_fixed)}] {
            set col [lindex $colors [expr {$k % [llength $colors]}]]
            append s "<line x1=\"$lx\" y1=\"$ly\" x2=\"[expr {$lx+18}]\" y2=\"$ly\" stroke=\"$col\" stroke-width=\"2\"/>\n"
            append s "<text x=\"[expr {$lx+22}]\" y=\"[expr {$ly+4}]\">$name [dev::volt $v]</text>\n"
            incr lx 90; incr k
        }
    }
    set ly [expr {$top + $ph + 80}]
    set lx 80; set ci 0
    foreach corner $S(corners) {
        set dash [lindex $dashes $ci]
        append s "<line x1=\"$lx\" y1=\"[expr {$ly-4}]\" x2=\"[expr {$lx+30}]\" y2=\"[expr {$ly-4}]\" stroke=\"black\" stroke-width=\"1.6\"[expr {$dash ne "" ? " stroke-dasharray=\"$dash\"" : ""}]/>\n"
        append s "<text x=\"[expr {$lx+36}]\" y=\"$ly\">$corner</text>\n"
        incr lx 180; incr ci
    }
    append s "<text x=\"[expr {$W-10}]\" y=\"[expr {$H-10}]\" text-anchor=\"end\" fill=\"#555555\">bias/device.tcl (make device-bench): reports/device.md has the tables</text>\n"
    append s "</svg>\n"
    return $s
}

# ---------------------------------------------------------------- bench
proc dev::bench {devdir rundir} {
    variable S; variable cell
    set netlist [file normalize $devdir/ext/pex.spice]
    if {![file exists $netlist]} { error "no extracted netlist $netlist" }
    set geom [oxb::wells::geometry $cell [list $devdir] alone]
    file mkdir $rundir
    file delete $rundir/device.md $rundir/device_ids_vgs.svg
    set data [dict create]
    foreach corner $S(corners) {
        dict set data $corner [dev::run_corner $corner $netlist $geom [file normalize $rundir/$corner]]
    }
    dev::spit $rundir/device.md [dev::report $data $geom]
    dev::spit $rundir/device_ids_vgs.svg [dev::svg $data]
}

# ---------------------------------------------------------------- compare
# tables of a report: dict "corner|family" -> {header rows}; rows are lists
# of cell texts
proc dev::tables {md} {
    set out [dict create]; set key ""
    foreach l [split $md \n] {
        if {[regexp {^### (\S+): (VAN family|fixed-body family)} $l -> corner fam]} {
            set key "$corner|$fam"
            if {[dict exists $out $key]} { error "table $corner $fam twice" }
            dict set out $key {header {} rows {}}
            continue
        }
        if {[string match "#*" $l]} { set key ""; continue }
        if {$key eq "" || ![string match "|*" $l]} continue
        set cells [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
        if {[string match ---* [lindex $cells 0]]} continue
        if {![llength [dict get $out $key header]]} { dict set out $key header $cells; continue }
        dict with out $key { lappend rows $cells }
    }
    return $out
}
# compare two reports' tables; returns {ok summary}
proc dev::compare {new old} {
    variable rel_tol; variable abs_floor
    set A [dev::tables $new]; set B [dev::tables $old]
    set per [dict create]   ;# corner -> {n bad first}
    set worst 0.0; set worst_at ""
    set msgs {}
    set corners [lsort -unique [lmap k [concat [dict keys $A] [dict keys $B]] {lindex [split $k |] 0}]]
    foreach c $corners { dict set per $c [dict create n 0 bad 0 first ""] }
    set note {{c what} { upvar per per; dict with per $c { incr bad; if {$first eq ""} { set first $what } } }}
    foreach k [lsort -unique [concat [dict keys $A] [dict keys $B]]] {
        lassign [split $k |] c fam
        if {![dict exists $A $k]} { apply $note $c "$fam table missing from the regenerated report"; continue }
        if {![dict exists $B $k]} { apply $note $c "$fam table not in the committed report"; continue }
        set ha [dict get $A $k header]; set hb [dict get $B $k header]
        if {$ha ne $hb} { apply $note $c "$fam table columns differ: '[join $ha ,]' vs '[join $hb ,]'"; continue }
        set ra [dict get $A $k rows]; set rb [dict get $B $k rows]
        if {[llength $ra] != [llength $rb]} { apply $note $c "$fam table has [llength $ra] rows regenerated, [llength $rb] committed" }
        foreach a $ra b $rb {
            if {$a eq "" || $b eq ""} break
            set at "$fam, [lindex $ha 0] [lindex $a 0] [lindex $ha 1] [lindex $a 1]"
            foreach h $ha x $a y $b {
                if {![string is double -strict $x] || ![string is double -strict $y]} {
                    apply $note $c "$at: $h '$x' regenerated, '$y' committed (not numbers)"; continue
                }
                dict with per $c { incr n }
                if {[string match "I*" $h]} {
                    set diff [expr {abs($x - $y)}]
                    set big [expr {max(abs($x), abs($y))}]
                    # the largest relative difference of those above the floor
                    if {$diff > $abs_floor && $diff/$big > $worst} {
                        set worst [expr {$diff/$big}]; set worst_at "$c $at: $h"
                    }
                    if {$diff > $rel_tol*$big && $diff > $abs_floor} {
                        apply $note $c "$at: $h $x regenerated, $y committed ([format %.2f [expr {100.0*$diff/$big}]] % > [format %g [expr {$rel_tol*100}]] %)"
                    }
                } elseif {abs($x - $y) > 1e-9} {
                    apply $note $c "$at: $h $x regenerated, $y committed (a setting)"
                }
            }
        }
    }
    set total 0; set nbad 0; set parts {}
    foreach c $corners {
        dict with per $c {
            incr total $n; incr nbad $bad
            if {$bad} { lappend parts "$c: $bad off of $n compared (first: $first)" } else { lappend parts "$c: all $n equal" }
        }
    }
    set lg [expr {$worst_at eq "" ? "largest difference 0.00 % (none above [format %g $abs_floor] A)" : "largest difference [format %.2f [expr {100.0*$worst}]] % ($worst_at)"}]
    if {$total == 0} { return [list 0 "compared nothing: no corner table in either report"] }
    if {$nbad} { return [list 0 "[join $parts {; }]; $lg"] }
    return [list 1 "compared $total numbers, every one equal within [format %g [expr {$rel_tol*100}]] % or [format %g $abs_floor] A ([join $parts {; }]); $lg"]
}

# ---------------------------------------------------------------- main
set cmd [lindex $argv 0]
switch -- $cmd {
    layout {
        lassign [lrange $argv 1 end] root devdir
        dev::layout $root $devdir
    }
    bench {
        lassign [lrange $argv 1 end] root devdir rundir
        dev::setup $root
        if {[catch {dev::bench $devdir $rundir} err]} { puts "device bench: $err"; exit 1 }
        puts "device bench: $rundir/device.md, device_ids_vgs.svg"
    }
    compare {
        lassign [lrange $argv 1 end] new old
        foreach f [list $new $old] { if {![file exists $f]} { puts "no report $f"; exit 1 } }
        lassign [dev::compare [dev::slurp $new] [dev::slurp $old]] ok msg
        puts $msg
        exit [expr {!$ok}]
    }
    check - regen {
        lassign [lrange $argv 1 end] root devdir dest
        dev::setup $root
        set bad [dev::layout_bad $devdir]
        if {$bad eq ""} { set bad [dev::extracted_ok $devdir/ext/lvs.spice] }
        if {$bad ne ""} { puts "test structure: $bad"; exit 1 }
        set rundir $devdir/$cmd
        if {[catch {dev::bench $devdir $rundir} err]} { puts $err; exit 1 }
        if {$cmd eq "check"} {
            if {![file exists $dest]} { puts "no committed report $dest"; exit 1 }
            lassign [dev::compare [dev::slurp $rundir/device.md] [dev::slurp $dest]] ok msg
            puts [expr {$ok || [string match "compared nothing*" $msg] ? $msg : "regenerated tables differ from [file tail $dest]: $msg"}]
            exit [expr {!$ok}]
        }
        if {[file exists $dest/device.md]} {
            lassign [dev::compare [dev::slurp $rundir/device.md] [dev::slurp $dest/device.md]] ok msg
            puts "against the report it replaces: $msg"
        }
        file copy -force $rundir/device.md $dest/device.md
        file copy -force $rundir/device_ids_vgs.svg $dest/device_ids_vgs.svg
        puts "written: [file tail $dest]/device.md, [file tail $dest]/device_ids_vgs.svg"
    }
    default { puts stderr "usage: tclsh bias/device.tcl layout|bench|compare|check|regen ..."; exit 2 }
}
