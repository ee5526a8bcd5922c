# ngrun.tcl -- one ngspice run of a bench, judged: oxb::ngspice
# (char/spice.tcl) runs the deck; a run that was killed, exited non-zero,
# wrote an error line or printed nothing is an error that names the deck and
# ngspice's first error line, so that a check's FAIL line says the simulator
# failed, not that every value it should have printed was wrong.
#
# (The judge is here, not in oxb::ngspice: char/spice.tcl is one of the
# sources reports/retention.txt and reports/bias.md are stamped with.)
#
# Not errors: a measure that found nothing ("Error: measure ...": the bench
# reads its values by name and names a missing one itself), and the one abort
# oxb::tran recovers from by running again ("tran stopped short" in the log:
# its "Timestep too small" and "simulation(s) aborted").
namespace eval oxb {}

# {ok why}: why is "" when the run is good.  st: catch's status of the
# oxb::ngspice call, ec its errorCode, msg its message; out and err: the
# text of the log and of log.err
proc oxb::ngjudge {deck st ec msg out err} {
    set d [file tail $deck]
    if {$st && [lindex $ec 0] eq "CHILDKILLED"} {
        return [list 0 "ngspice was killed ($d): [lindex $ec 2][expr {[lindex $ec 3] ne "" ? " ([lindex $ec 3])" : ""}]"]
    }
    set rerun [regexp {tran stopped short} $out]
    set first ""
    foreach l [split "$err\n$out" \n] {
        if {![regexp -nocase {\m(error|aborted|abort)\M|timestep too small|singular matrix} $l]} continue
        if {[regexp -nocase {^\s*error:\s*measure\M} $l]} continue
        if {$rerun && [regexp -nocase {timestep too small|simulation\(s\) aborted} $l]} continue
        set first [string trim $l]
        break
    }
    if {$st} {
        if {$first eq ""} {
            set first [expr {[lindex $ec 0] eq "CHILDSTATUS" ? "exit status [lindex $ec 2]" : [lindex [split [string trim $msg] \n] 0]}]
        }
        return [list 0 "ngspice failed ($d): $first"]
    }
    if {$first ne ""} { return [list 0 "ngspice failed ($d): $first"] }
    if {[string trim $out] eq ""} { return [list 0 "ngspice failed ($d): it printed nothing"] }
    return {1 ""}
}

# Run deck with its output in log (and log.err); returns the log's text, or
# an error "ngspice failed (<deck>): <first error line> (see <log>.err)" /
# "ngspice was killed (<deck>): <signal>".
# a file's text, or "" when it is not there (read here: a bench that
# sources this file alone, bias/sleep.tcl, has no char/cellinfo.tcl)
proc oxb::ngrun_text {f} {
    if {![file exists $f]} { return "" }
    set h [open $f]; set t [read $h]; close $h
    return $t
}
proc oxb::ngrun {deck log} {
    file delete $log $log.err
    set st [catch {oxb::ngspice $deck $log} msg opts]
    set ec [expr {$st ? [dict get $opts -errorcode] : ""}]
    set out [oxb::ngrun_text $log]
    set err [oxb::ngrun_text $log.err]
    lassign [oxb::ngjudge $deck $st $ec $msg $out $err] ok why
    if {!$ok} { error "$why (see $log.err)" }
    return $out
}

# A run whose error lines its bench judges itself (bias/retention.tcl: an op
# that does not converge is an outcome there, not a broken run): only the
# process is judged here.  A killed ngspice, or one that exited non-zero, is
# an error named as oxb::ngrun names it (deck, signal or status, ngspice's
# first error line); else returns the log's text.
proc oxb::ngrun_exit {deck log} {
    file delete $log $log.err
    set st [catch {oxb::ngspice $deck $log} msg opts]
    if {!$st} { return [oxb::ngrun_text $log] }
    lassign [oxb::ngjudge $deck $st [dict get $opts -errorcode] $msg [oxb::ngrun_text $log] [oxb::ngrun_text $log.err]] ok why
    error "$why (see $log.err)"
}
