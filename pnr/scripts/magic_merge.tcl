# magic_merge.tcl -- the routed block as a Magic layout: the DEF from OpenROAD
# read over the cells' own .mag layouts (build/mag), the dnwell repeated in the
# block, saved as .mag and written as GDS.
# env: OXB_ROOT, OXB_MAG (cell .mag dir), OXB_DEF, OXB_TLEF (kit tech LEF, read
#      in place for its vias), OXB_OUT (directory for <design>.mag/.gds)
namespace eval oxb {}
source $::env(OXB_ROOT)/tcl/magic/common.tcl
source $::env(OXB_ROOT)/tcl/oxb_template.tcl
set magdir [oxb::env OXB_MAG]
set def    [oxb::env OXB_DEF]
set out    [oxb::env OXB_OUT]
addpath $magdir
cd $out

# dnwell rectangles of a cell (internal units, cell origin) and its size
proc oxb::mag_info {file} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set layer ""; set rects {}; set bbox {}
    foreach l $lines {
        if {[regexp {^<< (\S+) >>} $l -> layer]} continue
        if {$layer eq "dnwell" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
            lappend rects [list $a $b $c $d]
        }
        if {[regexp {^string FIXED_BBOX (\d+) (\d+) (\d+) (\d+)} $l -> a b c d]} { set bbox [list $a $b $c $d] }
    }
    if {$bbox eq ""} { oxb::fail "$file has no FIXED_BBOX" }
    return [list $rects $bbox]
}

# components of the DEF: name master x y orient (DEF units)
set f [open $def]; set text [read $f]; close $f
if {![regexp {UNITS DISTANCE MICRONS (\d+)} $text -> dbu]} { oxb::fail "no UNITS in $def" }
if {![regexp {\nDESIGN (\S+) ;} $text -> design]} { oxb::fail "no DESIGN in $def" }
regexp {COMPONENTS \d+ ;(.*?)END COMPONENTS} $text -> comps
set insts {}
foreach c [split $comps ";"] {
    if {[regexp -- {-\s+(\S+)\s+(\S+).*\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)} $c -> n m x y o]} {
        lappend insts [list $n $m $x $y $o]
    }
}
if {[llength $insts] == 0} { oxb::fail "no placed components in $def" }

# load every master from its .mag first, so def read uses the real layouts
set masters [lsort -unique [lmap i $insts {lindex $i 1}]]
foreach m $masters {
    if {![file exists $magdir/$m.mag]} { oxb::fail "no layout $magdir/$m.mag for $m" }
    load $m -silent
    dict set info $m [oxb::mag_info $magdir/$m.mag]
}

lef read [oxb::env OXB_TLEF]
def read $def
load $design
select top cell

# Repeat each cell's dnwell in the block.  With the dnwell only inside the
# cells, hierarchical extraction merges every isolated pwell (VNB) into the
# substrate (see /work/shared/notes/sky130-dnwell.md).  Magic internal units
# are 0.005 um (magscale 1 2), DEF units 1/dbu um.
set s [expr {1000.0 / $dbu / 5.0}]
set n 0
foreach i $insts {
    lassign $i name m x y o
    lassign [dict get $info $m] rects bbox
    lassign $bbox bx0 by0 bx1 by1
    # the .mag stores FIXED_BBOX and rects in internal units (0.005 um)
    set w [expr {$bx1-$bx0}]; set h [expr {$by1-$by0}]
    set X [expr {round($x*$s)}]; set Y [expr {round($y*$s)}]
    foreach r $rects {
        lassign $r a b c d
        switch -- $o {
            N  { set q [list [expr {$X+$a}] [expr {$Y+$b}] [expr {$X+$c}] [expr {$Y+$d}]] }
            FS { set q [list [expr {$X+$a}] [expr {$Y+$h-$d}] [expr {$X+$c}] [expr {$Y+$h-$b}]] }
            FN { set q [list [expr {$X+$w-$c}] [expr {$Y+$b}] [expr {$X+$w-$a}] [expr {$Y+$d}]] }
            S  { set q [list [expr {$X+$w-$c}] [expr {$Y+$h-$d}] [expr {$X+$w-$a}] [expr {$Y+$h-$b}]] }
            default { oxb::fail "$name: orientation $o not handled" }
        }
        lassign $q q0 q1 q2 q3
        # box takes lambda (0.01 um) without units; use um explicitly
        box [expr {$q0*0.005}]um [expr {$q1*0.005}]um [expr {$q2*0.005}]um [expr {$q3*0.005}]um
        paint dnwell
        incr n
    }
}
# close the dnwell beyond the bottom and top rows (the cells' psdm/hvtp
# reach 0.20 past the rails; oxb::edge_wells in tcl/oxb_template.tcl)
set ox0 1e12; set oy0 1e12; set ox1 -1e12; set oy1 -1e12
foreach i $insts {
    lassign $i name m x y o
    lassign [lindex [dict get $info $m] 1] bx0 by0 bx1 by1
    set X [expr {$x*$s*0.005}]; set Y [expr {$y*$s*0.005}]
    set ox0 [expr {min($ox0,$X)}]; set oy0 [expr {min($oy0,$Y)}]
    set ox1 [expr {max($ox1,$X+($bx1-$bx0)*0.005)}]; set oy1 [expr {max($oy1,$Y+($by1-$by0)*0.005)}]
}
foreach {l a b c d} [oxb::edge_wells $ox0 $oy0 $ox1 $oy1] {
    box ${a}um ${b}um ${c}um ${d}um
    paint $l
}
puts "merge: [llength $insts] instances, $n dnwell rectangles repeated in $design; rows $ox0 $oy0 $ox1 $oy1 closed by edge wells"
select top cell
# saved by its name from the output directory (the working directory): saved
# under a path, Magic renames the cell to that path, and the GDS's top cell
# would carry where the tree lies
save $design
# Magic records a wrong relative path to the cells ("mag" for build/mag seen
# from build/pnr/mag), and an absolute one would tie the layout to where the
# tree lies: the use lines name no path, and every reader finds the cells on
# its search path (OXB_PATH: build/mag).
set f [open $out/$design.mag]; set t [read $f]; close $f
regsub -all -line {^(use \S+\s+\S+)\s+\S+$} $t {\1} t
set f [open $out/$design.mag w]; puts -nonewline $f $t; close $f
gds write $design
set f [open $out/merge.done w]; puts $f ok; close $f
quit -noprompt
