# def_add_wire.tcl -- a damage edit of a routed DEF: one wire of a new net
# added beside an existing routed wire, at a chosen spacing, so the merged
# layout has exactly one spacing of that value on the layer.
#
#   tclsh tests/def_add_wire.tcl <def> <tech lef> <cell mag dir> <layer> <delta um> [<report>]
#
# The spacing is the layer's rule (the smallest SPACING/SPACINGTABLE value of
# the tech LEF, that of thin wires) plus delta (-0.005: one grid step under; 0: at the rule).  The wire
# has the layer's WIDTH, runs parallel to a straight routed segment of a
# signal net, wholly beside it (so the gap is the spacing along the whole
# run), and is long enough for the layer's AREA.  The spot is chosen by rule,
# not by coordinates, so it follows whatever the router made: the longest
# segment that has room on one side, where every other shape of the layer
# (other wires and vias of every net, special nets, pins, the cells' own
# paint from their .mag) stays at least the layer's largest spacing + 0.1 um
# from the new wire.  The DEF is rewritten in place; no spot is an error.
lassign $argv deffile tlef magdir layer delta report
if {$delta eq "" || ![string is double -strict $delta]} {
    puts stderr "usage: tclsh def_add_wire.tcl <def> <tech lef> <cell mag dir> <layer> <delta um> \[<report>\]"
    exit 2
}
proc fail {msg} { puts stderr "def_add_wire: $msg"; exit 1 }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

set def [slurp $deffile]
if {![regexp {UNITS DISTANCE MICRONS (\d+)} $def -> dbu]} { fail "no UNITS in $deffile" }
proc dbu {um} { return [expr {round($um * $::dbu)}] }

# ---- the layer's rules, from the tech LEF
set lef [slurp $tlef]
if {![regexp "\nLAYER $layer\\s*\n(.*?)\nEND $layer\\s*\n" $lef -> lbody]} { fail "no LAYER $layer in $tlef" }
if {![regexp -line {^\s*WIDTH\s+([\d.]+)\s*;} $lbody -> width_um]} { fail "$layer: no WIDTH" }
set spacings {}
foreach {- v} [regexp -all -inline -line {^\s*SPACING\s+([\d.]+)} $lbody] { lappend spacings $v }
if {[regexp {SPACINGTABLE(.*?);} $lbody -> tbl]} {
    # PARALLELRUNLENGTH p ... WIDTH w s ...: the spacings follow each WIDTH w
    foreach {- v} [regexp -all -inline {WIDTH\s+[\d.]+\s+([\d.]+)} $tbl] { lappend spacings $v }
}
if {![llength $spacings]} { fail "$layer: no SPACING" }
# the rule: the smallest spacing (thin wires); clearance: the largest + 0.1
set rule_um [tcl::mathfunc::min {*}$spacings]
set clear   [dbu [expr {[tcl::mathfunc::max {*}$spacings] + 0.1}]]
set area_um 0
regexp -line {^\s*AREA\s+([\d.]+)} $lbody -> area_um
set w  [dbu $width_um]
set sp [dbu [expr {$rule_um + $delta}]]
if {$sp <= 0} { fail "spacing [expr {$rule_um + $delta}] um is not positive" }
# length: the area with room to spare, and at least 4 widths
set len [expr {max(4*$w, int(ceil(1.5 * $area_um / $width_um * $dbu)))}]
set len [expr {(($len + 4) / 5) * 5}]

# the layer of a via or cell, by the Magic types of the .mag files: metalN
# and the contacts below and above it
if {![regexp {^met(\d)$} $layer -> ln]} { fail "layer $layer is not metN" }
set magtypes [list metal$ln via$ln [expr {$ln == 1 ? "viali" : "via[expr {$ln-1}]"}]]

# ---- via shapes on the layer, relative to the via origin (dbu)
set vias [dict create]
set name ""; set cur ""
foreach l [split $lef \n] {
    if {[regexp {^VIA\s+(\S+)} $l -> name]} { dict set vias $name {}; set cur ""; continue }
    if {$name eq ""} continue
    if {[regexp {^END\s} $l]} { set name ""; continue }
    if {[regexp {^\s*LAYER\s+(\S+)} $l -> cur]} continue
    if {$cur eq $layer && [regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b c d]} {
        dict lappend vias $name [list [dbu $a] [dbu $b] [dbu $c] [dbu $d]]
    }
}
# DEF tokens: parentheses and semicolons apart
proc toks {text} { return [regexp -all -inline {\S+} [string map {( " ( " ) " ) " ; " ; "} $text]] }
proc section {name} {
    # (string search: a non-greedy regexp over the whole DEF takes seconds)
    if {![regexp -indices "\n$name \\d+ ;" $::def m]} { return "" }
    set e [string first "\nEND $name" $::def [lindex $m 1]]
    if {$e < 0} { fail "no END $name" }
    return [string range $::def [lindex $m 1]+1 $e-1]
}
# statements of a section: token lists, one per "- ... ;"
proc statements {name} {
    set out {}; set cur {}
    foreach t [toks [section $name]] {
        if {$t eq ";"} { if {[llength $cur]} { lappend out $cur }; set cur {} } else { lappend cur $t }
    }
    return $out
}
foreach st [statements VIAS] {
    set name [lindex $st 1]
    set rects {}
    set kv [dict create]
    for {set i 2} {$i < [llength $st]} {incr i} {
        if {[lindex $st $i] ne "+"} continue
        set k [lindex $st [incr i]]
        switch -- $k {
            RECT {
                set l [lindex $st [incr i]]
                if {[lindex $st $i+1] eq "+"} { incr i 2 }   ;# + MASK n
                lassign [lrange $st $i+2 $i+3] a b; lassign [lrange $st $i+6 $i+7] c d
                incr i 8
                if {$l eq $layer} { lappend rects [list [expr {min($a,$c)}] [expr {min($b,$d)}] [expr {max($a,$c)}] [expr {max($b,$d)}]] }
            }
            POLYGON {
                set l [lindex $st [incr i]]
                set xs {}; set ys {}
                while {[lindex $st $i+1] eq "("} {
                    lappend xs [lindex $st $i+2]; lappend ys [lindex $st $i+3]; incr i 4
                }
                if {$l eq $layer} { lappend rects [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] }
            }
            default {
                set v {}
                while {[lindex $st $i+1] ni {+ ""}} { lappend v [lindex $st [incr i]] }
                dict set kv $k $v
            }
        }
    }
    if {[dict exists $kv VIARULE]} {
        # a generated via: the cut array and each metal's enclosure of it
        lassign [dict get $kv CUTSIZE] cx cy
        lassign [dict get $kv LAYERS] bot cut top
        lassign [dict get $kv CUTSPACING] sx sy
        lassign [dict get $kv ENCLOSURE] bx by tx ty
        lassign [expr {[dict exists $kv ROWCOL] ? [dict get $kv ROWCOL] : {1 1}}] nr nc
        lassign [expr {[dict exists $kv ORIGIN] ? [dict get $kv ORIGIN] : {0 0}}] ox oy
        lassign [expr {[dict exists $kv OFFSET] ? [dict get $kv OFFSET] : {0 0 0 0}}] obx oby otx oty
        set hw [expr {($nc*$cx + ($nc-1)*$sx) / 2.0}]
        set hh [expr {($nr*$cy + ($nr-1)*$sy) / 2.0}]
        foreach {l ex ey dx dy} [list $bot $bx $by $obx $oby $top $tx $ty $otx $oty] {
            if {$l ne $layer} continue
            lappend rects [list [expr {int(floor($ox+$dx-$hw-$ex))}] [expr {int(floor($oy+$dy-$hh-$ey))}] \
                                [expr {int(ceil($ox+$dx+$hw+$ex))}] [expr {int(ceil($oy+$dy+$hh+$ey))}]]
        }
    }
    dict set vias $name $rects
}

# ---- every shape of the layer: {x0 y0 x1 y1 what}; candidate segments
set shapes {}
set cands {}
proc shape {x0 y0 x1 y1 what} {
    lappend ::shapes [list [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}] $what]
}
# a via placed at x y (an orientation other than N: the rect turned every way)
proc via_at {name x y orient what} {
    if {![dict exists $::vias $name]} { fail "$what: via $name is defined neither in the DEF nor in the tech LEF" }
    foreach r [dict get $::vias $name] {
        lassign $r a b c d
        if {$orient ni {"" N}} {
            set m [expr {max(abs($a),abs($b),abs($c),abs($d))}]
            lassign [list -$m -$m $m $m] a b c d
        }
        shape [expr {$x+$a}] [expr {$y+$b}] [expr {$x+$c}] [expr {$y+$d}] "$what via $name"
    }
}
# DEF orientations (a via's may follow its name)
set orients {N S E W FN FS FE FW}
# one routing statement's path from token i (the layer): its wires, vias and
# rects; returns the index after it
proc path {st i special net ndrw} {
    set l [lindex $st $i]; incr i
    set wd $ndrw
    if {$special && [string is integer -strict [lindex $st $i]]} { set wd [lindex $st $i]; incr i }
    set px ""; set py ""; set pe ""
    set n [llength $st]
    while {$i < $n} {
        set t [lindex $st $i]
        if {$t eq "+" && [lindex $st $i+1] in {SHAPE STYLE MASK}} { incr i 3; continue }
        if {$t eq "TAPER"} { set wd $::w; incr i; continue }
        if {$t in {TAPERRULE MASK}} { incr i 2; continue }
        if {$t eq "("} {
            set x [lindex $st $i+1]; set y [lindex $st $i+2]
            if {$x eq "*"} { set x $px }
            if {$y eq "*"} { set y $py }
            set e ""
            if {[lindex $st $i+3] ne ")"} { set e [lindex $st $i+3]; incr i }
            incr i 4
            if {$px ne "" && $l eq $::layer} {
                # wire ends extend by half the width unless the point says
                set h [expr {$wd / 2}]
                set e0 [expr {$pe eq "" ? $h : $pe}]; set e1 [expr {$e eq "" ? $h : $e}]
                if {$px == $x} {
                    set ya [expr {min($py,$y)}]; set yb [expr {max($py,$y)}]
                    shape [expr {$x-$h}] [expr {$ya-max($e0,$e1)}] [expr {$x+$h}] [expr {$yb+max($e0,$e1)}] "net $net"
                    set dir V; set a $ya; set b $yb; set c $x
                } elseif {$py == $y} {
                    set xa [expr {min($px,$x)}]; set xb [expr {max($px,$x)}]
                    shape [expr {$xa-max($e0,$e1)}] [expr {$y-$h}] [expr {$xb+max($e0,$e1)}] [expr {$y+$h}] "net $net"
                    set dir H; set a $xa; set b $xb; set c $y
                } else {
                    # a diagonal: its bounding box, grown
                    set m [expr {$h + max($e0,$e1)}]
                    shape [expr {min($px,$x)-$m}] [expr {min($py,$y)-$m}] [expr {max($px,$x)+$m}] [expr {max($py,$y)+$m}] "net $net"
                    set dir ""
                }
                if {!$special && $dir ne "" && $wd == $::w && $b - $a >= $::len} {
                    lappend ::cands [list [expr {$b-$a}] $dir $a $b $c [expr {[llength $::shapes]-1}] $net]
                }
            }
            set px $x; set py $y; set pe $e
            continue
        }
        if {$t eq "RECT"} {
            lassign [lrange $st $i+2 $i+5] a b c d
            if {$l eq $::layer} { shape [expr {$px+$a}] [expr {$py+$b}] [expr {$px+$c}] [expr {$py+$d}] "net $net rect" }
            incr i 7; continue
        }
        if {$t eq "VIRTUAL"} { set px [lindex $st $i+2]; set py [lindex $st $i+3]; incr i 5; continue }
        if {[dict exists $::vias $t]} {
            set o ""
            if {[lindex $st $i+1] in $::orients} { set o [lindex $st $i+1]; incr i }
            incr i
            if {[lindex $st $i] eq "DO"} {
                # a via array: DO nx BY ny STEP dx dy
                lassign [lrange $st $i+1 $i+6] nx - ny - dx dy
                for {set p 0} {$p < $nx} {incr p} { for {set q 0} {$q < $ny} {incr q} {
                    via_at $t [expr {$px+$p*$dx}] [expr {$py+$q*$dy}] $o "net $net"
                } }
                incr i 7
            } else {
                via_at $t $px $py $o "net $net"
            }
            continue
        }
        break
    }
    return $i
}
# non-default rules: the layer's width in each (a net's wires but TAPER ones)
set ndr [dict create]
foreach st [statements NONDEFAULTRULES] {
    set k [lsearch -exact -all $st LAYER]
    foreach j $k {
        if {[lindex $st $j+1] eq $layer && [lindex $st $j+2] eq "WIDTH"} { dict set ndr [lindex $st 1] [lindex $st $j+3] }
    }
}
set netnames [dict create]
foreach {sec special} {SPECIALNETS 1 NETS 0} {
    foreach st [statements $sec] {
        set net [lindex $st 1]
        if {$sec eq "NETS"} { dict set netnames $net 1 }
        set ndrw $w
        set k [lsearch -exact $st NONDEFAULTRULE]
        if {$k > 0 && [dict exists $ndr [lindex $st $k+1]]} { set ndrw [dict get $ndr [lindex $st $k+1]] }
        set i 2
        set n [llength $st]
        while {$i < $n} {
            set t [lindex $st $i]
            if {$t eq "+" && [lindex $st $i+1] in {ROUTED FIXED COVER NOSHIELD}} {
                set i [path $st [expr {$i+2}] $special $net $ndrw]; continue
            }
            if {$t eq "NEW"} { set i [path $st [expr {$i+1}] $special $net $ndrw]; continue }
            if {$t eq "+" && [lindex $st $i+1] eq "RECT"} {
                set l [lindex $st $i+2]; set i [expr {$i+3}]
                if {[lindex $st $i] eq "+"} { incr i 2 }
                lassign [lrange $st $i+1 $i+2] a b; lassign [lrange $st $i+5 $i+6] c d
                if {$l eq $layer} { shape $a $b $c $d "net $net rect" }
                incr i 8; continue
            }
            if {$t eq "+" && [lindex $st $i+1] eq "POLYGON"} {
                set l [lindex $st $i+2]; set i [expr {$i+3}]
                set xs {}; set ys {}
                while {[lindex $st $i] eq "("} { lappend xs [lindex $st $i+1]; lappend ys [lindex $st $i+2]; incr i 4 }
                if {$l eq $layer} { shape [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys] "net $net polygon" }
                continue
            }
            incr i
        }
    }
}
# pins: each LAYER rect placed by the PLACED/FIXED/COVER that follows it
foreach st [statements PINS] {
    set pend {}
    set n [llength $st]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $st $i] ne "+"} continue
        set k [lindex $st $i+1]
        if {$k eq "LAYER"} {
            set l [lindex $st $i+2]
            set j [expr {$i+3}]
            while {[lindex $st $j] ne "("} { incr j }
            lassign [lrange $st $j+1 $j+2] a b; lassign [lrange $st $j+5 $j+6] c d
            if {$l eq $layer} { lappend pend [list $a $b $c $d] }
        } elseif {$k in {PLACED FIXED COVER}} {
            lassign [lrange $st $i+3 $i+4] x y
            set o [lindex $st $i+6]
            foreach r $pend {
                lassign $r a b c d
                if {$o ne "N"} { set m [expr {max(abs($a),abs($b),abs($c),abs($d))}]; lassign [list -$m -$m $m $m] a b c d }
                shape [expr {$x+$a}] [expr {$y+$b}] [expr {$x+$c}] [expr {$y+$d}] "pin [lindex $st 1]"
            }
            set pend {}
        }
    }
}
# the cells' own paint on the layer (.mag: internal units of 0.005 um)
set magcache [dict create]
foreach st [statements COMPONENTS] {
    lassign $st - inst master
    set p [lsearch -regexp $st {^(PLACED|FIXED)$}]
    if {$p < 0} continue
    lassign [lrange $st $p+2 $p+3] x y
    set o [lindex $st $p+5]
    if {![dict exists $magcache $master]} {
        set mf $magdir/$master.mag
        if {![file exists $mf]} { fail "no layout $mf for $master" }
        set t [slurp $mf]
        if {![regexp {\nmagscale 1 2\n} $t]} { fail "$mf: not magscale 1 2" }
        if {![regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $t -> bx0 by0 bx1 by1]} { fail "$mf has no FIXED_BBOX" }
        set rects {}; set cur ""
        foreach l [split $t \n] {
            if {[regexp {^<< (\S+) >>} $l -> cur]} continue
            if {$cur in $magtypes && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
                lappend rects [list $a $b $c $d]
            }
        }
        dict set magcache $master [list [expr {$bx1-$bx0}] [expr {$by1-$by0}] $rects]
    }
    lassign [dict get $magcache $master] cw ch rects
    # internal units to dbu
    set s [expr {$dbu * 0.005}]
    foreach r $rects {
        lassign $r a b c d
        switch -- $o {
            N  { set q [list $a $b $c $d] }
            FS { set q [list $a [expr {$ch-$d}] $c [expr {$ch-$b}]] }
            FN { set q [list [expr {$cw-$c}] $b [expr {$cw-$a}] $d] }
            S  { set q [list [expr {$cw-$c}] [expr {$ch-$d}] [expr {$cw-$a}] [expr {$ch-$b}]] }
            default { fail "$inst: orientation $o not handled" }
        }
        lassign $q a b c d
        shape [expr {$x+int(floor($a*$s))}] [expr {$y+int(floor($b*$s))}] [expr {$x+int(ceil($c*$s))}] [expr {$y+int(ceil($d*$s))}] "cell $inst ($master)"
    }
}
if {![regexp {DIEAREA\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)} $def -> dx0 dy0 dx1 dy1]} { fail "no DIEAREA" }

# ---- the spot: longest segment first, each side, nearest its middle
proc dist {r q} {
    lassign $r a b c d; lassign $q e f g h
    set dx [expr {max(0, max($e-$c, $a-$g))}]
    set dy [expr {max(0, max($f-$d, $b-$h))}]
    return [expr {hypot($dx,$dy)}]
}
set found ""
foreach cand [lsort -index 0 -integer -decreasing [lsort -index 4 -integer [lsort -index 2 -integer $cands]]] {
    lassign $cand L dir a b c idx net
    # the shapes near the segment
    set win [list [expr {($dir eq "H" ? $a : $c) - $clear - 2*$w - $sp}] [expr {($dir eq "H" ? $c : $a) - $clear - 2*$w - $sp}] \
                  [expr {($dir eq "H" ? $b : $c) + $clear + 2*$w + $sp}] [expr {($dir eq "H" ? $c : $b) + $clear + 2*$w + $sp}]]
    set near {}
    set k 0
    foreach s $shapes {
        if {$k != $idx && [dist $win $s] <= 0} { lappend near $s }
        incr k
    }
    # in along/across coordinates of the segment
    set near [lmap s $near {
        lassign $s p q u v
        expr {$dir eq "H" ? [list $p $q $u $v] : [list $q $p $v $u]}
    }]
    lassign [expr {$dir eq "H" ? [list $dx0 $dx1 $dy0 $dy1] : [list $dy0 $dy1 $dx0 $dx1]}] al0 al1 ac0 ac1
    # the start t of the new wire (along): on the segment's run, in the die
    set lo [expr {max($a, $al0 + $clear)}]
    set hi [expr {min($b, $al1 - $clear) - $len}]
    set mid [expr {($a + $b - $len) / 2}]
    foreach side {1 -1} {
        # the new wire's band across the segment
        set cc [expr {$c + $side * ($w/2 + $sp + $w/2)}]
        set b0 [expr {$cc - $w/2}]; set b1 [expr {$cc + $w/2}]
        if {$b0 < $ac0 + $clear || $b1 > $ac1 - $clear} continue
        # each shape within the clearance of the band forbids the open range
        # of starts that bring the wire nearer than the clearance
        set forbid {}
        foreach s $near {
            lassign $s p u q v
            set dy [expr {max(0, $u - $b1, $b0 - $v)}]
            if {$dy >= $clear} continue
            set g [expr {sqrt(double($clear)*$clear - double($dy)*$dy)}]
            lappend forbid [list [expr {$p - $g - $len}] [expr {$q + $g}]]
        }
        # the allowed starts on the 5 dbu grid, the one nearest the middle
        set best ""
        set from $lo
        foreach f [concat [lsort -real -index 0 $forbid] [list [list [expr {$hi + 1e-6}] 1e18]]] {
            lassign $f f0 f1
            # [from, f0] is allowed (f0 itself only as a limit of an open range)
            set p [expr {int(ceil($from / 5.0)) * 5}]
            set q [expr {int(floor(min($f0, $hi) / 5.0)) * 5}]
            if {$q == $f0 && $f0 <= $hi} { incr q -5 }
            if {$p <= $q} {
                set t [expr {min(max(int(round($mid / 5.0)) * 5, $p), $q)}]
                if {$best eq "" || abs($t - $mid) < abs($best - $mid)} { set best $t }
            }
            set from [expr {max($from, $f1)}]
            if {$from > $hi} break
        }
        if {$best eq ""} continue
        set t $best
        if {$dir eq "H"} {
            set r [list $t $b0 [expr {$t + $len}] $b1]
        } else {
            set r [list $b0 $t $b1 [expr {$t + $len}]]
        }
        set nearest 1e9
        set k 0
        foreach s $shapes {
            if {$k != $idx} { set nearest [expr {min($nearest, [dist $r $s])}] }
            incr k
        }
        if {$nearest < $clear} { fail "internal: the spot found is [expr {$nearest/double($dbu)}] um from another shape" }
        set found [list $cand $r $nearest]
        break
    }
    if {$found ne ""} break
}
if {$found eq ""} {
    fail "no spot on $layer: no straight routed segment of [expr {$len/double($dbu)}] um or more ([llength $cands] segments) has room for a wire at [expr {$sp/double($dbu)}] um beside it with everything else [expr {$clear/double($dbu)}] um away"
}
lassign $found cand r nearest
lassign $cand L dir a b c idx net
lassign $r r0 r1 r2 r3
# the gap actually left between the segment's shape and the new wire
set gap [dist $r [lrange [lindex $shapes $idx] 0 3]]
if {$gap != $sp} { fail "internal: gap $gap dbu, want $sp" }

# ---- the new net: a regular wire (its ends extend half the width)
set name oxb_damage_wire
while {[dict exists $netnames $name]} { append name _ }
set h [expr {$w/2}]
if {$dir eq "H"} {
    set route "( [expr {$r0+$h}] [expr {($r1+$r3)/2}] ) ( [expr {$r2-$h}] * )"
} else {
    set route "( [expr {($r0+$r2)/2}] [expr {$r1+$h}] ) ( * [expr {$r3-$h}] )"
}
if {![regexp {\nNETS (\d+) ;} $def -> nn]} { fail "no NETS section" }
set def [regsub {\nNETS \d+ ;} $def "\nNETS [expr {$nn+1}] ;"]
set p [string first "\nEND NETS" $def]
if {$p < 0} { fail "no END NETS" }
set def [string replace $def $p $p "\n    - $name + USE SIGNAL\n      + ROUTED $layer $route ;\n"]
set h [open $deffile w]; puts -nonewline $h $def; close $h

set um {apply {{v} {format %.3f [expr {$v / double($::dbu)}]}}}
set msg "def_add_wire: $layer spacing [{*}$um $gap] um (rule $rule_um um, delta $delta) beside net $net\
 ([expr {$dir eq "H" ? "horizontal" : "vertical"}] segment [{*}$um $L] um at [{*}$um $c]);\
 new net $name [{*}$um $r0] [{*}$um $r1] [{*}$um $r2] [{*}$um $r3]; any other $layer shape [{*}$um $nearest] um away or more (clearance [{*}$um $clear])"
puts $msg
if {$report ne ""} { set h [open $report w]; puts $h $msg; close $h }
