# retention.tcl -- data retention over local mismatch (SPEC.md 8.7): does a
# flop, clock stopped, keep its bit at a reduced supply?
#
# Mismatch.  The kit's mismatch sections (tt_mm, ss_mm, ff_mm of
# libs.tech/combined/sky130.lib.spice) give every nfet_01v8 and pfet_01v8_hvt
# a threshold shift `delvto` = nominal + sigma x AGAUSS(0,1,1), sigma from
# the device's W and L (models_fet.spice).  Drawing those per instance takes
# one parse of the netlist per sample, and ngspice's expansion grows with the
# square of the instances (40 flop copies in one deck: 30 s), so instead:
#   1. the kit's own sigma of every device: the DUT loaded with the corner's
#      _mm section twice, AGAUSS redefined (`.func`) to return its mean, then
#      its mean plus one deviation; delvto read back (oxb::ret::sigmas);
#   2. the samples: standard normal draws of our own (Tcl's generator, fixed
#      seed retention.seed, per DUT and state), delvto = nominal + sigma x g,
#      set on the loaded DUT with `alter` before its operating points.
# delvto is linear in the draw (checked: tests/retention_unit.tcl), so the
# samples follow the kit's mismatch model exactly; the draws are ours.
#
# Conditions: clock stopped low, inputs at their isolation levels with the
# data inputs at the complement of the held bit (D, SCD: the master latch
# then holds the other value and the off slave-input gate has the whole
# supply across it, the worse of the two senses); SCE 0, DE 0, RESET_B 1.
# One operating point per sample, state and supply point, started from
# .nodeset values of the state (bias/leak.tcl): the state is held when Q and
# the latch nets read back on their sides (func.high_level/low_level of
# SPEC.md 5.4); an op that does not converge from there holds nothing.
# Well diodes (bias/wells.tcl) hang on the bias sources.
#
#   tclsh bias/retention.tcl gate <root> <corner> <out>
#       every flop of ours, retention.samples samples per state, at the
#       corner's sleep point (sleep.<corner>: VPWR_sleep, VNB, VPB) less
#       retention.margin, at zero bias and at the sleep bias: every sample
#       must hold (check retention_<corner>).  Writes <out> (one line per
#       DUT, state and bias) and prints PASS/FAIL.
#   tclsh bias/retention.tcl drv <root> <corner> <out> [dut ...]
#       the retention voltage of every sample (the lowest supply of the grid
#       retention.step at which it holds), every flop of ours and the kit's
#       sdfxtp_1, zero and sleep bias (`make retention`, reports/sleep.md)
namespace eval oxb::ret {
    # the isolation levels of SPEC.md 8.7: pattern -> level (q: the held bit,
    # nq: its complement)
    variable inputs {{^CLK$} 0 {^SCE$} 0 {^(DE|WE)$} 0 {^(RESET_B|SET_B)$} 1 {^(D[0-9]*|SCD|SI)$} nq {^RET$} 0}
    # the supply grid of the drv search: a coarse pass, then the step inside
    # each sample's bracket
    variable coarse 0.05
    variable vmin   0.05
    variable vmax   0.60
}
source [file join [file dirname [file normalize [info script]]] leak.tcl]

# the transistors of subcircuit sub in file: list of {name model} in order
proc oxb::ret::devices {file sub} {
    set h [open $file]; set t [read $h]; close $h
    regsub -all {\n\+} $t " " t
    set in 0; set out {}
    foreach l [split $t \n] {
        if {!$in} { if {[regexp -nocase "^\\.subckt\\s+[string map {. \\.} $sub]\\s" $l]} { set in 1 }; continue }
        if {[regexp -nocase {^\.ends} $l]} break
        set tk [regexp -all -inline {\S+} $l]
        if {[string toupper [string index $l 0]] ne "X"} continue
        set m [lindex $tk 5]
        if {![regexp {^sky130_fd_pr__(nfet_01v8|pfet_01v8_hvt|pfet_01v8|nfet_01v8_lvt)$} $m]} { error "$sub: [lindex $tk 0] is a $m: no mismatch model known here" }
        lappend out [list [string tolower [lindex $tk 0]] $m]
    }
    if {![llength $out]} { error "no transistor in $sub ($file)" }
    return $out
}
# the ngspice name of a device's delvto in instance inst
proc oxb::ret::param {inst dev} {
    lassign $dev n m
    return "@m.$inst.$n.m$m\[delvto\]"
}

# The kit's nominal delvto and sigma of every device of every DUT at corner
# (its _mm section): dict dut -> list of {nominal sigma}, in device order.
# Two sessions: AGAUSS(a,b,c) := a, then a + b/c (one deviation).
proc oxb::ret::sigmas {corner duts work} {
    set c [oxb::corner $corner]
    set lib $::env(PDK_ROOT)/$::env(PDK)/libs.tech/combined/sky130.lib.spice
    set vals {}
    foreach {k f} {0 {a} 1 {a+b/c}} {
        set d "* oxbiasscan: the kit's mismatch sigma of every device, [dict get $c lib]_mm (bias/retention.tcl)\n"
        append d ".func agauss(a,b,c) {$f}\n.lib $lib [dict get $c lib]_mm\n"
        foreach f [lsort -unique [lmap dut $duts {dict get $dut file}]] { append d ".include $f\n" }
        set pr ""
        set i 0
        foreach dut $duts {
            set pins [dict get [oxb::leak::netlist [dict get $dut file] [dict get $dut sub]] pins]
            append d "Xs$i [lmap p $pins {string cat s${i}_ $p}] [dict get $dut sub]\n"
            foreach dv [oxb::ret::devices [dict get $dut file] [dict get $dut sub]] { append pr "print [oxb::ret::param xs$i $dv]\n" }
            incr i
        }
        # a source so that the deck is a circuit (nothing is solved)
        append d "Vs0 s_vs 0 0\nRs0 s_vs 0 1\n[oxb::control]${pr}quit 0\n.endc\n.end\n"
        set f $work/sigma$k.spice
        set h [open $f w]; puts -nonewline $h $d; close $h
        if {[catch {oxb::ngspice $f $work/sigma$k.log} e]} { error "ngspice failed on $f: [lindex [split $e \n] 0] (see $work/sigma$k.log.err)" }
        set h [open $work/sigma$k.log]; set t [read $h]; close $h
        foreach l [split $t \n] { if {[regexp {^(@\S+) = (\S+)$} $l -> n v]} { dict set vals $k [string tolower $n] $v } }
    }
    set out {}
    set i 0
    foreach dut $duts {
        set l {}
        foreach dv [oxb::ret::devices [dict get $dut file] [dict get $dut sub]] {
            set n [string tolower [oxb::ret::param xs$i $dv]]
            foreach k {0 1} { if {![dict exists $vals $k $n]} { error "no delvto of $n in $work/sigma$k.log" } }
            set v0 [dict get $vals 0 $n]; set v1 [dict get $vals 1 $n]
            lappend l [list $v0 [expr {$v1 - $v0}]]
        }
        dict set out [dict get $dut dut] $l
        incr i
    }
    return $out
}

# a fixed seed per DUT and state: retention.seed and the name
proc oxb::ret::seed {base dut q} {
    set h 0
    foreach ch [split "$dut/$q" ""] { set h [expr {($h * 31 + [scan $ch %c]) % 1000003}] }
    return [expr {($base * 1000003 + $h) % 2147483646 + 1}]
}
# n standard normal draws (Box-Muller on Tcl's generator, seeded)
proc oxb::ret::normals {seed n} {
    expr {srand($seed)}
    set out {}
    while {[llength $out] < $n} {
        set u1 [expr {rand()}]; set u2 [expr {rand()}]
        if {$u1 <= 0} continue
        set r [expr {sqrt(-2.0*log($u1))}]
        lappend out [expr {$r*cos(6.283185307179586*$u2)}] [expr {$r*sin(6.283185307179586*$u2)}]
    }
    return [lrange $out 0 $n-1]
}
# the delvto of every device of sample i (0: the nominal device, no draw):
# list in device order
proc oxb::ret::sample {sig draws i} {
    set n [llength $sig]
    if {$i == 0} { return [lmap s $sig {lindex $s 0}] }
    set g [lrange $draws [expr {($i-1)*$n}] [expr {$i*$n - 1}]]
    return [lmap s $sig x $g {expr {[lindex $s 0] + [lindex $s 1]*$x}}]
}

# One session for one DUT at corner: copies holding 0 and 1 (own draws),
# for every sample its supply points {vpwr vnb vpb}: pts, a dict sample ->
# points (sample 0: the nominal device).  Returns dict "sample state" ->
# list of {vpwr vnb vpb held why}.
proc oxb::ret::run {corner dut sig nsamp seed work pts {vns ""}} {
    set c [oxb::corner $corner]
    set devs [oxb::ret::devices [dict get $dut file] [dict get $dut sub]]
    if {[llength $devs] != [llength $sig]} { error "[dict get $dut dut]: [llength $devs] devices, [llength $sig] sigmas" }
    variable inputs
    set holds [oxb::leak::hold_levels $::oxb::leak::root]
    # nodesets at the scale of the lowest supply asked (a 0 net below VGND
    # by less than that supply: still inside the state's basin)
    if {$vns eq ""} { set vns 0.3 }
    set d [oxb::deck_header $corner [dict get $dut file]]
    set n [regsub "VPWR VPWR 0 \[^\n\]*\nVGND VGND 0 0\nVNB VNB 0 0\nVPB VPB 0 \[^\n\]*\nVSUBS VSUBS 0 0\n" $d \
        "* node 0 is VPWR; every other rail relative to it\nVGR gndr 0 -1\nVNBR nbr 0 -1\nVPBR pbr 0 0\nVSUBS VSUBS gndr 0\nVLV0 lv0 gndr 0\nVLV1 lv1 0 0\n" d]
    if {$n != 1} { error "oxb::deck_header no longer ends with the sources this bench replaces" }
    set copies {}
    foreach q {0 1} {
        set cp [oxb::leak::copy $dut $q m$q $vns $holds [dict create inputs $inputs rails {gnd gndr nb nbr pb pbr}]]
        append d [dict get $cp deck]
        lappend copies $cp
    }
    set draws {}
    foreach q {0 1} { dict set draws $q [oxb::ret::normals [oxb::ret::seed $seed [dict get $dut dut] $q] [expr {$nsamp*[llength $sig]}]] }
    append d [oxb::control] [oxb::leak::op_options]
    set k 0; set index {}
    for {set i 0} {$i <= $nsamp} {incr i} {
        foreach q {0 1} {
            foreach dv $devs v [oxb::ret::sample $sig [dict get $draws $q] $i] {
                append d "alter [oxb::ret::param xm$q $dv] = [format %.6g $v]\n"
            }
        }
        if {![dict exists $pts $i]} continue
        foreach p [dict get $pts $i] {
            lassign $p v vnb vpb
            append d "echo @op $k\n" [format "alter VGR dc = %.6g\nalter VNBR dc = %.6g\nalter VPBR dc = %.6g\nop\n" [expr {-$v}] [expr {$vnb - $v}] [expr {$vpb - $v}]]
            foreach cp $copies { foreach ch [dict get $cp checks] { append d "print v([lindex $ch 1])\n" } }
            append d "destroy all\n"
            lappend index [list $k $i $p]
            incr k
        }
    }
    append d ".endc\n.end\n"
    set f $work/[dict get $dut dut].spice
    set h [open $f w]; puts -nonewline $h $d; close $h
    set vals [oxb::leak::run $f $work/[dict get $dut dut].log]
    set hi [spec::value func.high_level]; set lo [spec::value func.low_level]
    set out {}
    foreach x $index {
        lassign $x k i p
        set v [lindex $p 0]
        foreach q {0 1} cp $copies {
            set held 1; set why ""
            if {![dict exists $vals $k]} { set held 0; set why "no op" } elseif {[dict exists $vals $k fallback]} { set held 0; set why "no convergence" } else {
                foreach ch [dict get $cp checks] {
                    lassign $ch net node lv
                    set nn "v([string tolower $node])"
                    if {![dict exists $vals $k $nn]} { set held 0; set why "no value of $net"; break }
                    set x [expr {[dict get $vals $k $nn] + $v}]
                    if {($lv && $x < $hi*$v) || (!$lv && $x > $lo*$v)} { set held 0; set why [format "%s %.3g V" $net $x]; break }
                }
            }
            dict lappend out "$i $q" [list {*}$p $held $why]
        }
    }
    return $out
}
