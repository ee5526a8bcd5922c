# swaps.tcl -- min and max swapped, one value at a time: each entry is
#   tag file {old new ?old new ...?}
# each text old (once in file, in turn) replaced by its new in a scratch copy
# of the sources; tests/minmax_unit.tcl must then fail with a BAD line of
# that tag (tests/minmax_selftest.tcl).  Never applied to the sources
# themselves.
return {
    table_end char/libfmt.tcl {
        {return [tcl::mathfunc::max {*}$index]}
        {return [tcl::mathfunc::min {*}$index]}
    }
    input_cap char/arcs.tcl {
        {return [expr {max(abs($qr), abs($qf)) / $vdd * 1e12}]}
        {return [expr {min(abs($qr), abs($qf)) / $vdd * 1e12}]}
    }
    mpw char/liberty_seq.tcl {
        {return [tcl::mathfunc::max {*}$vals]}
        {return [tcl::mathfunc::min {*}$vals]}
    }
    bisect char/liberty_seq.tcl {
        {append c "let $res = hi\n}
        {append c "let $res = lo\n}
    }
    qwindow char/liberty_seq.tcl {
        {meas tran qx min v($o) from=\$&w0 to=[oxb::t $tend]\n  if qa < qx}
        {meas tran qx max v($o) from=\$&w0 to=[oxb::t $tend]\n  if qa > qx}
        {meas tran qx max v($o) from=\$&w0 to=[oxb::t $tend]\n  if qa > qx\n    let qx = qa\n  end\n  let ok = $h - qx}
        {meas tran qx min v($o) from=\$&w0 to=[oxb::t $tend]\n  if qa < qx\n    let qx = qa\n  end\n  let ok = $h - qx}
    }
    coupling char/parasitics.tcl {
        {elseif {$x > $bv} { set bv $x; set big $m }}
        {elseif {$x < $bv} { set bv $x; set big $m }}
    }
    rnets char/parasitics.tcl {
        {[dict get $dist $x] > $worst}
        {[dict get $dist $x] < $worst}
    }
    fig_worst tcl/figures.tcl {
        {if {$worst eq "" || $r > [lindex $worst 0]} { return [list $r $text] }}
        {if {$worst eq "" || $r < [lindex $worst 0]} { return [list $r $text] }}
    }
    lowest tcl/report.tcl {
        {if {$i < 0 || $v < [lindex $vals $i]} { set i $k }}
        {if {$i < 0 || $v > [lindex $vals $i]} { set i $k }}
    }
    relbase tcl/viewcmp.tcl {
        {proc relbase {x y} { return [expr {max(abs($x),abs($y))}] }}
        {proc relbase {x y} { return [expr {min(abs($x),abs($y))}] }}
    }
    dev_worst bias/device.tcl {
        {$diff/$big > $worst}
        {$diff/$big < $worst}
    }
    dev_base bias/device.tcl {
        {set big [expr {max(abs($x), abs($y))}]}
        {set big [expr {min(abs($x), abs($y))}]}
    }
}
