# compare_parse.tcl -- parsing shared by tcl/report.tcl (reports/cells.md) and
# tcl/figures.tcl (the unmet figures of FIGURES.md): areas and the texts of
# char/compare.tcl and char/compare_seq.tcl.  Sourced; no side effects.

# a file's text, or "" when it does not exist
proc slurp {f} { if {![file exists $f]} { return "" }; set h [open $f]; set t [read $h]; close $h; return $t }

# a kit cell's area um2 from the kit LEF text (SIZE w BY h), or ""
proc kitarea {kitlef name} {
    set i [string first "MACRO $name\n" $kitlef]
    if {$i < 0} { return "" }
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} [string range $kitlef $i [expr {$i+2000}]] -> w h]} { return "" }
    return [expr {$w*$h}]
}

# our cell's area um2 from FIXED_BBOX of build/mag/<cell>.mag (Magic internal
# units of 0.005 um), unrounded, or "" when there is no such .mag or line
proc magarea {b c} {
    if {![regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} [slurp $b/mag/$c.mag] -> x0 y0 x1 y1]} { return "" }
    return [expr {($x1-$x0)*($y1-$y0)*0.000025}]
}
# the same, as printed in reports/cells.md (0.01 um2, "?" when unknown)
proc oxbarea {b c} {
    set a [magarea $b $c]
    if {$a eq ""} { return "?" }
    return [format %.2f $a]
}

# one flop comparison text (char/compare_seq.tcl) -> dict: cq0 {rise fall}
# light load (the first clkq line; its load pF in cq0load), su {rise fall},
# etog, st0 (standby pW at zero bias)
proc seqparse {t} {
    set r [dict create cq0 {"" ""} cq0load "" su {"" ""} etog "" st0 ""]
    if {[regexp -line {^clkq load (\S+) pF: rise (\S+) ns fall (\S+) ns} $t -> l x y]} { dict set r cq0 [list $x $y]; dict set r cq0load $l }
    if {[regexp {setup D: rise (\S+) ns fall (\S+) ns} $t -> x y]} { dict set r su [list $x $y] }
    if {[regexp {toggling (\S+) fJ/cycle} $t -> x]} { dict set r etog $x }
    if {[regexp -line {^offset 0.0 V: .* standby (\S+) pW} $t -> x]} { dict set r st0 $x }
    return $r
}

# one comparison text (char/compare.tcl) -> dict: dl (rise / fall per load),
# d0 (mean delay, light load = the first load line; its load pF in d0load),
# cin fF, en fJ, st (standby pW per offset), ip
proc combparse {t} {
    set r [dict create dl {} cin "" en "" st {} ip {} d0 "" d0load ""]
    foreach l [regexp -all -inline -line {^load .*$} $t] {
        regexp {load (\S+) pF: rise (\S+) ns fall (\S+) ns; energy/cycle (\S+) pJ; cin (\S+) pF} $l -> ld ri f e ci
        dict lappend r dl "$ri / $f"
        if {[dict get $r cin] eq ""} {
            dict set r cin [format %.2f [expr {$ci*1000}]]; dict set r en [format %.1f [expr {$e*1000}]]
            dict set r d0 [expr {($ri+$f)/2.0}]; dict set r d0load $ld
        }
    }
    foreach l [regexp -all -inline -line {^offset .*$} $t] {
        regexp {offset (\S+) V: I\(VPWR\) (\S+) pA .* standby (\S+) pW} $l -> off i st
        dict lappend r st $st
        if {$off in {0.0 0.3}} { dict lappend r ip $i }
    }
    return $r
}
