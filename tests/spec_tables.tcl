# spec_tables.tcl -- SPEC.md's tables and the machine-readable spec agree
# (SPEC.md, introduction): every limit row of SPEC.md (| id | limit | value |,
# value "op number unit") equals the line of spec/limits.txt with the same id
# (op, value, unit, and the section the row sits under), and no id is in one
# only; every row of the items table (SPEC.md 11) equals its line of
# spec/items.txt; every figure of FIGURES.md has the goal of its limit
# figure.<id>, and every figure.<id> limit has a row in FIGURES.md.
#
#   tclsh tests/spec_tables.tcl <root>          check; prints PASS/FAIL lines,
#                                               exit 1 on any mismatch
#   tclsh tests/spec_tables.tcl <root> items    print the items table of
#                                               SPEC.md 11 from spec/items.txt
lassign $argv root mode
source $root/tcl/spec.tcl
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc cells_of {l} { return [lmap c [split [string range [string trim $l] 1 end-1] |] {string trim $c}] }
proc untick {s} { return [string trim $s "` "] }
if {[catch {spec::load $root/spec} e]} { puts "FAIL: $e"; exit 1 }
set items [spec::items]

set itemhead {| item | kind | section | built when | what |}
if {$mode eq "items"} {
    puts $itemhead
    puts "|---|---|---|---|---|"
    dict for {id it} $items {
        set ch [join [lmap c [split [dict get $it spec] ,] {string cat ` $c `}] ", "]
        puts "| `$id` | [dict get $it kind] | [dict get $it section] | $ch | [dict get $it what] |"
    }
    exit 0
}

set bad {}
proc bad {msg} { lappend ::bad $msg }
# numbers compare as numbers (1.0 = 1.00), words as words
proc same {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} { return [expr {$a == $b}] }
    return [expr {$a eq $b}]
}

# ---------------------------------------------------------------- SPEC.md
set spec $root/SPEC.md
if {![file exists $spec]} { puts "FAIL: no SPEC.md"; exit 1 }
set sec ""; set table ""; set rows {}; set irows {}
set n 0
foreach l [split [slurp $spec] \n] {
    incr n
    if {[regexp {^## ([0-9]+)\.} $l -> s]} { set sec $s; set table ""; continue }
    if {[regexp {^([0-9]+\.[0-9]+) [A-Z`(]} $l -> s]} { set sec $s; set table ""; continue }
    if {![string match |* [string trim $l]]} { set table ""; continue }
    set c [cells_of $l]
    if {$table eq ""} {
        if {[string trim $l] eq {| id | limit | value |}} { set table limit
        } elseif {[string trim $l] eq $itemhead} { set table item
        } else { set table other }
        continue
    }
    if {[regexp {^\|[-:| ]+\|$} [string trim $l]]} continue
    switch $table {
        limit {
            if {[llength $c] != 3} { bad "SPEC.md:$n: a limit row of [llength $c] cells"; continue }
            lassign $c id what v
            set id [untick $id]
            if {![regexp {^(=|<=|<|>=|>)\s+(\S+)\s+(\S+)$} $v -> op val unit]} { bad "SPEC.md:$n: $id: value '$v' is not 'op number unit'"; continue }
            if {[dict exists $rows $id]} { bad "SPEC.md:$n: $id twice"; continue }
            dict set rows $id [list $op $val $unit $sec $n]
        }
        item {
            if {[llength $c] != 5} { bad "SPEC.md:$n: an item row of [llength $c] cells"; continue }
            lassign $c id kind s ch what
            set id [untick $id]
            set ch [join [lmap x [split $ch ,] {untick $x}] ,]
            if {[dict exists $irows $id]} { bad "SPEC.md:$n: item $id twice"; continue }
            dict set irows $id [list $kind $s $ch $what $n]
        }
    }
}

# ---------------------------------------------------------------- limits
set nl 0
foreach id [spec::ids] {
    set L [spec::limit $id]
    if {![dict exists $rows $id]} { bad "limit $id of spec/limits.txt has no row in SPEC.md"; continue }
    lassign [dict get $rows $id] op val unit s ln
    foreach {k mine} [list op $op value $val unit $unit section $s] {
        if {![same $mine [dict get $L $k]]} { bad "$id: SPEC.md:$ln $k '$mine', spec/limits.txt '[dict get $L $k]'" }
    }
    incr nl
}
foreach id [dict keys $rows] {
    if {$id ni [spec::ids]} { bad "limit $id of SPEC.md:[lindex [dict get $rows $id] 4] is not in spec/limits.txt" }
}

# ---------------------------------------------------------------- items
set ni 0
dict for {id it} $items {
    if {![dict exists $irows $id]} { bad "item $id of spec/items.txt has no row in SPEC.md 11"; continue }
    lassign [dict get $irows $id] kind s ch what ln
    foreach {k mine} [list kind $kind section $s checks $ch what $what] {
        set theirs [dict get $it [expr {$k eq "checks" ? "spec" : $k}]]
        if {$mine ne $theirs} { bad "item $id: SPEC.md:$ln $k '$mine', spec/items.txt '$theirs'" }
    }
    incr ni
}
foreach id [dict keys $irows] {
    if {![dict exists $items $id]} { bad "item $id of SPEC.md:[lindex [dict get $irows $id] 4] is not in spec/items.txt" }
}

# ---------------------------------------------------------------- FIGURES.md
set nf 0
set figmd $root/FIGURES.md
set figs {}
if {![file exists $figmd]} { bad "no FIGURES.md" } else {
    set in 0
    foreach l [split [slurp $figmd] \n] {
        set c [cells_of $l]
        if {!$in} { if {[string match {| id |*} [string trim $l]]} { set in 1 }; continue }
        if {![string match |* [string trim $l]]} break
        if {[regexp {^\|[-:| ]+\|$} [string trim $l]]} continue
        lassign $c id fig goal sec
        dict set figs $id [list $goal $sec]
    }
    dict for {id g} $figs {
        lassign $g goal sec
        if {"figure.$id" ni [spec::ids]} { bad "figure $id of FIGURES.md has no limit figure.$id in spec/limits.txt"; continue }
        set L [spec::limit figure.$id]
        set want "[dict get $L op] [dict get $L value] [dict get $L unit]"
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)$} $goal -> o v u] || $o ne [dict get $L op] || ![same $v [dict get $L value]] || $u ne [dict get $L unit]} {
            bad "figure $id: FIGURES.md goal '$goal', spec/limits.txt '$want'"
        }
        if {$sec ne "SPEC.md [dict get $L section]"} { bad "figure $id: FIGURES.md cites '$sec', the limit is in SPEC.md [dict get $L section]" }
        incr nf
    }
    foreach id [spec::ids figure.*] {
        if {![dict exists $figs [string range $id 7 end]]} { bad "limit $id has no row in FIGURES.md" }
    }
}

foreach b $bad { puts "FAIL: $b" }
if {$nl == 0 || $ni == 0 || $nf == 0} { puts "FAIL: compared $nl limits, $ni items, $nf figures: a table is missing"; exit 1 }
if {[llength $bad]} { puts "FAIL: [llength $bad] mismatches ($nl limits, $ni items, $nf figures compared)"; exit 1 }
puts "PASS: $nl limits, $ni items, $nf figures of SPEC.md, FIGURES.md and spec/ agree"
