# context.tcl -- write the DRC context of one cell (3 rows, middle one flipped,
# between taps and end caps, beside itself and every other cell, and different
# cells above and below it, see oxb::context_rows) and its GDS.
# env: OXB_ROOT, OXB_CELL, OXB_CELLS (all cells), OXB_MAG (dir of .mag), OXB_OUT;
# OXB_BIAS_PINS=1: the body check's context (oxb::bias_columns)
namespace eval oxb {}
source $::env(OXB_ROOT)/tcl/magic/common.tcl
set root  [oxb::env OXB_ROOT]
set cell  [oxb::env OXB_CELL]
set mag   [oxb::env OXB_MAG]
set out   [oxb::env OXB_OUT]
source $root/tcl/oxb_template.tcl
source $root/tcl/oxb_context.tcl
set widths {}
foreach c [oxb::env OXB_CELLS] {
    if {![file exists $mag/$c.mag]} { oxb::fail "missing layout $mag/$c.mag" }
    dict set widths $c [oxb::cell_width_iu $mag/$c.mag]
}
set others {}
foreach c [dict keys $widths] {
    if {$c ne $cell && ![string match oxb__endcap* $c]} { lappend others $c }
}
if {[string match oxb__endcap* $cell]} {
    # end caps only ever close a row: their context is rows of every other
    # cell with the caps at their two ends
    set rows [oxb::context_rows $cell [lrange $others 1 end] $widths [lindex $others 0]]
} else {
    set rows [oxb::context_rows $cell $others $widths]
}
set top ctx__$cell
oxb::write_context $top $rows $widths $out
addpath $mag
# load by path: by name alone Magic would silently create an empty cell
load $out/$top -silent
if {[llength [cellname list children]] == 0} { oxb::fail "context $top has no subcells" }
if {[info exists ::env(OXB_BIAS_PINS)]} {
    # the body check's context: straps joined to two labelled columns
    oxb::bias_columns [llength $rows]
    save $out/$top.mag
}
gds write $out/$top.gds
quit -noprompt
