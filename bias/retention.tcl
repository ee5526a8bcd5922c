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
#   tclsh bias/retention.tcl gate <root> <corner> <dut> <out>
#       one DUT (a flop of ours or the kit's sdfxtp_1), retention.samples
#       samples per state, at its sleep point (sleep.<corner>, the kit's
#       ksleep.<corner>: VPWR_sleep, VNB, VPB) less retention.margin, at zero
#       bias and at the sleep bias; <out>: a line per state and bias
#   tclsh bias/retention.tcl judge <root> <corner> <dir>
#       check retention_<corner>: every DUT's <dir>/<dut>.txt, every sample
#       held; the last line printed is the verdict
#   tclsh bias/retention.tcl drv <root> <corner> <dut> <out>
#       the retention voltage of every sample (the lowest supply of the grid
#       retention.step at and above which it holds), zero and sleep bias
#       (`make retention`)
#   tclsh bias/retention.tcl report <root> - <out> <drv files> -- <sources>
#       reports/retention.txt (`make retention`; check retention_report)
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
        # special_nfet_01v8 (the kit's cells): its mismatch sits on its
        # model card's vth0, not on delvto: read as sigma 0, not varied
        if {![regexp {^sky130_fd_pr__(nfet_01v8|pfet_01v8_hvt|special_nfet_01v8)$} $m]} { error "$sub: [lindex $tk 0] is a $m: no mismatch model known here" }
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
    set vals {}
    foreach {k f} {0 {a} 1 {a+b/c}} {
        set d "* oxbiasscan: the kit's mismatch sigma of every device, [dict get $c lib]_mm (bias/retention.tcl)\n"
        append d ".func agauss(a,b,c) {$f}\n[oxb::model_lines [dict get $c lib]_mm]"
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
        # a killed, failing or silent ngspice stops here, by name (char/ngrun.tcl)
        set t [oxb::ngrun $f $work/sigma$k.log]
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

# Run a session whose ops may fail: an op that does not converge from the
# state (optran off: oxb::leak::op_options strict) is an outcome here (the state is
# not held), not a broken run.  ngspice's words for that on stderr are
# allowed; any other error fails the run.  Returns oxb::leak::read_ops' dict.
proc oxb::ret::ngrun {deck log} {
    # a killed ngspice, or one that exited non-zero, stops here by name, deck
    # and signal or status (oxb::ngrun_exit, char/ngrun.tcl)
    oxb::ngrun_exit $deck $log
    set e [oxb::ngrun_text $log.err]
    set opfail {^(op simulation\(s\) aborted|doAnalyses: (Too many iterations without convergence|Timestep too small.*|impossible error.*)|Error: The operating point could not be simulated successfully\.|\s*Any of the following steps may fail\.!|Warning from checkvalid: vector \S+ is not available or has zero length\.)$}
    set bad {}
    foreach l [split $e \n] {
        if {[regexp $opfail $l]} continue
        if {[regexp {(?i)error|abort|singular|convergence|not available|not found|unknown|transient op} $l]} { lappend bad $l }
    }
    if {[llength $bad]} { error "ngspice failed ([file tail $deck]): [lindex $bad 0] (see $log.err)" }
    return [oxb::leak::read_ops $log]
}

# One ngspice session for one DUT at corner.  reqs: a list of requests
# {sample state vpwr vnb vpb} (sample 0: the nominal devices).  One circuit
# per supply and state: the DUT's copy holding the state, its .nodeset
# values at that supply (a 0 net at VGND, not below it), loaded in turn;
# within it, for each sample, the draws set by `alter`, then an op per point.
# Returns a dict "sample state vpwr vnb vpb" -> {held why}.
#
# An op that does not converge from the state is solved again: from the
# state's .nodeset values at 0.9 of the supply (its 0 nets a tenth of the
# supply above VGND), then with gmin 1e-15 S instead of 1e-18 (0.5 fA at
# 0.5 V beside off currents of 0.1 pA and up: a node that only femtoamperes
# define can keep Newton cycling).  Seen: a sample held at 0.5 and 0.6 V
# with no convergence at 0.55 V from the rails, held from the nudged start;
# another held from 0.3 to 0.8 V but at 0.45 V, where only the larger gmin
# converged.  What converges from no start is not held.
proc oxb::ret::run {corner dut sig nsamp seed work reqs} {
    set r {}
    set todo $reqs
    foreach {scale gmin sub} {1.0 1e-18 {} 0.9 1e-18 again 1.0 1e-15 gmin} {
        if {![llength $todo]} break
        set x [oxb::ret::pass $corner $dut $sig $nsamp $seed [file join $work {*}$sub] $todo $scale $gmin]
        set todo {}
        dict for {q v} $x {
            if {[lindex $v 1] in {{no op} {no convergence from the state}} || [string match "no value of *" [lindex $v 1]]} {
                lappend todo $q
                lset v 1 "[lindex $v 1] (from every start)"
            }
            dict set r $q $v
        }
    }
    return $r
}
# one session: the requests' circuits with .nodeset values at scale x the
# supply
proc oxb::ret::pass {corner dut sig nsamp seed work reqs scale gmin} {
    set devs [oxb::ret::devices [dict get $dut file] [dict get $dut sub]]
    if {[llength $devs] != [llength $sig]} { error "[dict get $dut dut]: [llength $devs] devices, [llength $sig] sigmas" }
    variable inputs
    set holds [oxb::leak::hold_levels $::oxb::leak::root]
    set draws {}
    foreach q {0 1} { dict set draws $q [oxb::ret::normals [oxb::ret::seed $seed [dict get $dut dut] $q] [expr {$nsamp*[llength $sig]}]] }
    # requests by circuit (supply, state), then by sample
    set groups {}
    foreach r $reqs {
        lassign $r i q v vnb vpb
        if {$i < 0 || $i > $nsamp} { error "sample $i is not one of 0..$nsamp" }
        dict lappend groups [list [format %.6g $v] $q] $r
    }
    file mkdir $work
    set name [dict get $dut dut]
    set sd "* oxbiasscan retention of $name at $corner (bias/retention.tcl): one circuit per supply and state\n"
    append sd [oxb::control] "set numdgt=8\n"
    set k 0; set index {}; set copies {}; set g 0
    foreach key [lsort -index 0 -real [dict keys $groups]] {
        lassign $key v q
        set d [oxb::lean_header $corner [dict get $dut file]]
        set n [regsub "VPWR VPWR 0 \[^\n\]*\nVGND VGND 0 0\nVNB VNB 0 0\nVPB VPB 0 \[^\n\]*\nVSUBS VSUBS 0 0\n" $d \
            "* node 0 is VPWR; every other rail relative to it\nVGR gndr 0 [expr {-$v}]\nVNBR nbr 0 [expr {-$v}]\nVPBR pbr 0 0\nVSUBS VSUBS gndr 0\nVLV0 lv0 gndr 0\nVLV1 lv1 0 0\n" d]
        if {$n != 1} { error "oxb::deck_header no longer ends with the sources this bench replaces" }
        set cp [oxb::leak::copy $dut $q m$q [expr {$scale*$v}] $holds [dict create inputs $inputs rails {gnd gndr nb nbr pb pbr}]]
        append d [dict get $cp deck] ".end\n"
        set f $work/${name}_c$g.spice
        set h [open $f w]; puts -nonewline $h $d; close $h
        append sd "source $f\n[oxb::leak::op_options 1]option klu gmin=$gmin\n"
        set bys {}
        foreach r [dict get $groups $key] { dict lappend bys [lindex $r 0] $r }
        foreach i [lsort -integer [dict keys $bys]] {
            foreach dv $devs x [oxb::ret::sample $sig [dict get $draws $q] $i] {
                append sd "alter [oxb::ret::param xm$q $dv] = [format %.6g $x]\n"
            }
            foreach r [dict get $bys $i] {
                lassign $r - - - vnb vpb
                append sd "echo @op $k\n" [format "alter VGR dc = %.6g\nalter VNBR dc = %.6g\nalter VPBR dc = %.6g\nop\n" [expr {-$v}] [expr {$vnb - $v}] [expr {$vpb - $v}]]
                foreach ch [dict get $cp checks] { append sd "print v([lindex $ch 1])\n" }
                append sd "destroy all\n"
                lappend index [list $k $r $cp]
                incr k
            }
        }
        append sd "remcirc\n"
        incr g
    }
    # (quit: with no circuit left, ngspice -b would end by saying the netlist
    # is empty when the last op failed)
    append sd "quit 0\n.endc\n.end\n"
    set f $work/$name.spice
    set h [open $f w]; puts -nonewline $h $sd; close $h
    set vals [oxb::ret::ngrun $f $work/$name.log]
    set hi [spec::value func.high_level]; set lo [spec::value func.low_level]
    set out {}
    foreach x $index {
        lassign $x k r cp
        set v [lindex $r 2]
        set held 1; set why ""
        if {![dict exists $vals $k]} { set held 0; set why "no op" } elseif {[dict exists $vals $k fallback]} { set held 0; set why "no convergence from the state" } else {
            foreach ch [dict get $cp checks] {
                lassign $ch net node lv
                set nn "v([string tolower $node])"
                if {![dict exists $vals $k $nn]} { set held 0; set why "no value of $net"; break }
                set y [expr {[dict get $vals $k $nn] + $v}]
                if {($lv && $y < $hi*$v) || (!$lv && $y > $lo*$v)} { set held 0; set why [format "%s at %.3g V" $net $y]; break }
            }
        }
        dict set out $r [list $held $why]
    }
    return $out
}

# ---------------------------------------------------------------- the points
# a sleep point (spec value sleep.<corner> or ksleep.<corner>):
# dict v vnb vpb (V above VGND)
proc oxb::ret::point {id} {
    set l [split [spec::value $id] ,]
    if {[llength $l] != 3 || [llength [lmap x $l {expr {[string is double -strict $x] ? 1 : [continue]}}]] != 3} {
        error "$id is '[spec::value $id]': not VPWR_sleep,VNB,VPB"
    }
    lassign $l v vnb vpb
    if {$v <= 0 || $vnb > 0 || $vpb < $v} { error "$id: VPWR_sleep $v V, VNB $vnb V, VPB $vpb V is no reverse-bias sleep point" }
    return [dict create v $v vnb $vnb vpb $vpb]
}
# the two biases of a DUT at supply v: zero, and the sleep point's (VNB
# as it is, VPB the same distance above the supply)
proc oxb::ret::biases {pt v} {
    return [list zero [list 0.0 $v] sleep [list [dict get $pt vnb] [expr {round(($v + [dict get $pt vpb] - [dict get $pt v])*1e6)/1e6}]]]
}
# the DUTs: every flop of ours (oxb_pex) and the kit's sdfxtp_1 (kit_pex),
# each with the id of its sleep point
proc oxb::ret::duts {root work corner {only ""}} {
    set out {}
    foreach d [oxb::leak::duts $root $work flops] {
        if {[dict get $d model] eq "kit_pex" && [dict get $d dut] ne "sky130_fd_sc_hd__sdfxtp_1"} continue
        if {$only ne "" && [dict get $d dut] ni $only} continue
        dict set d point [expr {[dict get $d model] eq "kit_pex" ? "ksleep.$corner" : "sleep.$corner"}]
        lappend out $d
    }
    if {$only ne "" && [llength $out] != [llength $only]} { error "unknown DUT among '$only' (flops of ours and sky130_fd_sc_hd__sdfxtp_1)" }
    return $out
}

# The retention voltage of every sample, state and bias of dut: the lowest
# point of the retention.step grid at and above which it holds, a full pass on
# the coarse grid (vmin .. vmax), then retention.step points above its
# highest coarse failure.  Returns a dict "state bias" -> list (sample 0..n)
# of {drv flag}: flag "" , "<" (held at vmin: drv is at most vmin) or ">"
# (not held at vmax).
proc oxb::ret::drv {corner dut sig nsamp seed work pt} {
    variable coarse; variable vmin; variable vmax
    set step [spec::value retention.step]
    set nf [expr {int(round($coarse/$step))}]
    if {abs($nf*$step - $coarse) > 1e-9} { error "retention.step $step V does not divide the coarse step $coarse V" }
    set grid {}
    for {set v $vmin} {$v <= $vmax + 1e-9} {set v [expr {$v + $coarse}]} { lappend grid [expr {round($v*1000)/1000.0}] }
    set reqs {}
    for {set i 0} {$i <= $nsamp} {incr i} {
        foreach q {0 1} { foreach v $grid { foreach {b bv} [oxb::ret::biases $pt $v] { lappend reqs [list $i $q $v {*}$bv] } } }
    }
    set r1 [oxb::ret::run $corner $dut $sig $nsamp $seed $work/coarse $reqs]
    # the highest coarse failure of each sample/state/bias
    set hf {}
    set reqs {}
    for {set i 0} {$i <= $nsamp} {incr i} {
        foreach q {0 1} {
            foreach b {zero sleep} {
                set f ""
                foreach v $grid {
                    set bv [dict get [oxb::ret::biases $pt $v] $b]
                    if {![lindex [dict get $r1 [list $i $q $v {*}$bv]] 0]} { set f $v }
                }
                dict set hf "$i $q $b" $f
                if {$f eq "" || $f >= [lindex $grid end] - 1e-9} continue
                for {set k 1} {$k < $nf} {incr k} {
                    set v [expr {round(($f + $k*$step)*1000)/1000.0}]
                    lappend reqs [list $i $q $v {*}[dict get [oxb::ret::biases $pt $v] $b]]
                }
            }
        }
    }
    set r2 [expr {[llength $reqs] ? [oxb::ret::run $corner $dut $sig $nsamp $seed $work/fine $reqs] : {}}]
    set out {}
    for {set i 0} {$i <= $nsamp} {incr i} {
        foreach q {0 1} {
            foreach b {zero sleep} {
                set f [dict get $hf "$i $q $b"]
                if {$f eq ""} { dict lappend out "$q $b" [list [lindex $grid 0] <]; continue }
                if {$f >= [lindex $grid end] - 1e-9} { dict lappend out "$q $b" [list [lindex $grid end] >]; continue }
                set d [expr {$f + $coarse}]
                for {set k 1} {$k < $nf} {incr k} {
                    set v [expr {round(($f + $k*$step)*1000)/1000.0}]
                    if {![lindex [dict get $r2 [list $i $q $v {*}[dict get [oxb::ret::biases $pt $v] $b]]] 0]} { set d [expr {$v + $step}] }
                }
                dict lappend out "$q $b" [list [expr {round($d*1000)/1000.0}] ""]
            }
        }
    }
    return $out
}
# the worst (highest) retention voltage of a list of {drv flag}: {drv flag
# index}; a ">" (not held at the top of the grid) is worse than any number
proc oxb::ret::worst {l} {
    set best ""; set i 0
    foreach x $l {
        lassign $x d f
        set key [expr {$f eq ">" ? 1e9 : $d}]
        if {$best eq "" || $key > [lindex $best 3]} { set best [list $d $f $i $key] }
        incr i
    }
    return [lrange $best 0 2]
}

# ---------------------------------------------------------------- files
# a drv file: dict "state bias" -> list of {drv flag}, and dut, model, corner
proc oxb::ret::read_drv {file} {
    set h [open $file]; set t [read $h]; close $h
    set out [dict create]
    foreach l [split $t \n] {
        if {![string match "drv *" $l]} continue
        if {[catch {dict create {*}[lrange $l 1 end]} r] || [llength [lmap k {dut state bias samples} {expr {[dict exists $r $k] ? [continue] : $k}}]]} { error "$file: not a drv line: [string range $l 0 80]" }
        foreach k {dut model corner} { dict set out $k [dict get $r $k] }
        dict set out data "[dict get $r state] [dict get $r bias]" [dict get $r samples]
    }
    if {![dict exists $out data]} { error "$file holds no drv line" }
    return $out
}

# the gate of one DUT at corner: every sample, state and bias at its sleep
# supply less retention.margin; returns the lines of its result file
proc oxb::ret::gate {root corner dut work} {
    set n [spec::value retention.samples]
    set seed [spec::value retention.seed]
    set margin [spec::value retention.margin]
    set sig [dict get [oxb::ret::sigmas $corner [list $dut] $work] [dict get $dut dut]]
    set pt [oxb::ret::point [dict get $dut point]]
    set v [expr {round(([dict get $pt v] - $margin)*1e6)/1e6}]
    set reqs {}
    for {set i 1} {$i <= $n} {incr i} { foreach q {0 1} { foreach {b bv} [oxb::ret::biases $pt $v] { lappend reqs [list $i $q $v {*}$bv] } } }
    set r [oxb::ret::run $corner $dut $sig $n $seed $work $reqs]
    set lines {}
    foreach q {0 1} {
        foreach {b bv} [oxb::ret::biases $pt $v] {
            set lost {}
            for {set i 1} {$i <= $n} {incr i} {
                lassign [dict get $r [list $i $q $v {*}$bv]] held why
                if {!$held} { lappend lost "$i ($why)" }
            }
            lappend lines [list gate dut [dict get $dut dut] model [dict get $dut model] corner $corner point [dict get $dut point] \
                state $q bias $b vpwr $v vnb [lindex $bv 0] vpb [lindex $bv 1] samples $n lost [llength $lost] first [lrange $lost 0 4]]
        }
    }
    return $lines
}
# The judge of a corner: the result files of every DUT (files: dut -> file);
# every DUT, state and bias judged on retention.samples samples at the
# supply its point gives now.  Returns {PASS|FAIL lines}, the last line the
# verdict's reason.
proc oxb::ret::judge {corner files} {
    set n [spec::value retention.samples]
    set margin [spec::value retention.margin]
    set out {}; set fails {}; set judged 0
    dict for {d f} $files {
        if {![file exists $f]} {
            # the run's own last words (its FAIL line: a dead ngspice named)
            set why ""
            set lg [file rootname $f].log
            if {[file exists $lg]} { set h [open $lg]; set why [lindex [split [string trim [read $h]] \n] end]; close $h }
            lappend fails "$d: no result ([file tail $f]: its run failed[expr {$why ne "" ? ": $why" : ", see its .log"}])"
            continue
        }
        set h [open $f]; set t [read $h]; close $h
        set got 0
        foreach l [split $t \n] {
            if {[lindex $l 0] ne "gate"} continue
            if {[catch {dict create {*}[lrange $l 1 end]} r] || [llength [lmap k {dut state bias vpwr samples lost point} {expr {[dict exists $r $k] ? [continue] : $k}}]]} { lappend fails "$d: unreadable line in [file tail $f]"; continue }
            set want [expr {round(([dict get [oxb::ret::point [dict get $r point]] v] - $margin)*1e6)/1e6}]
            if {abs([dict get $r vpwr] - $want) > 1e-9} { lappend fails "$d: judged at VPWR [dict get $r vpwr] V, but [dict get $r point] less retention.margin is $want V (a stale result)"; continue }
            if {[dict get $r samples] != $n} { lappend fails "$d: [dict get $r samples] samples, retention.samples is $n"; continue }
            incr got; incr judged
            set w "$d state [dict get $r state], [dict get $r bias] bias at VPWR [dict get $r vpwr] V ([dict get $r point] less retention.margin $margin V)"
            lappend out "$w: [dict get $r lost] of $n samples lost"
            if {[dict get $r lost] > 0} { lappend fails "$w: [dict get $r lost] of $n samples lost, first [lindex [dict get $r first] 0]" }
        }
        if {$got != 4} { lappend fails "$d: [expr {$got}] state/bias sets in [file tail $f], 4 expected" }
    }
    if {![dict size $files] || !$judged} { return [list FAIL [concat $out [list "retention at $corner: nothing judged"]]] }
    if {[llength $fails]} {
        return [list FAIL [concat $out $fails [list "retention at $corner (SPEC.md 8.7): [llength $fails] of [dict size $files] DUTs' sets fail; first: [lindex $fails 0]"]]]
    }
    return [list PASS [concat $out [list "retention at $corner (SPEC.md 8.7): [dict size $files] flops ([join [dict keys $files] {, }]) x 2 states x 2 biases x $n samples, every sample held at its sleep supply less retention.margin ($margin V)"]]]
}

# ---------------------------------------------------------------- report
# quantile q (0..1) of a sorted list of numbers (nearest rank)
proc oxb::ret::quantile {sorted q} {
    set n [llength $sorted]
    set k [expr {max(0, min($n - 1, int(ceil($q*$n)) - 1))}]
    return [lindex $sorted $k]
}
# reports/retention.txt from the drv files (files: list), with the sources'
# hash in its first line
proc oxb::ret::report {root files srcs} {
    uplevel #0 [list source $root/tcl/srchash.tcl]
    set o "[srchash::line $root $srcs]\n"
    append o "# Retention voltage over local mismatch (SPEC.md 8.7)\n\n"
    append o "Made by `make retention` (bias/retention.tcl drv, then report); check `retention_report` fails when its sources change.\n"
    append o "[spec::value retention.samples] samples per flop, corner and stored state (seed [spec::value retention.seed]); the retention voltage of a sample: the lowest point\n"
    append o "of the [spec::value retention.step] V grid at and above which it holds (clock stopped low, SCE 0, DE 0, RESET_B 1, D and SCD at the\n"
    append o "complement of the bit).  Zero bias: VNB 0, VPB = VPWR; sleep bias: VNB and VPB - VPWR of the corner's sleep point\n"
    append o "(sleep.<corner>; the kit: ksleep.<corner>).  Kit `sdfxtp_1`: its layout extracted by the same flow; its four\n"
    append o "special_nfet_01v8 carry their mismatch on the model card, not varied here (its spread is understated: in its favour).\n"
    append o "A < marks a value at the grid's lowest point (held there), > a sample not held at its highest.\n\n"
    append o "| DUT | corner | state | bias | worst | worst sample | nominal | median | 90 % | 99 % | samples at or below 0.1 / 0.2 / 0.3 / 0.4 / 0.5 V |\n"
    append o "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach f $files {
        set d [oxb::ret::read_drv $f]
        foreach k [lsort [dict keys [dict get $d data]]] {
            lassign $k q b
            set l [dict get $d data $k]
            set draws [lrange $l 1 end]
            lassign [oxb::ret::worst $draws] w wf wi
            set s [lsort -real [lmap x $draws {expr {[lindex $x 1] eq ">" ? 1e9 : [lindex $x 0]}}]]
            set fmt {{v} {expr {$v >= 1e9 ? ">" : [format %.2f $v]}}}
            set hist [lmap t {0.1 0.2 0.3 0.4 0.5} {llength [lmap x $s {expr {$x <= $t + 1e-9 ? 1 : [continue]}}]}]
            append o "| `[dict get $d dut]` | [dict get $d corner] | $q | $b | [format %.2f $w]$wf | [expr {$wi + 1}] | [format %.2f [lindex $l 0 0]][lindex $l 0 1] | [apply $fmt [oxb::ret::quantile $s 0.5]] | [apply $fmt [oxb::ret::quantile $s 0.9]] | [apply $fmt [oxb::ret::quantile $s 0.99]] | [join $hist { / }] |\n"
        }
    }
    return $o
}

# ---------------------------------------------------------------- main
proc oxb::ret::main {argv} {
    lassign $argv mode root corner
    set root [file normalize $root]
    set ::oxb::leak::root $root
    foreach f {char/corners.tcl char/spice.tcl bias/wells.tcl} { uplevel #0 [list source $root/$f] }
    switch -- $mode {
        gate {
            # tclsh bias/retention.tcl gate <root> <corner> <dut> <out>
            lassign [lrange $argv 3 end] dutname out
            set work [file normalize [file rootname $out]]
            file mkdir $work
            set dut [lindex [oxb::ret::duts $root $work $corner $dutname] 0]
            set lines [oxb::ret::gate $root $corner $dut $work]
            set h [open $out.tmp w]; puts $h [join $lines \n]; close $h
            file rename -force $out.tmp $out
            puts "done: $dutname at $corner, [llength $lines] state/bias sets"
            return 0
        }
        judge {
            # tclsh bias/retention.tcl judge <root> <corner> <dir>
            set dir [lindex $argv 3]
            set work [file normalize $dir/judge]
            set files {}
            foreach d [oxb::ret::duts $root $work $corner] { dict set files [dict get $d dut] $dir/[dict get $d dut].txt }
            lassign [oxb::ret::judge $corner $files] v lines
            foreach l [lrange $lines 0 end-1] { puts $l }
            puts "$v [lindex $lines end]"
            return [expr {$v eq "PASS" ? 0 : 1}]
        }
        drv {
            # tclsh bias/retention.tcl drv <root> <corner> <dut> <out>
            lassign [lrange $argv 3 end] dutname out
            set n [spec::value retention.samples]
            set seed [spec::value retention.seed]
            set work [file normalize [file rootname $out]]
            file mkdir $work
            set duts [oxb::ret::duts $root $work $corner $dutname]
            set dut [lindex $duts 0]
            set sig [dict get [oxb::ret::sigmas $corner $duts $work] $dutname]
            set pt [oxb::ret::point [dict get $dut point]]
            set r [oxb::ret::drv $corner $dut $sig $n $seed $work $pt]
            set t "# retention voltage (bias/retention.tcl drv; SPEC.md 8.7) of $dutname at $corner: sample 0 the nominal devices, 1..$n mismatch draws (seed $seed);\n"
            append t "# per state and bias (zero; sleep: VNB [dict get $pt vnb] V, VPB - VPWR [expr {[dict get $pt vpb] - [dict get $pt v]}] V of [dict get $dut point]): {drv flag}, flag < held at the grid's lowest point, > not held at its highest\n"
            foreach k [lsort [dict keys $r]] {
                lassign $k q b
                set w [oxb::ret::worst [lrange [dict get $r $k] 1 end]]
                append t "drv dut $dutname model [dict get $dut model] corner $corner state $q bias $b worst [lindex $w 0][lindex $w 1] samples [list [dict get $r $k]]\n"
            }
            set h [open $out.tmp w]; puts -nonewline $h $t; close $h
            file rename -force $out.tmp $out
            puts "PASS retention voltage of $dutname at $corner: [expr {$n+1}] samples x 2 states x 2 biases"
            return 0
        }
        report {
            # tclsh bias/retention.tcl report <root> - <out> <drv files...> -- <sources...>
            set out [lindex $argv 3]
            set rest [lrange $argv 4 end]
            set k [lsearch -exact $rest --]
            if {$k < 0} { error "report: no -- before the sources" }
            set o [oxb::ret::report $root [lrange $rest 0 $k-1] [lrange $rest $k+1 end]]
            set h [open $out.tmp w]; puts -nonewline $h $o; close $h
            file rename -force $out.tmp $out
            puts "PASS $out written from [expr {$k}] retention files"
            return 0
        }
        default { puts "usage: tclsh bias/retention.tcl gate|judge|drv|report <root> <corner> ..."; return 2 }
    }
}
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {oxb::ret::main $argv} st]} { puts "FAIL [lindex $argv 0] [lindex $argv 2]: $st"; exit 1 }
    exit $st
}
