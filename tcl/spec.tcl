# spec.tcl -- the machine-readable part of SPEC.md: every limit the code uses
# (spec/limits.txt) and every item the specification asks to be built
# (spec/items.txt).  tests/spec_tables.tcl checks that both agree with the
# tables of SPEC.md, row for row.
#
# spec/limits.txt, one limit a line:   id op value unit section what...
#   op      =, <=, <, >=, > (a setting is "=")
#   value   a number, or a word for a setting such as an RC rule name
#   unit    the unit the code reads the value in ("-" for none)
#   section the SPEC.md section whose table holds the row
# spec/items.txt, one item a line:     id kind section checks what...
#   kind    cell view bench gate fault corner block
#   checks  result names (build/results/<name>.res), joined by ","; the item
#           is built when each has passed (or is N/A) in this run; "@m" is
#           the list of a line "@m a,b,..." above it, each on the item's id
#           (@cell: the cell gates); "fig:<id>": figure <id> was measured
#
# As a library:  source tcl/spec.tcl; spec::value arc.rel_tol
# From make:     tclsh tcl/spec.tcl value arc.rel_tol; tclsh tcl/spec.tcl ids 'corner.*' 
namespace eval ::spec {
    variable dir [file normalize [file join [file dirname [info script]] .. spec]]
    variable limits {}
    variable items {}
    variable loaded 0
}
proc ::spec::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
# the lines of a spec file that are not comments or blank
proc ::spec::lines {f} {
    set out {}; set n 0
    foreach l [split [::spec::slurp $f] \n] {
        incr n
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        lappend out [list $n $l]
    }
    return $out
}
proc ::spec::load {{dir ""}} {
    variable limits; variable items; variable loaded
    if {$dir eq ""} { set dir $::spec::dir }
    set limits {}; set items {}
    foreach {f} [list $dir/limits.txt $dir/items.txt] {
        if {![file exists $f]} { error "spec: $f is missing" }
    }
    foreach nl [::spec::lines $dir/limits.txt] {
        lassign $nl n l
        if {![regexp {^(\S+)\s+(=|<=|<|>=|>)\s+(\S+)\s+(\S+)\s+([0-9]+(?:\.[0-9]+)*)\s+(\S.*)$} $l -> id op v u sec what]} {
            error "spec/limits.txt:$n: not 'id op value unit section what': $l"
        }
        if {[dict exists $limits $id]} { error "spec/limits.txt:$n: $id defined twice" }
        if {$op ne "=" && ![string is double -strict $v]} { error "spec/limits.txt:$n: $id: '$op' needs a number, not '$v'" }
        dict set limits $id [dict create op $op value $v unit $u section $sec what $what]
    }
    set macros {}
    foreach nl [::spec::lines $dir/items.txt] {
        lassign $nl n l
        if {[regexp {^@(\S+)\s+(\S+)$} $l -> m cl]} { dict set macros @$m [split $cl ,]; continue }
        if {![regexp {^(\S+)\s+(cell|view|bench|gate|fault|corner|block)\s+([0-9]+(?:\.[0-9]+)*)\s+(\S+)\s+(\S.*)$} $l -> id kind sec checks what]} {
            error "spec/items.txt:$n: not 'id kind section checks what': $l"
        }
        if {[dict exists $items $id]} { error "spec/items.txt:$n: $id defined twice" }
        set cl {}
        foreach c [split $checks ,] {
            if {[string index $c 0] eq "@"} {
                if {![dict exists $macros $c]} { error "spec/items.txt:$n: $c is not defined above" }
                foreach k [dict get $macros $c] { lappend cl $id.$k }
            } else { lappend cl $c }
        }
        dict set items $id [dict create kind $kind section $sec checks $cl spec $checks what $what]
    }
    if {![dict size $limits]} { error "spec/limits.txt holds no limit" }
    set loaded 1
}
proc ::spec::ensure {} { variable loaded; if {!$loaded} { ::spec::load } }
proc ::spec::limit {id} {
    variable limits; ::spec::ensure
    if {![dict exists $limits $id]} { error "spec: no limit '$id' in spec/limits.txt" }
    return [dict get $limits $id]
}
proc ::spec::value {id} { return [dict get [::spec::limit $id] value] }
proc ::spec::op {id} { return [dict get [::spec::limit $id] op] }
proc ::spec::unit {id} { return [dict get [::spec::limit $id] unit] }
proc ::spec::section {id} { return "SPEC.md [dict get [::spec::limit $id] section]" }
proc ::spec::ids {{pattern *}} { variable limits; ::spec::ensure; return [lsearch -all -inline [dict keys $limits] $pattern] }
proc ::spec::items {} { variable items; ::spec::ensure; return $items }
# does value x meet limit id (its op and value)?
proc ::spec::meets {id x} {
    set l [::spec::limit $id]
    set op [dict get $l op]; set v [dict get $l value]
    if {$op eq "="} { return [expr {[string is double -strict $v] ? $x == $v : $x eq $v}] }
    return [expr "\$x $op \$v"]
}

# command line: tclsh tcl/spec.tcl value|op|unit|section ID
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv what id
    if {$what ni {value op unit section ids} || $id eq ""} {
        puts stderr "usage: tclsh tcl/spec.tcl value|op|unit|section <id> | ids <glob>"; exit 2
    }
    if {[catch {puts [::spec::$what $id]} e]} { puts stderr $e; exit 1 }
}
