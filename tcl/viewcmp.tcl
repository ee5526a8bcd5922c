# viewcmp.tcl -- compare a regenerated view with the committed one.
# Equality: the same text token for token.  LEF numbers are equal when they
# round to the same 0.0005 um (below).  Liberty numbers count as equal
# when they differ by at most 0.5% of the larger or 1e-5 absolute -- so noise
# in the last printed digit (4-5 significant digits from ngspice) is not a
# difference, and any real change of a value, a pin or a table is.  Internal
# power tables (rise_power/fall_power) are a supply energy less C*VDD^2, a
# difference of near numbers that moves ~0.6% between rebuilds: 2% there.
# Leakage values (nW) are 1e-4..1e-2 on most cells: the 1e-5 floor would pass
# a 5 % change of them, so only the relative 0.5 % applies (floor 1e-9).
# Setup/hold tables and minimum pulse widths come from a bisection whose
# result is the smallest passing value simulated: two runs land within one
# bisection step of the same threshold, so they may differ by up to that
# step (5 ps, char/liberty_seq.tcl): 0.005 ns there.
# Comment blocks /* */ are compared too.  With -cell, only that cell's group
# of each Liberty file is compared (the committed library against the cell's
# regenerated group, build/char/<cell>/<corner>.lib).  Nothing compared (an
# empty file, a missing cell group) is a failure.
# The tolerances are SPEC.md 5.5 and 5.6 (spec/limits.txt: lef.coord_tol,
# lib.rel_tol, lib.abs_floor, lib.power_rel_tol, lib.leakage_rel_tol,
# lib.bisect_tol).
# usage: tclsh viewcmp.tcl ?-cell name? new committed
source [file join [file dirname [info script]] spec.tcl]
foreach k {lef.coord_tol lib.rel_tol lib.abs_floor lib.power_rel_tol lib.leakage_rel_tol lib.bisect_tol} {
    set tol($k) [spec::value $k]
}
# the base of a relative difference between two numbers: the larger
# magnitude of the two, whichever side is the committed one
proc relbase {x y} { return [expr {max(abs($x),abs($y))}] }
set cell ""
if {[lindex $argv 0] eq "-cell"} { set argv [lassign $argv - cell] }
lassign $argv a b
foreach x [list $a $b] { if {![file exists $x]} { puts "missing $x"; exit 1 } }
proc toks {file cell} {
    set f [open $file]; set t [read $f]; close $f
    if {$cell ne ""} {
        # the group from the cell line to its closing brace
        set i [string first "cell (\"$cell\") \{" $t]
        if {$i < 0} { puts "$file: no group of cell $cell"; exit 1 }
        set depth 0
        for {set j [string first "\{" $t $i]} {$j < [string length $t]} {incr j} {
            switch -- [string index $t $j] { "\{" { incr depth } "\}" { if {[incr depth -1] == 0} break } }
        }
        set t [string range $t $i $j]
    }
    return [regexp -all -inline {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[A-Za-z_][\w.]*|\S} $t]
}
set ta [toks $a $cell]; set tb [toks $b $cell]
if {[llength $ta] == 0} { puts "$a: nothing to compare"; exit 1 }
if {[llength $ta] != [llength $tb]} {
    puts "$b: [llength $tb] tokens, regenerated [llength $ta]"; exit 1
}
# a LEF is exact: its numbers are database units (DATABASE MICRONS, 1000 or
# 2000 to the micron); two coordinates are equal when they round to the same
# 1/2000 um (half the finest grid of any LEF here), so one 5 nm grid step is
# a difference and a reformatted number is not
set lef [expr {[lindex $ta 0] in {VERSION # NAMESCASESENSITIVE BUSBITCHARS MACRO UNITS}}]
set n 0
set group ""
# where a difference lies, for its message: the cell (Liberty cell group, LEF
# MACRO) and pin it is in
set where {}
foreach x $ta y $tb {
    incr n
    set prev [lrange $ta [expr {$n-4}] [expr {$n-2}]]
    if {$prev eq [list cell ( \"] || [lindex $prev end] eq "MACRO"} { set where [list cell $x] }
    if {$prev eq [list pin ( \"] || [lindex $prev end] eq "PIN"} { dict set where pin $x }
    if {$x eq "OBS"} { dict unset where pin }
    if {$x in {cell_rise cell_fall rise_transition fall_transition rise_power fall_power capacitance value cell_leakage_power area
               rise_constraint fall_constraint min_pulse_width_high min_pulse_width_low RECT SIZE ORIGIN POLYGON}} { set group $x }
    if {$x eq $y} continue
    set why ""
    if {[string is double -strict $x] && [string is double -strict $y]} {
        set d [expr {abs($x-$y)}]
        if {$lef} {
            if {round($x/$tol(lef.coord_tol)) == round($y/$tol(lef.coord_tol))} continue
            set why " ($group; LEF numbers must be equal to $tol(lef.coord_tol) um, [spec::section lef.coord_tol])"
        } else {
            set rel [expr {$group in {rise_power fall_power} ? $tol(lib.power_rel_tol) :
                           $group in {value cell_leakage_power} ? $tol(lib.leakage_rel_tol) : $tol(lib.rel_tol)}]
            # leakage: no absolute floor (1e-9, far under any value)
            set abs [expr {$group in {rise_constraint fall_constraint min_pulse_width_high min_pulse_width_low} ? $tol(lib.bisect_tol) :
                           $group in {value cell_leakage_power} ? 1e-9 : $tol(lib.abs_floor)}]
            set m [relbase $x $y]
            if {$d <= max($rel*$m, $abs)} continue
            set why [format " (%s; %.3g apart, %.3g%% of the larger; limit %g%% or %g)" $group $d [expr {$m > 0 ? 100.0*$d/$m : 0}] [expr {100*$rel}] $abs]
        }
    }
    set in [join [lmap {k v} $where {string cat $k " " $v}] ", "]
    puts "$b: token $n is '$y', regenerated '$x'$why[expr {$in eq "" ? "" : " in $in"}]"; exit 1
}
puts "equal: [llength $ta] tokens compared"
exit 0
