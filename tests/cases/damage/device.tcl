# device.tcl -- damage cases of the check device_bench (SPEC.md 8.4, mk/device.mk):
# the device bench run again must give the tables of the committed
# reports/device.md, every current within 0.5 % of the larger value (or
# 1e-16 A), naming the corner that differs; a dead ngspice and a comparison
# of nothing fail.  The copy gets this run's test structure (its layout
# checks and extraction) as seeds: each case runs only the bench (ngspice,
# both corners) and the comparison.
namespace eval damage::dev {
    variable report reports/device.md
    variable bench  bias/device.tcl
}

# scale currents of the copy's committed report: in the table of corner and
# family ("VAN family" / "fixed-body family"), the row whose first two cells
# are row (Vgs, VAN or VNB as written there; {} every row), the current
# columns named in cols (Id Is Ib Ipw Inw; {} every one)
proc damage::dev::scale {corner fam row cols factor} {
    variable report
    damage::keep $report
    set t [damage::slurp [damage::path $report]]
    set out {}; set in 0; set header {}; set n 0
    foreach l [split $t \n] {
        if {[regexp {^### (\S+): (VAN family|fixed-body family)} $l -> c f]} {
            set in [expr {$c eq $corner && $f eq $fam}]; set header {}
        } elseif {[string match "#*" $l]} {
            set in 0
        } elseif {$in && [string match "|*" $l]} {
            set cells [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
            if {![llength $header]} {
                set header $cells
            } elseif {![string match ---* [lindex $cells 0]] && ($row eq "" || [lrange $cells 0 1] eq $row)} {
                set new {}
                foreach h $header x $cells {
                    if {[string match "I*" $h] && ($cols eq "" || [lindex $h 0] in $cols)} {
                        set x [format %.6g [expr {$x * $factor}]]; incr n
                    }
                    lappend new $x
                }
                set l "| [join $new { | }] |"
            }
        }
        lappend out $l
    }
    if {!$n} { error "no current of $corner $fam (row '$row', columns '$cols') in $report" }
    damage::spit [damage::path $report] [join $out \n]
    damage::say "device report: $n currents of $corner $fam (row '$row', columns '$cols') x $factor"
}

damage::group device {
    what "the device bench in a copy: reports/device.md or bias/device.tcl edited; the test structure's layout checks and extraction are this run's (seeds)"
    seed {build/device/layout_checks.txt build/device/ext/pex.spice build/device/ext/lvs.spice build/device/oxb_nfet_test.mag}
}

# one current of the committed report, just inside and just past 0.5 %
damage::pair device_value {
    group device gate "device bench = committed report" kind "one current of reports/device.md" limit "within 0.5 % of the larger value (or 1e-16 A)"
    measure {build/device/check.log {largest difference ([\d.]+) %}}
} {
    value "tt_025C_1v80 VAN family, Vgs 0.2 V, VAN 0 V: Id x 1.004 in reports/device.md (0.40 % of the larger)"
    edit {damage::dev::scale tt_025C_1v80 "VAN family" {0.2 0} Id 1.004}
    expect {device_bench {}}
    near {0.40 0.02}
} {
    value "tt_025C_1v80 VAN family, Vgs 0.2 V, VAN 0 V: Id x 1.006 in reports/device.md (0.60 % of the larger)"
    edit {damage::dev::scale tt_025C_1v80 "VAN family" {0.2 0} Id 1.006}
    expect {device_bench {ss_100C_1v60: all \d+ equal; tt_025C_1v80: 1 off of \d+ compared \(first: VAN family, Vgs \(V\) 0\.2 VAN \(V\) 0: Id \(A\) \S+ regenerated, \S+ committed \(0\.60 % > 0\.5 %\)\)}}
    near {0.60 0.02}
}

# one corner's tables off, the other's equal: the FAIL names the corner
damage::case device_corner_past {
    group device side past gate "device bench = committed report" kind "one corner's tables of reports/device.md" limit "within 0.5 % of the larger value (or 1e-16 A)"
    value "every current of both ss_100C_1v60 tables x 1.006 in reports/device.md, tt_025C_1v80 untouched"
    edit {
        damage::dev::scale ss_100C_1v60 "VAN family" {} {} 1.006
        damage::dev::scale ss_100C_1v60 "fixed-body family" {} {} 1.006
    }
    expect {device_bench {ss_100C_1v60: \d+ off of \d+ compared \(first: VAN family, .*\(0\.60 % > 0\.5 %\)\); tt_025C_1v80: all \d+ equal}}
    measure {build/device/check.log {largest difference ([\d.]+) %}}
    near {0.60 0.02}
}

# ngspice killed (SIGKILL, by a script the deck runs) at the second corner
damage::case device_ngspice_dead_past {
    group device side past gate "device bench runs whole" kind "ngspice killed during the ss_100C_1v60 session" limit "every corner's session ends and writes every sweep"
    value "the ss_100C_1v60 deck runs a script that sends SIGKILL to its ngspice before quit"
    edit {
        set ks [damage::path build/device/kill_ngspice.sh]
        file mkdir [file dirname $ks]
        damage::spit $ks "p=\$\$\nwhile \[ \"\$p\" -gt 1 \] && \[ \"\$(cat /proc/\$p/comm)\" != ngspice \]; do p=\$(cut -d' ' -f4 /proc/\$p/stat); done\n\[ \"\$p\" -gt 1 \] && kill -KILL \"\$p\"\n"
        damage::replace $::damage::dev::bench "    append d \"quit\\n.endc\\n.end\\n\"" \
            "    if {\$corner eq \"ss_100C_1v60\"} { append d \"shell sh $ks\\n\" }\n    append d \"quit\\n.endc\\n.end\\n\""
    }
    expect {device_bench {ngspice died at ss_100C_1v60 \(killed by SIGKILL}}
}

# no table on either side (headings one level down in the report and in the
# bench that writes it): nothing compared is a failure
damage::case device_compared_nothing_past {
    group device side past gate "device bench compares something" kind "tables compared" limit "at least one number"
    value "the corner tables' headings written #### in reports/device.md and by bias/device.tcl: no table read on either side"
    edit {
        damage::keep $::damage::dev::report
        set f [damage::path $::damage::dev::report]
        set t [damage::slurp $f]
        if {[regsub -all {\n### } $t "\n#### " t] < 4} { error "fewer than 4 table headings in the report" }
        damage::spit $f $t
        damage::replace $::damage::dev::bench {append t "### $corner: VAN family} {append t "#### $corner: VAN family}
        damage::replace $::damage::dev::bench {append t "\n### $corner: fixed-body family} {append t "\n#### $corner: fixed-body family}
    }
    expect {device_bench {compared nothing}}
}
