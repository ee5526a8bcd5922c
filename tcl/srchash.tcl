# srchash.tcl -- a report made outside `make test` names the sources it was
# made from and their hash in its first line; a check recomputes the hash
# (a report made from other sources is stale).  Used by bias/report.tcl
# (reports/bias.md) and bias/retention.tcl (reports/retention.txt).
#
#   tclsh tcl/srchash.tcl check <root> <report> <make target> <sources...>
#       PASS when the report's hash is the current sources' hash
namespace eval srchash {}
# sha256 of every file's name and bytes, in name order
proc srchash::hash {root files} {
    if {![llength $files]} { error "no source named" }
    set list {}
    foreach f [lsort -unique $files] {
        set p [file join $root $f]
        if {![file exists $p]} { error "source $f does not exist" }
        lappend list "$f [lindex [exec sha256sum $p] 0]"
    }
    set h [open "|sha256sum" r+]
    puts -nonewline $h [join $list \n]; flush $h; chan close $h write
    set s [lindex [read $h] 0]; close $h
    return $s
}
# the first line a report carries (prefix/suffix: its comment syntax)
proc srchash::line {root files {pre "<!-- "} {post " -->"}} {
    return "${pre}sources sha256 [srchash::hash $root $files] of [llength [lsort -unique $files]] files$post"
}
# {PASS|FAIL message}
proc srchash::check {root rep target files} {
    if {![file exists $rep]} { return [list FAIL "no $rep: make $target writes it"] }
    set h [open $rep]; set t [read $h]; close $h
    if {![regexp -line {sources sha256 (\S+) of (\d+) files} $t -> was n]} { return [list FAIL "$rep names no sources hash"] }
    if {[catch {srchash::hash $root $files} now]} { return [list FAIL $now] }
    set m [llength [lsort -unique $files]]
    if {$n != $m} { return [list FAIL "$rep was made from $n source files, it now reads $m: make $target"] }
    if {$was ne $now} { return [list FAIL "$rep is stale: its sources changed since it was made (make $target)"] }
    return [list PASS "$rep made from the current $n source files"]
}
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $argv mode root rep target
    if {$mode ne "check" || $target eq ""} { puts "usage: tclsh tcl/srchash.tcl check <root> <report> <make target> <sources...>"; exit 2 }
    lassign [srchash::check [file normalize $root] $rep $target [lrange $argv 4 end]] v m
    puts "$v: $m"
    exit [expr {$v eq "PASS" ? 0 : 1}]
}
