# report.tcl -- reports/bias.md: the offset sweep of SPEC.md 8.5, joined from
# its static half (bias/leak.tcl: currents and standby power per DUT, state
# and offset, well diodes included) and its dynamic half (bias/sweep.tcl:
# clock-to-Q and energy per cycle), with the (VNB, VPB) search
# (build/bias/plane_<corner>.txt), a plot of total standby against offset per
# corner (reports/bias_standby_<corner>.svg) and, for each flop of ours, its
# standby power, clock-to-Q and power-delay product over kit sdfxtp_1 and
# edfxtp_1 (kit PEX) at every offset.
#
# The report's first lines name the sources it was made from and their hash;
# `check` recomputes the hash: a report made from other sources is stale
# (check bias_report: the committed report is the one the current sources
# give; `make bias-sweep` makes it again).
#
#   tclsh bias/report.tcl write <root> <build> <out.md> <sources...>
#   tclsh bias/report.tcl check <root> <report.md> <sources...>
set mode [lindex $argv 0]
source [file join [file dirname [file normalize [info script]]] .. tcl spec.tcl]
namespace eval rpt {}
proc rpt::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

source [file join [file dirname [file normalize [info script]]] .. tcl srchash.tcl]
if {$mode eq "check"} {
    lassign $argv - root rep
    lassign [srchash::check $root $rep bias-sweep [lrange $argv 3 end]] v m
    puts "$v: $m"
    exit [expr {$v eq "PASS" ? 0 : 1}]
}
if {$mode ne "write"} { puts stderr "usage: tclsh bias/report.tcl write|check ..."; exit 2 }
lassign $argv - root b out
set files [lrange $argv 4 end]

# ---------------------------------------------------------------- inputs
# lines "key value key value ..." (after the leading dut name) -> dicts
proc rpt::records {f} {
    if {![file exists $f]} { error "missing $f (make bias-sweep builds it)" }
    set recs {}
    foreach l [split [rpt::slurp $f] \n] {
        if {![string match "dut *" $l]} continue
        lappend recs [dict create {*}$l]
    }
    if {![llength $recs]} { error "$f holds no dut line" }
    return $recs
}
set corners [concat [spec::ids corner.*] [spec::ids bcorner.*]]
set corners [lmap c $corners {regsub {^b?corner\.} $c ""}]
set offsets [split [spec::value bias.sweep_offsets] ,]
set clock_hz [expr {[spec::value sweep.clock]*1e6}]
set leak {}; set tran {}; set plane {}
foreach k $corners {
    dict set leak $k [rpt::records $b/bias/leak_$k.txt]
    dict set tran $k [rpt::records $b/bias/sweep_$k.txt]
    set pf $b/bias/plane_$k.txt
    dict set plane $k [expr {[file exists $pf] ? [rpt::slurp $pf] : ""}]
}
# a value from records: the first record matching every key/value of sel
proc rpt::get {recs sel key} {
    foreach r $recs {
        set ok 1
        dict for {k v} $sel {
            if {![dict exists $r $k]} { set ok 0; break }
            set x [dict get $r $k]
            if {[string is double -strict $v] && [string is double -strict $x]} {
                if {abs($x - $v) > 1e-9} { set ok 0; break }
            } elseif {$x ne $v} { set ok 0; break }
        }
        if {$ok} {
            if {![dict exists $r $key]} { error "no $key in the record of $sel" }
            return [dict get $r $key]
        }
    }
    error "no record of [join $sel { }]"
}
# state-mean standby (pW) of one DUT at one offset
proc rpt::standby {recs dut model off} {
    set s 0.0; set n 0
    foreach r $recs {
        if {[dict get $r dut] eq $dut && [dict get $r model] eq $model && abs([dict get $r offset]-$off) < 1e-9} {
            set s [expr {$s + [dict get $r standby_pW]}]; incr n
        }
    }
    if {!$n} { error "no standby of $dut ($model) at $off V" }
    return [expr {$s/$n}]
}
proc rpt::duts {recs model} {
    set l {}
    foreach r $recs { if {[dict get $r model] eq $model} { lappend l [dict get $r dut] } }
    return [lsort -unique $l]
}
proc rpt::f {x} { return [format %.4g $x] }

# ---------------------------------------------------------------- SVG plot
# standby (log axis) against offset, one polyline per series {name {x y ...}}
proc rpt::svg {file title series} {
    set W 640; set H 400; set L 70; set R 190; set T 30; set Bm 50
    set ys {}; set xs {}
    foreach s $series { foreach {x y} [lindex $s 1] { lappend xs $x; if {$y > 0} { lappend ys $y } } }
    set x0 [tcl::mathfunc::min {*}$xs]; set x1 [tcl::mathfunc::max {*}$xs]
    set d0 [expr {int(floor(log10([tcl::mathfunc::min {*}$ys])))}]; set d1 [expr {int(ceil(log10([tcl::mathfunc::max {*}$ys])))}]
    if {$d1 <= $d0} { set d1 [expr {$d0+1}] }
    proc ::rpt::px {x} [list expr "$L + (\$x - $x0)/($x1 - $x0 + 1e-30)*($W - $L - $R)"]
    proc ::rpt::py {y} [list expr "$T + ($d1 - log10(\$y))/($d1 - $d0)*($H - $T - $Bm)"]
    set o "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" font-family=\"sans-serif\" font-size=\"11\">\n"
    append o "<rect width=\"$W\" height=\"$H\" fill=\"white\"/>\n<text x=\"$L\" y=\"18\" font-size=\"13\">$title</text>\n"
    for {set d $d0} {$d <= $d1} {incr d} {
        set y [format %.1f [rpt::py [expr {10.0**$d}]]]
        append o "<line x1=\"$L\" y1=\"$y\" x2=\"[expr {$W-$R}]\" y2=\"$y\" stroke=\"#ddd\"/><text x=\"[expr {$L-5}]\" y=\"$y\" text-anchor=\"end\">1e[expr {int($d)}]</text>\n"
    }
    foreach x [lsort -real -unique $xs] {
        set px [format %.1f [rpt::px $x]]
        append o "<line x1=\"$px\" y1=\"$T\" x2=\"$px\" y2=\"[expr {$H-$Bm}]\" stroke=\"#eee\"/><text x=\"$px\" y=\"[expr {$H-$Bm+15}]\" text-anchor=\"middle\">$x</text>\n"
    }
    append o "<text x=\"[expr {($W-$R+$L)/2}]\" y=\"[expr {$H-12}]\" text-anchor=\"middle\">reverse offset |VAN| = |VAP| (V)</text>\n"
    append o "<text x=\"15\" y=\"[expr {($H)/2}]\" transform=\"rotate(-90 15 [expr {$H/2}])\" text-anchor=\"middle\">total standby power (pW, log)</text>\n"
    set colours {#1f77b4 #ff7f0e #2ca02c #d62728 #9467bd #8c564b #e377c2 #7f7f7f #bcbd22 #17becf #000000 #aa0000}
    set i 0
    foreach s $series {
        lassign $s name pts
        set c [lindex $colours [expr {$i % [llength $colours]}]]
        set dash [expr {[string match *kit* $name] ? " stroke-dasharray=\"5,3\"" : ""}]
        set p {}
        foreach {x y} $pts { if {$y > 0} { lappend p "[format %.1f [rpt::px $x]],[format %.1f [rpt::py $y]]" } }
        append o "<polyline fill=\"none\" stroke=\"$c\" stroke-width=\"1.5\"$dash points=\"[join $p { }]\"/>\n"
        set ly [expr {$T + 14*$i}]
        append o "<line x1=\"[expr {$W-$R+10}]\" y1=\"$ly\" x2=\"[expr {$W-$R+30}]\" y2=\"$ly\" stroke=\"$c\" stroke-width=\"1.5\"$dash/><text x=\"[expr {$W-$R+35}]\" y=\"[expr {$ly+4}]\">$name</text>\n"
        incr i
    }
    append o "</svg>\n"
    set h [open $file.tmp w]; puts -nonewline $h $o; close $h; file rename -force $file.tmp $file
}

# ---------------------------------------------------------------- report
set o "[srchash::line $root $files]\n"
append o "# Body bias: the offset sweep (SPEC.md 8.5)\n\n"
append o "Regenerated by `make bias-sweep` (bias/report.tcl); check `bias_report` fails when the sources it was\n"
append o "made from have changed.  Offsets |VAN| = |VAP| ([join $offsets {, }] V): VNB = -off, VPB = VDD + off\n"
append o "for our cells; the kit cells' VNB is the p-substrate and stays at 0 V (only their VPB moves).  Standby:\n"
append o "clock stopped low, D = Q, the mean of the two stored states; power VDD I(VPWR) + |VNB| I(VNB) + VPB I(VPB),\n"
append o "our cells with the well diodes the extraction lacks (bias/wells.tcl: dnwell to substrate and pwell to\n"
append o "dnwell, sized as a cell in an array).  Clock-to-Q: CLK 50 % to Q 50 %, load [spec::value sweep.load] pF, slew\n"
append o "[spec::value sweep.slew] ns; energy per cycle at [spec::value sweep.clock] MHz, D toggling [spec::value sweep.activity] per clock;\n"
append o "power-delay product PDP = (energy x clock + standby) x mean clock-to-Q.  Ours: Magic PEX (R and C);\n"
append o "kit: its own layout extracted by the same flow (kit PEX) and its SPICE (no junction areas: low when hot).\n\n"
# what the kit's models leave out (SPEC.md 4.5, check kit_models)
append o "What the kit's models leave out (SPEC.md 4.5, check `kit_models`): `sky130_fd_pr__nfet_01v8` has `agidl = 0` in every bin\n"
append o "of every section, `pfet_01v8_hvt` does not.  nfet GIDL, which grows with the drain-to-body voltage that a lower VNB\n"
append o "raises, is absent, so every fall of VPWR leakage or of standby that reverse bias on our nfets (VNB below 0) gives,\n"
append o "and the lowest point of the (VNB, VPB) search where VNB is below 0, is an upper bound of what it saves; the rise of\n"
append o "the VPB current with offset (pfet GIDL) is modelled.  The kit cells use the same models.  The well diodes' edge\n"
append o "current is scaled with temperature by NS = 1 (the kit's cards give N = 1.0791 and no NS); our cells sit here as in an\n"
append o "array, with no dnwell edge and only their pwell's edges counted, which NS scales too; reports/sleep.md gives the\n"
append o "bank's wells both ways (NS = 1 and NS = N).\n\n"
set kits {sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__edfxtp_1}
foreach k $corners {
    set L [dict get $leak $k]; set D [dict get $tran $k]
    append o "## $k\n\n"
    # table: per DUT, standby at every offset
    append o "Total standby power (pW, with wells for ours):\n\n| DUT | model | [join [lmap x $offsets {string cat $x " V"}] { | }] |\n|---|---|[string repeat ---| [llength $offsets]]\n"
    set series {}
    foreach model {oxb_pex kit_pex kit_spice} {
        foreach dut [rpt::duts $L $model] {
            set row {}; set pts {}
            foreach off $offsets { set s [rpt::standby $L $dut $model $off]; lappend row [rpt::f $s]; lappend pts $off $s }
            append o "| $dut | $model | [join $row { | }] |\n"
            if {$model ne "kit_spice"} { lappend series [list "[regsub {^(oxb__|sky130_fd_sc_hd__)} $dut {}][expr {$model eq "kit_pex" ? " (kit)" : ""}]" $pts] }
        }
    }
    rpt::svg [file rootname $out]_standby_$k.svg "Total standby power, $k" $series
    append o "\n!\[standby against offset, $k\](bias_standby_$k.svg)\n\n"
    # ratios of each flop of ours to each kit flop (PEX) at every offset
    append o "Ours (PEX) over kit (PEX): standby / clock-to-Q (mean of rise and fall) / PDP:\n\n"
    append o "| flop | kit | [join [lmap x $offsets {string cat $x " V"}] { | }] |\n|---|---|[string repeat ---| [llength $offsets]]\n"
    foreach dut [rpt::duts $L oxb_pex] {
        if {[catch {rpt::get $D [list dut $dut model oxb_pex offset 0] clkq_rise_ns}]} continue
        foreach kc $kits {
            set row {}
            foreach off $offsets {
                set v {}
                foreach who [list [list $dut oxb_pex] [list $kc kit_pex]] {
                    lassign $who d m
                    set st [rpt::standby $L $d $m $off]
                    set cq [expr {([rpt::get $D [list dut $d model $m offset $off] clkq_rise_ns] + [rpt::get $D [list dut $d model $m offset $off] clkq_fall_ns])/2.0}]
                    set e [rpt::get $D [list dut $d model $m offset $off] energy_fJ]
                    set pdp [expr {($e*1e-15*$clock_hz + $st*1e-12) * $cq*1e-9}]
                    lappend v [list $st $cq $pdp]
                }
                lassign $v a z
                lappend row [format "%.2f / %.2f / %.2f" [expr {[lindex $a 0]/[lindex $z 0]}] [expr {[lindex $a 1]/[lindex $z 1]}] [expr {[lindex $a 2]/[lindex $z 2]}]]
            }
            append o "| $dut | [regsub {^sky130_fd_sc_hd__} $kc {}] | [join $row { | }] |\n"
        }
    }
    append o "\n"
    # every number of the sweep, per stored state: the currents (pA) and the
    # standby (pW), then clock-to-Q, energy per cycle and PDP
    append o "Per stored state: I(VPWR) / I(VNB) / I(VPB) in pA (I(VNB) out of the cell, the others into it;\n"
    append o "ours with the well diodes) and total standby in pW:\n\n"
    append o "| DUT | model | Q | [join [lmap x $offsets {string cat $x " V"}] { | }] |\n|---|---|---|[string repeat ---| [llength $offsets]]\n"
    foreach model {oxb_pex kit_pex kit_spice} {
        foreach dut [rpt::duts $L $model] {
            foreach st [lsort -unique [lmap r $L {expr {[dict get $r dut] eq $dut && [dict get $r model] eq $model ? [dict get $r state] : [continue]}}]] {
                set row {}
                foreach off $offsets {
                    set sel [list dut $dut model $model state $st offset $off]
                    lappend row "[rpt::f [rpt::get $L $sel i_vpwr_pA]] / [rpt::f [rpt::get $L $sel i_vnb_pA]] / [rpt::f [rpt::get $L $sel i_vpb_pA]]; [rpt::f [rpt::get $L $sel standby_pW]]"
                }
                append o "| $dut | $model | $st | [join $row { | }] |\n"
            }
        }
    }
    append o "\nClock-to-Q rise / fall (ns), energy per cycle (fJ), PDP (aJ: (energy x clock + standby) x mean clock-to-Q):\n\n"
    append o "| DUT | model | [join [lmap x $offsets {string cat $x " V"}] { | }] |\n|---|---|[string repeat ---| [llength $offsets]]\n"
    foreach model {oxb_pex kit_pex kit_spice} {
        foreach dut [rpt::duts $D $model] {
            set row {}
            foreach off $offsets {
                set sel [list dut $dut model $model offset $off]
                set cr [rpt::get $D $sel clkq_rise_ns]; set cf [rpt::get $D $sel clkq_fall_ns]; set e [rpt::get $D $sel energy_fJ]
                set st [rpt::standby $L $dut $model $off]
                set pdp [expr {($e*1e-15*$clock_hz + $st*1e-12) * ($cr+$cf)/2.0*1e-9 * 1e18}]
                lappend row "[format %.4f $cr] / [format %.4f $cf]; [format %.2f $e]; [format %.3f $pdp]"
            }
            append o "| $dut | $model | [join $row { | }] |\n"
        }
    }
    append o "\n"
    set pl [string trim [dict get $plane $k]]
    if {$pl ne ""} { append o "Lowest total standby on the (VNB, VPB) grid (SPEC.md 8.5, bit held):\n\n```\n$pl\n```\n\n" }
}
set h [open $out.tmp w]; puts -nonewline $h $o; close $h; file rename -force $out.tmp $out
puts "wrote $out"
