# wells.tcl -- the well diodes Magic's extraction leaves out (SPEC.md 8.5):
# dnwell to p-substrate (sky130_fd_pr__model__parasitic__diode_ps2dn) and
# isolated pwell to dnwell (..._pw2dn), sized by the drawn dnwell and pwell of
# a layout read from its .mag files (subcells included).
#
# The template ties every dnwell to the nwell (VPB) and every isolated pwell
# to VNB, so the diodes are  VSUBS -> VPB (ps2dn)  and  VNB -> VPB (pw2dn),
# anode first.  Both are reverse biased by the supplies and grow with reverse
# body bias (VPB above VDD, VNB below 0).
#
# A cell "in an array" (mode array) counts its area and only the perimeter
# that does not lie on its abutment box: rows and neighbours continue its
# dnwell and pwell there (a cell's dnwell covers it whole: no perimeter; its
# pwell keeps its two edges against the nwell strips).  A block (mode alone)
# counts every edge of its merged wells.
#
# Units: the .mag files' (magscale 1 2: 0.005 um); results in um and um2, the
# units the kit's diode subcircuits take (area, perim).
namespace eval oxb::wells {
    variable unit 0.005
}

# rects {x0 y0 x1 y1} of the given layers in <cell>.mag and, transformed,
# in every subcell it uses (looked up in dirs, in order); returns a dict
# layer -> list of rects in the top cell's coordinates
proc oxb::wells::rects {cell dirs layers} {
    set out [dict create]
    foreach l $layers { dict set out $l {} }
    oxb::wells::collect $cell $dirs $layers {1 0 0 0 1 0} out 0
    return $out
}
proc oxb::wells::find {cell dirs} {
    foreach d $dirs { if {[file exists $d/$cell.mag]} { return $d/$cell.mag } }
    error "wells: no $cell.mag in [join $dirs {, }]"
}
# compose transforms: child coordinates through t (child) then p (parent)
proc oxb::wells::compose {p t} {
    lassign $p a b c d e f; lassign $t A B C D E F
    return [list [expr {$a*$A + $b*$D}] [expr {$a*$B + $b*$E}] [expr {$a*$C + $b*$F + $c}] \
                 [expr {$d*$A + $e*$D}] [expr {$d*$B + $e*$E}] [expr {$d*$C + $e*$F + $f}]]
}
proc oxb::wells::xform {t x0 y0 x1 y1} {
    lassign $t a b c d e f
    set xs {}; set ys {}
    foreach {x y} [list $x0 $y0 $x1 $y1] {
        lappend xs [expr {$a*$x + $b*$y + $c}]; lappend ys [expr {$d*$x + $e*$y + $f}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}
proc oxb::wells::collect {cell dirs layers t outvar depth} {
    upvar $outvar out
    if {$depth > 20} { error "wells: $cell nested over 20 levels" }
    set f [oxb::wells::find $cell $dirs]
    set h [open $f]; set text [read $h]; close $h
    if {![regexp -line {^magscale 1 2$} $text]} { error "wells: $f is not magscale 1 2" }
    set sec ""; set use ""; set arr {}; set ut {1 0 0 0 1 0}
    foreach l [split $text \n] {
        if {[regexp {^<< (\S+) >>} $l -> sec]} { continue }
        if {[regexp {^use (\S+)} $l -> u]} { set use $u; set arr {}; set sec ""; continue }
        if {$use ne ""} {
            if {[regexp {^array (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $l -> xlo xhi xsep ylo yhi ysep]} {
                set arr [list $xlo $xhi $xsep $ylo $yhi $ysep]
            } elseif {[regexp {^transform (.*)$} $l -> tt]} {
                set ut $tt
            } elseif {[regexp {^box } $l]} {
                # the use is complete: expand its array, recurse
                set copies {{0 0}}
                if {[llength $arr]} {
                    lassign $arr xlo xhi xsep ylo yhi ysep
                    set copies {}
                    for {set i $xlo} {$i <= $xhi} {incr i} {
                        for {set j $ylo} {$j <= $yhi} {incr j} {
                            lappend copies [list [expr {($i-$xlo)*$xsep}] [expr {($j-$ylo)*$ysep}]]
                        }
                    }
                }
                foreach c $copies {
                    lassign $c dx dy
                    set ct [oxb::wells::compose $t [oxb::wells::compose $ut [list 1 0 $dx 0 1 $dy]]]
                    oxb::wells::collect $use $dirs $layers $ct out [expr {$depth+1}]
                }
                set use ""; set ut {1 0 0 0 1 0}
            }
            continue
        }
        if {$sec in $layers && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> x0 y0 x1 y1]} {
            dict lappend out $sec [oxb::wells::xform $t $x0 $y0 $x1 $y1]
        }
    }
}

# area and perimeter of the union of rects: a grid on every rect edge, each
# grid cell covered or not; a perimeter edge is a covered cell's side whose
# neighbour is not covered.  box {x0 y0 x1 y1}: edges lying on it are left
# out (a cell in an array), or "" to count them all.
proc oxb::wells::measure {rects box} {
    if {![llength $rects]} { return {0.0 0.0} }
    set xs {}; set ys {}
    foreach r $rects { lassign $r x0 y0 x1 y1; lappend xs $x0 $x1; lappend ys $y0 $y1 }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs]-1}]; set ny [expr {[llength $ys]-1}]
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        set i0 [lsearch -exact -integer -sorted $xs $x0]; set i1 [lsearch -exact -integer -sorted $xs $x1]
        set j0 [lsearch -exact -integer -sorted $ys $y0]; set j1 [lsearch -exact -integer -sorted $ys $y1]
        for {set i $i0} {$i < $i1} {incr i} { for {set j $j0} {$j < $j1} {incr j} { set cov($i,$j) 1 } }
    }
    set area 0; set per 0
    if {[llength $box]} { lassign $box bx0 by0 bx1 by1 }
    foreach k [array names cov] {
        lassign [split $k ,] i j
        set xa [lindex $xs $i]; set xb [lindex $xs $i+1]; set ya [lindex $ys $j]; set yb [lindex $ys $j+1]
        incr area [expr {($xb-$xa)*($yb-$ya)}]
        # left, right, bottom, top sides: {neighbour key, length, on the box?}
        foreach {nk len onbox} [list \
            [expr {$i-1}],$j [expr {$yb-$ya}] [expr {[llength $box] && $xa == $bx0}] \
            [expr {$i+1}],$j [expr {$yb-$ya}] [expr {[llength $box] && $xb == $bx1}] \
            $i,[expr {$j-1}] [expr {$xb-$xa}] [expr {[llength $box] && $ya == $by0}] \
            $i,[expr {$j+1}] [expr {$xb-$xa}] [expr {[llength $box] && $yb == $by1}]] {
            if {![info exists cov($nk)] && !$onbox} { incr per $len }
        }
    }
    variable unit
    return [list [expr {$area*$unit*$unit}] [expr {$per*$unit}]]
}

# the abutment box of a cell: its FIXED_BBOX property
proc oxb::wells::bbox {cell dirs} {
    set f [oxb::wells::find $cell $dirs]
    set h [open $f]; set t [read $h]; close $h
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t -> a b c d]} { error "wells: no FIXED_BBOX in $f" }
    return [list $a $b $c $d]
}

# dict dnw_area dnw_perim pw_area pw_perim (um2, um) of a cell's wells;
# mode array (edges on its FIXED_BBOX left out) or alone (every edge)
proc oxb::wells::geometry {cell dirs mode} {
    if {$mode ni {array alone}} { error "wells: mode '$mode' is neither array nor alone" }
    set r [oxb::wells::rects $cell $dirs {dnwell pwell}]
    set box [expr {$mode eq "array" ? [oxb::wells::bbox $cell $dirs] : ""}]
    lassign [oxb::wells::measure [dict get $r dnwell] $box] da dp
    lassign [oxb::wells::measure [dict get $r pwell] $box] pa pp
    return [dict create dnw_area $da dnw_perim $dp pw_area $pa pw_perim $pp]
}

# SPICE lines of the two diodes for a DUT whose pins are named: vsub (the
# p-substrate node), vnb (its isolated pwell), vpb (its nwell and dnwell).
# Each diode's cathode hangs on VPB through a 0 V source of its own,
# Vw<tag>_dn and Vw<tag>_pw: read a diode's current there, at its cathode.
# At its anode ngspice loses it: the kit's diodes carry a series resistance of
# ~1e-9 ohm (rs / area), whose voltage drop (~1e-23 V) is below a double's
# resolution unless the anode sits at 0 V, so a source on a biased VNB reads
# none of the pwell junction's current (seen at 100 C: 0 A at the anode,
# 8.8 pA at the cathode).  A bench's standby power therefore counts the
# diodes apart: VPB x I(Vw<tag>_dn) + (VPB - VNB) x I(Vw<tag>_pw) (reverse
# voltage times current, all supplied by the bias sources), and the cell's
# own currents without them (`oxb::wells::power`).
proc oxb::wells::spice {tag geom vsub vnb vpb} {
    set s ""
    dict with geom {}
    if {$dnw_area > 0} {
        append s "Vw${tag}_dn $vpb w${tag}_dn 0\n"
        append s [format "X%s_ps2dn %s w%s_dn sky130_fd_pr__model__parasitic__diode_ps2dn area=%.6g perim=%.6g\n" $tag $vsub $tag $dnw_area $dnw_perim]
    }
    if {$pw_area > 0} {
        append s "Vw${tag}_pw $vpb w${tag}_pw 0\n"
        append s [format "X%s_pw2dn %s w%s_pw sky130_fd_pr__model__parasitic__diode_pw2dn area=%.6g perim=%.6g\n" $tag $vnb $tag $pw_area $pw_perim]
    }
    return $s
}
# the sense sources of a DUT's diodes (their currents: I(<name>), positive
# from VPB into the diode's cathode)
proc oxb::wells::sources {tag geom} {
    set l {}
    if {[dict get $geom dnw_area] > 0} { lappend l dn Vw${tag}_dn }
    if {[dict get $geom pw_area] > 0} { lappend l pw Vw${tag}_pw }
    return $l
}
# the diodes' power (W) from their cathode currents idn, ipw (A, reverse
# current positive) at body voltages vnb, vpb (V); the substrate is at 0 V
proc oxb::wells::power {idn ipw vnb vpb} {
    return [expr {$vpb*$idn + ($vpb - $vnb)*$ipw}]
}
