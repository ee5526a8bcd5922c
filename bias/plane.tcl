# plane.tcl -- the (VNB, VPB) pair of lowest total standby power per flop
# (SPEC.md 8.5, check bias_plane): every flop of ours (PEX, well diodes) and
# the kit's sdfxtp_1 / edfxtp_1 (their own layouts extracted by the same flow)
# at one corner, on the grid plane.step over VNB 0 .. -span and VPB - VDD
# 0 .. span at nominal supply; the kit's VNB is the p-substrate: 0 V only.
# The bench is bias/leak.tcl's (one ngspice session, a circuit per stored
# state, an op per grid point from .nodeset values of the state, Q and the
# latch nets read back after every op, the first point solved again last);
# standby = VDD I(VPWR) + |VNB| I(VNB) + VPB I(VPB) with the well diodes,
# the mean of the two stored states, each held.
#
#   tclsh bias/plane.tcl <root> <corner> <outfile>
#       one line per DUT: its best pair, the standby there and at zero bias;
#       written only when every DUT/state/point was solved with its state
#       held, else FAIL ... and exit 1
namespace eval oxb::plane {
    # the span of the search, SPEC.md 8.5 ("VNB 0 .. -0.4 V and VPB - VDD
    # 0 .. 0.4 V"; spec/limits.txt holds only its step, plane.step)
    variable span 0.4
    # circuits per stored state (oxb::leak::circuits)
    variable parts 1
}
source [file join [file dirname [file normalize [info script]]] leak.tcl]

# the grid: {vnb vpb} pairs (V above VGND), VNB outer, from zero bias
proc oxb::plane::grid {vdd step span} {
    set n [expr {int(round($span/$step))}]
    if {abs($n*$step - $span) > 1e-9 || $n < 1} { error "plane.step $step does not divide the span $span V" }
    set out {}
    for {set i 0} {$i <= $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            lappend out [list [expr {-$i*$step}] [expr {$vdd + $j*$step}]]
        }
    }
    return $out
}
# the lowest mean standby of one DUT: pts is a list of {vnb vpb standby};
# returns {standby vnb vpb} (the first of equal ones: grid order, zero bias
# first)
proc oxb::plane::best {pts} {
    return [oxb::leak::lowest [lmap p $pts {list [lindex $p 2] [lindex $p 0] [lindex $p 1]}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} { puts "usage: tclsh bias/plane.tcl <root> <corner> <outfile>"; exit 2 }
    lassign $argv root corner out
    set root [file normalize $root]
    set oxb::leak::root $root
    source $root/char/corners.tcl
    source $root/char/spice.tcl
    source $root/bias/wells.tcl
    set oxb::leak::hi_frac [spec::value func.high_level]
    set oxb::leak::lo_frac [spec::value func.low_level]
    if {[catch {
        set vdd [dict get [oxb::corner $corner] vdd]
        set step [spec::value plane.step]
        set grid [oxb::plane::grid $vdd $step $oxb::plane::span]
        set work [file normalize [file rootname $out]]
        file mkdir $work
        set duts [oxb::leak::duts $root $work flops]
        lassign [oxb::leak::session $corner $duts $work $vdd $grid \
            "(VNB, VPB) plane" bias/plane.tcl plane $oxb::plane::parts] vals copies secs
    } err]} {
        puts "FAIL $corner: $err"; exit 1
    }
    # standby of every copy at every point (the kit at VNB = 0 only)
    set fails {}
    set sb {}
    foreach cp $copies {
        set who "[dict get $cp dut] ([dict get $cp model]) state [dict get $cp state]"
        set kit [expr {[dict get $cp model] ne "oxb_pex"}]
        set k [dict get $cp op0]
        foreach p $grid {
            lassign $p vnb vpb
            set at [format "VNB %.3g V, VPB %.3g V" $vnb $vpb]
            if {$kit && $vnb != 0} { incr k; continue }
            if {[catch {oxb::leak::point $vals $k $cp $vdd} r]} { lappend fails "$who at $at: not solved: $r"; incr k; continue }
            if {[llength [dict get $r bad]]} { lappend fails "$who at $at: state not held: [join [dict get $r bad] {, }]" }
            dict lappend sb "[dict get $cp dut] [dict get $cp model]" [list $vnb $vpb [lindex [oxb::leak::power $r $vdd $vnb $vpb] 0]]
            if {$k == [dict get $cp op0]} {
                if {[catch {oxb::leak::point $vals [expr {$k + [llength $grid]}] $cp $vdd} r2]} {
                    lappend fails "$who at $at solved again: not solved: $r2"
                } else {
                    foreach key {ip in ib} {
                        set a [dict get $r $key]; set b [dict get $r2 $key]
                        if {abs($a-$b) > $oxb::leak::fresh_rel*max(abs($a),abs($b)) + 1e-15} {
                            lappend fails "$who at $at: solved again after the last point it gives $key $b A, not $a A"
                        }
                    }
                }
            }
            incr k
        }
    }
    if {[llength $fails]} {
        foreach f $fails { puts "FAIL $f" }
        puts "FAIL $corner: [llength $fails] DUT/state/point failures; first: [lindex $fails 0]"
        exit 1
    }
    # the mean of the two states at each point; the lowest
    set c [oxb::corner $corner]
    set txt "# oxbiasscan (VNB, VPB) plane by DC operating point (bias/plane.tcl; SPEC.md 8.5), corner $corner:\n"
    append txt "# models [dict get $c lib], [dict get $c temp] C, VDD = VPWR = $vdd V (nominal); grid step $step V (plane.step) over VNB 0 .. -$oxb::plane::span V\n"
    append txt "#   and VPB - VDD 0 .. $oxb::plane::span V; the kit's cells (kit PEX): VNB, the p-substrate, at 0 V only\n"
    append txt "# standby = VDD I(VPWR) + |VNB| I(VNB) + VPB I(VPB) with the well diodes (bias/wells.tcl), mean of the stored states 0 and 1,\n"
    append txt "#   each held (Q and the latch nets read back after every op, as in bias/leak.tcl); clock stopped low, D = Q\n"
    append txt "# grid rows (pW): VNB, then the standby at VPB - VDD = 0 .. $oxb::plane::span V\n"
    set lines {}
    dict for {k pts} $sb {
        lassign $k dut model
        # two states per point
        set mean {}
        foreach p $pts {
            lassign $p vnb vpb s
            set key [format "%.6g %.6g" [expr {$vnb + 0.0 == 0 ? 0.0 : $vnb}] $vpb]
            dict lappend mean $key $s
        }
        set m {}
        dict for {key ss} $mean {
            if {[llength $ss] != 2} { puts "FAIL $corner: $dut ($model) has [llength $ss] states at VNB/VPB $key"; exit 1 }
            lappend m [list {*}$key [expr {([lindex $ss 0] + [lindex $ss 1])/2.0}]]
        }
        set zero [lindex [lmap p $m {expr {abs([lindex $p 0]) < 1e-9 && abs([lindex $p 1] - $vdd) < 1e-9 ? [lindex $p 2] : [continue]}}] 0]
        lassign [oxb::plane::best $m] bs bn bp
        foreach vnb [lsort -real -decreasing -unique [lmap p $m {lindex $p 0}]] {
            set row [lsort -real -index 1 [lmap p $m {expr {abs([lindex $p 0] - $vnb) < 1e-9 ? $p : [continue]}}]]
            append txt [format "#   %-26s %-8s VNB %5.2f: %s\n" $dut $model $vnb [join [lmap p $row {format %.4g [expr {[lindex $p 2]*1e12}]}] { }]]
        }
        lappend lines [format "dut %s model %s corner %s best_vnb %.4g best_vpb %.4g best_standby_pW %.6g zero_standby_pW %.6g points %d" \
            $dut $model $corner $bn $bp [expr {$bs*1e12}] [expr {$zero*1e12}] [llength $m]]
    }
    set t2 $txt
    append t2 [join $lines \n]\n
    append t2 [format "ngspice %.1f s\n" $secs]
    set h [open $out.tmp w]; puts -nonewline $h $t2; close $h
    file rename -force $out.tmp $out
    puts "PASS $corner: [llength $lines] DUTs, [llength $grid] grid points (kit: [expr {int(round($oxb::plane::span/$step))+1}]) x 2 states solved, every state held; ngspice [format %.1f $secs] s"
    exit 0
}
