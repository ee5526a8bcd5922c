# lyrdb_count.tcl -- exit 0 when a KLayout DRC run finished and found nothing.
# The run finished: KLayout's exit status (<report>.rc, written by the make
# rule) is 0, the report database is whole (its closing tag) and holds one
# category per rule of the deck: a run killed part-way, or a deck that stopped
# early, writes no report or a short one, and a short report with no items is
# not a pass.  Rule counts of the kit's decks as this project runs them
# (sky130A_mr.drc with feol and beol on; sky130A.lydrc with FEOL on, from
# tcl/lydrc_feol.tcl); a kit update that changes them must change this table.
# usage: tclsh lyrdb_count.tcl <report.lyrdb> <mr|feol>
lassign $argv rdb deck
set rules {mr 161 feol 372}
if {![dict exists $rules $deck]} { puts "unknown deck '$deck' (known: [dict keys $rules])"; exit 2 }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
if {![file exists $rdb.rc]} { puts "no exit status of KLayout ($rdb.rc): the run did not finish"; exit 1 }
set rc [string trim [slurp $rdb.rc]]
if {$rc ne "0"} { puts "KLayout exited with status $rc (killed or failed): see its log"; exit 1 }
if {![file exists $rdb]} { puts "KLayout wrote no report $rdb"; exit 1 }
set x [slurp $rdb]
if {![string match *<report-database>* $x] || ![regexp {</report-database>\s*$} $x]} {
    puts "$rdb is not a whole report database (no closing tag)"; exit 1
}
# rule categories: those of the <categories> section (an item names its
# category with a <category> tag too)
if {![regexp {<categories>(.*?)</categories>\s*<cells>} $x -> cats]} { puts "$rdb has no categories section"; exit 1 }
set ncat [regexp -all {<category>} $cats]
set want [dict get $rules $deck]
if {$ncat != $want} { puts "$rdb has $ncat rule categories, the $deck deck has $want: the deck did not run whole"; exit 1 }
set n [regexp -all {<item>} $x]
# the rules violated, with their counts (an item names its category)
set items [string range $x [string first </categories> $x] end]
set per [dict create]
foreach {- c} [regexp -all -inline {<item>\s*(?:<tags>[^<]*</tags>|<tags/>)?\s*<category>'?([^<']*)'?</category>} $items] { dict incr per $c }
set rules [join [lmap {c k} $per {string cat "\[$c x$k\]"}] " "]
puts "klayout_drc_errors $n ($ncat rules)[expr {$n ? " $rules" : ""}]"
exit [expr {$n == 0 ? 0 : 1}]
