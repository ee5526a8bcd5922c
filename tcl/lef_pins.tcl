# lef_pins.tcl -- check a LEF abstract against its layout: every pin RECT must
# be covered by paint of its layer in the .mag and belong to that pin's net: on
# li1/met1/met2 the paint under it is connected (through li1, mcon, met1,
# via1, met2) to a label of the pin; on the wells it holds the label.  Catches
# a LEF pin moved off its shape or onto another net.  And every li1 and met1
# shape of the layout must lie under a pin or an OBS of its layer: catches an
# abstract that hides metal from the router.
# usage: tclsh lef_pins.tcl cell.lef cell.mag
lassign $argv leffile magfile

# .mag types whose paint forms each LEF routing/well layer
set types {
    li1   {locali viali ndiffc pdiffc nsubdiffcont psubdiffcont polycont}
    met1  {metal1 viali via1}
    met2  {metal2 via1 via2}
    met3  {metal3 via2 via3}
    met4  {metal4 via3}
    nwell {nwell}
    pwell {pwell}
}
set labeltype {li1 locali met1 metal1 met2 metal2 met3 metal3 met4 metal4 nwell nwell pwell pwell}

# all coordinates as integer nanometres, so edges compare exactly
proc nm {e} { expr "round(1000.0*($e))" }

# --- read the .mag: rectangles per type (microns), labels per name
set f [open $magfile]; set scale 0.005; set cur ""
array set paint {}; set labels {}
while {[gets $f line] >= 0} {
    if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set scale [expr {0.01*$a/$b}] }
    if {[regexp {^<< (\S+) >>} $line -> cur]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
        lappend paint($cur) [list [nm $x0*$scale] [nm $y0*$scale] [nm $x1*$scale] [nm $y1*$scale]]
    }
    if {[regexp {^[fr]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> lt x0 y0 x1 y1 name]} {
        lappend labels [list $name $lt [nm $x0*$scale] [nm $y0*$scale] [nm $x1*$scale] [nm $y1*$scale]]
    }
}
close $f

# is rectangle r covered by the union of rects?  Split on every edge inside r.
proc covered {r rects} {
    lassign $r X0 Y0 X1 Y1
    set xs [list $X0 $X1]; set ys [list $Y0 $Y1]
    foreach q $rects {
        lassign $q a b c d
        foreach v [list $a $c] { if {$v > $X0 && $v < $X1} { lappend xs $v } }
        foreach v [list $b $d] { if {$v > $Y0 && $v < $Y1} { lappend ys $v } }
    }
    set xs [lsort -real -unique $xs]; set ys [lsort -real -unique $ys]
    for {set i 0} {$i < [llength $xs]-1} {incr i} {
        for {set j 0} {$j < [llength $ys]-1} {incr j} {
            set cx [expr {([lindex $xs $i]+[lindex $xs $i+1])/2.0}]
            set cy [expr {([lindex $ys $j]+[lindex $ys $j+1])/2.0}]
            set hit 0
            foreach q $rects {
                lassign $q a b c d
                if {$cx > $a && $cx < $c && $cy > $b && $cy < $d} { set hit 1; break }
            }
            if {!$hit} { return 0 }
        }
    }
    return 1
}
proc overlaps {r q} {
    lassign $r a b c d; lassign $q e g h k
    expr {$a <= $h && $e <= $c && $b <= $k && $g <= $d}
}

# --- nets of the routing layers: paint rects joined where they touch on a
# common layer (contacts and vias belong to both of theirs), labels on them
set conn {}
foreach layer {li1 met1 met2} {
    foreach t [dict get $types $layer] {
        if {![info exists paint($t)]} continue
        foreach r $paint($t) { dict lappend conn [list $t {*}$r] $layer }
    }
}
set elems [lsort -integer -index 1 [dict keys $conn]]
set n [llength $elems]
for {set i 0} {$i < $n} {incr i} { set parent($i) $i }
proc root {i} {
    while {$::parent($i) != $i} { set ::parent($i) $::parent($::parent($i)); set i $::parent($i) }
    return $i
}
for {set i 0} {$i < $n} {incr i} {
    set a [lindex $elems $i]; set la [dict get $conn $a]
    for {set j [expr {$i+1}]} {$j < $n} {incr j} {
        set b [lindex $elems $j]
        if {[lindex $b 1] > [lindex $a 3]} break
        if {![overlaps [lrange $a 1 4] [lrange $b 1 4]]} continue
        set common 0
        foreach l [dict get $conn $b] { if {$l in $la} { set common 1 } }
        if {$common} { set parent([root $j]) [root $i] }
    }
}
# component -> label names
set netlabels {}
foreach l $labels {
    lassign $l name lt a b c d
    set layer [lindex [dict keys [dict filter $labeltype value $lt]] 0]
    if {$layer ni {li1 met1 met2}} continue
    for {set i 0} {$i < $n} {incr i} {
        set e [lindex $elems $i]
        if {$layer in [dict get $conn $e] && [overlaps [lrange $e 1 4] [list $a $b $c $d]]} {
            dict lappend netlabels [root $i] $name
        }
    }
}
# does rect r (layer) lie on paint connected to a label of pin?
proc on_net {r layer pin} {
    global n elems conn netlabels
    lassign $r x0 y0 x1 y1
    for {set i 0} {$i < $n} {incr i} {
        set e [lindex $elems $i]
        lassign [lrange $e 1 4] a b c d
        if {$layer ni [dict get $conn $e] || $a >= $x1 || $c <= $x0 || $b >= $y1 || $d <= $y0} continue
        set k [root $i]
        if {[dict exists $netlabels $k] && $pin in [dict get $netlabels $k]} { return 1 }
    }
    return 0
}

# --- read the LEF pins
set f [open $leffile]; set lef [read $f]; close $f
set bad 0; set npins 0; set pin ""; set layer ""
set faults {}
proc fault {msg} { puts $msg; lappend ::faults $msg; incr ::bad }
foreach line [split $lef \n] {
    if {[regexp {^\s*PIN (\S+)} $line -> pin]} { incr npins; continue }
    if {[regexp {^\s*END (\S+)} $line -> e] && $e eq $pin} { set pin ""; continue }
    if {$pin eq ""} continue
    if {[regexp {^\s*LAYER (\S+)} $line -> layer]} continue
    if {[regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> x0 y0 x1 y1]} {
        set r [list [nm $x0] [nm $y0] [nm $x1] [nm $y1]]
        if {![dict exists $types $layer]} { fault "pin $pin: unknown layer $layer"; continue }
        set rects {}
        foreach t [dict get $types $layer] { if {[info exists paint($t)]} { lappend rects {*}$paint($t) } }
        if {![covered $r $rects]} { fault "pin $pin: $layer RECT $r is not on layout paint" }
        if {$layer in {li1 met1 met2}} {
            if {![on_net $r $layer $pin]} { fault "pin $pin: $layer RECT $r is not on the net labelled $pin" }
            continue
        }
        set lab 0
        foreach l $labels {
            lassign $l name lt a b c d
            if {$name eq $pin && $lt eq [dict get $labeltype $layer] && [overlaps $r [list $a $b $c $d]]} { set lab 1 }
        }
        if {!$lab} { fault "pin $pin: $layer RECT $r holds no label $pin" }
    }
}
if {$npins == 0} { puts "no pins in $leffile"; exit 1 }

# --- the abstract hides no metal: every li1/met1 shape of the layout lies
# under a pin or an obstruction of its layer (a router that sees neither puts
# wires and vias within spacing of it)
set cover {}; set sect ""; set layer ""
foreach line [split $lef \n] {
    if {[regexp {^\s*(PIN|OBS)\M} $line -> sect]} continue
    if {[regexp {^\s*LAYER (\S+)} $line -> layer]} continue
    if {$sect ne "" && [regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> x0 y0 x1 y1]} {
        dict lappend cover $layer [list [nm $x0] [nm $y0] [nm $x1] [nm $y1]]
    }
}
set nshape 0
foreach layer {li1 met1} {
    set rs [expr {[dict exists $cover $layer] ? [dict get $cover $layer] : {}}]
    foreach t [dict get $types $layer] {
        if {![info exists paint($t)]} continue
        foreach r $paint($t) {
            incr nshape
            if {![covered $r $rs]} { fault "$layer shape $r ($t) is under no pin or OBS" }
        }
    }
}
puts "$nshape li1/met1 shapes checked against pins and OBS"
puts "$npins pins, $bad faults[expr {$bad ? ": [join [lrange $faults 0 1] {; }]" : ""}]"
exit [expr {$bad ? 1 : 0}]
