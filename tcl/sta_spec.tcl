# sta_spec.tcl -- what OpenSTA really used for the P&R block, read back from
# its runs (never from the specification), against SPEC.md 7.2 and 7.3
# (tcl/spec.tcl): the clock port and period, every signal input's and
# output's delay, every output's load, the derates early/late of cell and net
# delays, max_transition, max_capacitance and max_fanout on the design (from
# the SDC that OpenSTA wrote back, build/pnr/sta/<corner>.sdc), and per
# corner the Liberty it read (library, temperature, voltage; SPEC.md 4.1)
# and the OpenRCX rules of the SPEF it read (the extraction log names them).
#
#   tclsh tcl/sta_spec.tcl <out> <sta log>... -- <rcx log>...
#
# <out> gets two lines: what was compared (and how many values), and every
# mismatch with its section ("derate late 1.04, SPEC.md 7.2: 1.05 (at ...)").
# Numbers are equal within 1e-9 in the specification's unit; a value that
# could not be read back is a mismatch; nothing compared is a failure.
source [file join [file dirname [file normalize [info script]]] spec.tcl]
# the logs name files relative to the repository (pnr/config.tcl oxb_rel):
# they are read from this repository, wherever it lies; an absolute path is
# read as it is
set root [file dirname [file dirname [file normalize [info script]]]]
proc rooted {p} { return [file normalize [file join $::root $p]] }
set tol 1e-9
set i [lsearch -exact $argv --]
if {$i < 1} { puts stderr "usage: tclsh tcl/sta_spec.tcl <out> <sta log>... -- <rcx log>..."; exit 2 }
set out [lindex $argv 0]
set stalogs [lrange $argv 1 [expr {$i-1}]]
set rcxlogs [lrange $argv [expr {$i+1}] end]

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
set ncompared 0
set bad {}          ;# {what got want section where}
proc fmtnum {x} { return [expr {[string is double -strict $x] ? [format %.6g $x] : $x}] }
proc bad {what got want sec where} { lappend ::bad [list $what $got $want $sec $where] }
# compare one read-back value (n values alike) with limit id, numbers within tol
proc cmp {what got id where {n 1}} {
    incr ::ncompared $n
    set want [spec::value $id]
    if {[string is double -strict $want]} {
        if {![string is double -strict $got] || abs($got - $want) > $::tol} {
            bad $what [fmtnum $got] $want [spec::section $id] $where
        }
    } elseif {$got ne $want} { bad $what $got $want [spec::section $id] $where }
}
# a value that could not be read back: compared, and a mismatch
proc unread {what id where} {
    incr ::ncompared
    bad $what "not read back" [spec::value $id] [spec::section $id] $where
}

# ---- the OpenSTA logs: what each corner used
set prefix {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
# spec unit -> {SI suffix, scale}: the spec's numbers are in ns and pF
proc scale_of {u} {
    if {![regexp {^([fpnum]?)([sF])$} $u -> p s]} { return "" }
    return [list $s [expr {$p eq "" ? 1.0 : [dict get $::prefix $p]}]]
}
set rcx {}   ;# spef -> {corner rc rules}
foreach f $rcxlogs {
    if {![file exists $f]} continue
    foreach {- c rc rules spef} [regexp -all -inline -line {^rcx corner (\S+) rc (\S+) rules (\S+) spef (\S+)$} [slurp $f]] {
        dict set rcx [rooted $spef] [list $c $rc $rules]
    }
}
set corners {}
foreach f $stalogs {
    set corner [file rootname [file tail $f]]
    lappend corners $corner
    if {![file exists $f]} { set log($corner) ""; continue }
    set log($corner) [slurp $f]
}
set spec_corners [lmap id [spec::ids sta.rc.*] {string range $id 7 end}]
foreach c $spec_corners {
    if {$c ni $corners} { incr ncompared; bad "corner $c" "not timed" "timed" [spec::section sta.rc.$c] "no OpenSTA run of $c" }
}
foreach c $corners {
    if {$c ni $spec_corners} { incr ncompared; bad "corner $c" "timed" "no such corner" "SPEC.md 7.3" $c }
}

# the value of "sta <key> <re>" in a corner's log, or ""
proc logv {c key re} {
    return [lrange [regexp -line -inline -- "^sta $key $re\$" $::log($c)] 1 end]
}

# ---- a written SDC, evaluated with stand-ins for the SDC commands it holds
proc sdc_read {file} {
    set i [interp create -safe]
    foreach {p kind} {get_ports port get_clocks clock get_pins pin get_nets net get_cells cell} {
        $i alias $p apply {{kind args} { return [list $kind [lindex $args end]] }} $kind
    }
    $i alias current_design apply {{args} { return {design} }}
    set ::rec {}
    foreach cmd {create_clock set_propagated_clock set_input_delay set_output_delay set_load
                 set_timing_derate set_max_transition set_max_capacitance set_max_fanout} {
        $i alias $cmd apply {{cmd args} { lappend ::rec [list $cmd $args] }} $cmd
    }
    # any other command (set_input_transition, say) sets nothing compared here
    $i alias unknown apply {{args} { lappend ::rec [list other $args] }}
    $i eval [slurp $file]
    interp delete $i
    return $::rec
}
# the value and the flags of an SDC command's arguments: flags taking a
# value (-name, -clock, ...) are returned as pairs
proc sdc_args {args valued} {
    set flags {}; set pos {}
    for {set k 0} {$k < [llength $args]} {incr k} {
        set a [lindex $args $k]
        if {[string match -* $a] && ![string is double -strict $a]} {
            if {$a in $valued} { dict set flags $a [lindex $args [incr k]] } else { dict set flags $a 1 }
        } else { lappend pos $a }
    }
    return [list $flags $pos]
}
# objects named in an argument such as {port {din din1}}: their names
proc objs {kind o} {
    if {[lindex $o 0] ne $kind} { return "" }
    return [lindex $o 1]
}

foreach c $corners {
    set where $c
    if {$log($c) eq ""} {
        foreach id [list sta.clock_port sta.clock_period sta.derate_early sta.derate_late sta.max_transition \
                    sta.max_capacitance sta.max_fanout sta.rc.$c] {
            if {[catch {spec::limit $id}]} continue
            unread [string map {sta. ""} $id] $id "$c: no OpenSTA log"
        }
        continue
    }
    # units of the numbers OpenSTA writes
    lassign [logv $c units {time (\S+) capacitance (\S+)}] tu cu
    set ts [scale_of $tu]; set cs [scale_of $cu]
    set ns [scale_of [spec::unit sta.clock_period]]; set pf [scale_of [spec::unit sta.output_load]]
    if {[lindex $ts 0] ne "s" || [lindex $cs 0] ne "F"} {
        incr ncompared; bad "OpenSTA units" "not read back ('$tu' '$cu')" "ns, pF" "SPEC.md 7.2" $c
        continue
    }
    set tk [expr {[lindex $ts 1] / [lindex $ns 1]}]
    set ck [expr {[lindex $cs 1] / [lindex $pf 1]}]

    # ---- Liberty: the library read and its operating conditions (SPEC.md 4.1)
    lassign [logv $c liberty {(\S+) library (\S+) process (\S+) temperature (\S+) voltage (\S+)}] lf lname lp ltemp lvolt
    if {$lname eq ""} {
        incr ncompared; bad "Liberty" "not read back" "oxbiasscan__$c" [spec::section sta.rc.$c] "$c: no 'sta liberty' line"
    } else {
        incr ncompared
        if {$lname ne "oxbiasscan__$c"} {
            bad "Liberty library" $lname "oxbiasscan__$c" [spec::section sta.rc.$c] $c
        }
        if {[catch {spec::limit corner.$c}]} {
            incr ncompared; bad "Liberty corner" $lname "none" "SPEC.md 4.1" "$c: no such corner"
        } else {
            lassign [split [spec::value corner.$c] ,] model temp volt
            incr ncompared
            if {![string is double -strict $ltemp] || abs($ltemp - $temp) > $tol} {
                bad "Liberty temperature" [fmtnum $ltemp] $temp [spec::section corner.$c] $c
            }
            incr ncompared
            if {![string is double -strict $lvolt] || abs($lvolt - $volt) > $tol} {
                bad "Liberty voltage" [fmtnum $lvolt] $volt [spec::section corner.$c] $c
            }
        }
    }

    # ---- RC rules: the SPEF OpenSTA read, and the rules the extraction used for it
    set spef [lindex [logv $c spef {(\S+)}] 0]
    if {[catch {spec::limit sta.rc.$c}]} {
        # a corner the specification does not have (counted above)
    } elseif {$spef eq "" || ![dict exists $rcx [rooted $spef]]} {
        unread "RC rules" sta.rc.$c "$c: [expr {$spef eq "" ? "no 'sta spef' line" : "no extraction log names $spef"}]"
    } else {
        lassign [dict get $rcx [rooted $spef]] rc_corner rc rules
        set want [file normalize [file join $::env(PDK_ROOT) $::env(PDK) libs.tech openlane rules.openrcx.$::env(PDK).[spec::value sta.rc.$c].calibre]]
        incr ncompared
        if {$rc_corner ne $c} {
            bad "SPEF" "extracted for $rc_corner" "extracted for $c" [spec::section sta.rc.$c] $c
        }
        incr ncompared
        if {[rooted $rules] ne $want} {
            bad "RC rules" [file tail $rules] [file tail $want] [spec::section sta.rc.$c] $c
        }
    }

    # ---- the constraints as OpenSTA holds them
    set sdcf [lindex [logv $c sdc_written {(\S+)}] 0]
    if {$sdcf ne ""} { set sdcf [rooted $sdcf] }
    if {$sdcf eq "" || ![file exists $sdcf]} {
        foreach id {sta.clock_port sta.clock_period sta.input_delay sta.output_delay sta.output_load
                    sta.derate_early sta.derate_late sta.max_transition sta.max_capacitance sta.max_fanout} {
            unread [string map {sta. ""} $id] $id "$c: no SDC written by OpenSTA"
        }
        continue
    }
    if {[catch {sdc_read $sdcf} rec]} {
        incr ncompared; bad "SDC written by OpenSTA" "not read back" "read back" [spec::section sta.clock_period] "$c: $sdcf: $rec"
        continue
    }
    set ins {}; set outs {}
    foreach {- dir p} [regexp -all -inline -line {^sta port (\S+) (\S+)$} $log($c)] {
        if {$dir eq "input"} { lappend ins $p } elseif {$dir eq "output"} { lappend outs $p }
    }
    # clock: exactly one, on the clock port, at the period
    set clocks [lsearch -all -inline -index 0 $rec create_clock]
    set cknames {}
    if {[llength $clocks] != 1} {
        incr ncompared
        bad "clocks" [llength $clocks] 1 [spec::section sta.clock_port] $c
    }
    foreach cc $clocks {
        lassign [sdc_args [lindex $cc 1] {-name -period -waveform -comment}] fl pos
        set name [expr {[dict exists $fl -name] ? [dict get $fl -name] : ""}]
        lappend cknames $name
        cmp "clock $name port" [join [objs port [lindex $pos end]]] sta.clock_port $c
        if {[dict exists $fl -period]} {
            cmp "clock $name period" [expr {[dict get $fl -period] * $tk}] sta.clock_period $c
        } else { unread "clock $name period" sta.clock_period $c }
    }
    set ckport [spec::value sta.clock_port]
    # input and output delays, per port, each variant (rise/fall, min/max)
    foreach {cmd ports id} [list set_input_delay [lsearch -all -inline -not -exact $ins $ckport] sta.input_delay \
                                 set_output_delay $outs sta.output_delay] {
        set kind [expr {$id eq "sta.input_delay" ? "input delay" : "output delay"}]
        set seen {}
        foreach r [lsearch -all -inline -index 0 $rec $cmd] {
            lassign [sdc_args [lindex $r 1] {-clock -reference_pin}] fl pos
            lassign $pos v o
            foreach p [objs port $o] {
                dict set seen $p 1
                set clk [expr {[dict exists $fl -clock] ? [lindex [dict get $fl -clock] end] : ""}]
                if {$clk ni $cknames || [dict exists $fl -clock_fall]} {
                    incr ncompared
                    bad "$kind of $p" "relative to [expr {[dict exists $fl -clock_fall] ? "the fall of " : ""}]'$clk'" "relative to $ckport" [spec::section $id] $c
                }
                cmp "$kind" [expr {$v * $tk}] $id "$c $p"
            }
        }
        foreach p $ports { if {![dict exists $seen $p]} { unread $kind $id "$c $p: none set" } }
    }
    # output loads (pin load; a wire load is not what the specification gives)
    set seen {}
    foreach r [lsearch -all -inline -index 0 $rec set_load] {
        lassign [sdc_args [lindex $r 1] {}] fl pos
        lassign $pos v o
        foreach p [objs port $o] {
            dict set seen $p 1
            if {[dict exists $fl -wire_load] || [dict exists $fl -subtract_pin_load]} {
                incr ncompared
                bad "load of $p" "a wire load [fmtnum [expr {$v * $ck}]]" "pin load" [spec::section sta.output_load] $c
            } else { cmp "output load" [expr {$v * $ck}] sta.output_load "$c $p" }
        }
    }
    foreach p $outs { if {![dict exists $seen $p]} { unread "output load" sta.output_load "$c $p: none set" } }
    # derates: every early/late x cell/net delay x clock/data x rise/fall
    # path; a derate of timing checks is none of the specification's
    set der {}
    foreach r [lsearch -all -inline -index 0 $rec set_timing_derate] {
        lassign [sdc_args [lindex $r 1] {}] fl pos
        lassign $pos v o
        if {$o ne ""} {
            incr ncompared
            bad "derate on [join $o]" [fmtnum $v] "none on objects" [spec::section sta.derate_late] $c
            continue
        }
        set els  [lmap e {early late} {expr {[dict exists $fl -$e] || (![dict exists $fl -early] && ![dict exists $fl -late]) ? $e : [continue]}}]
        set tys  [lmap e {cell_delay net_delay cell_check} {expr {[dict exists $fl -$e] ? $e : [continue]}}]
        if {![llength $tys]} { set tys {cell_delay net_delay} }
        set pts  [lmap e {clock data} {expr {[dict exists $fl -$e] || (![dict exists $fl -clock] && ![dict exists $fl -data]) ? $e : [continue]}}]
        set rfs  [lmap e {rise fall} {expr {[dict exists $fl -$e] || (![dict exists $fl -rise] && ![dict exists $fl -fall]) ? $e : [continue]}}]
        foreach e $els { foreach y $tys { foreach pt $pts { foreach rf $rfs { dict set der [list $e $y $pt $rf] $v } } } }
    }
    foreach e {early late} {
        set paths {}
        foreach y {cell_delay net_delay} { foreach pt {clock data} { foreach rf {rise fall} {
            set k [list $e $y $pt $rf]
            dict set paths "$y $pt $rf" [expr {[dict exists $der $k] ? [dict get $der $k] : "none"}]
        }}}
        # one value on every path reads as one (the usual SDC line)
        set vals [lsort -unique [dict values $paths]]
        if {[llength $vals] == 1} {
            cmp "derate $e" [lindex $vals 0] sta.derate_$e $c [dict size $paths]
        } else {
            dict for {path v} $paths { cmp "derate $e $path" $v sta.derate_$e $c }
        }
        foreach pt {clock data} { foreach rf {rise fall} {
            set k [list $e cell_check $pt $rf]
            if {[dict exists $der $k]} {
                incr ncompared
                bad "derate $e cell_check $pt $rf" [fmtnum [dict get $der $k]] "none (cell and net delays only)" [spec::section sta.derate_$e] $c
            }
        }}
    }
    # design rules on the design
    foreach {cmd id k} [list set_max_transition sta.max_transition $tk set_max_capacitance sta.max_capacitance $ck set_max_fanout sta.max_fanout 1.0] {
        set what [string range $cmd 4 end]
        set got {}
        foreach r [lsearch -all -inline -index 0 $rec $cmd] {
            lassign [sdc_args [lindex $r 1] {}] fl pos
            lassign $pos v o
            if {$o eq "design" && ![llength [dict keys $fl]]} { lappend got $v } else {
                incr ncompared
                bad [string trim "$what on [join $o] [dict keys $fl]"] [fmtnum $v] "on the design only" [spec::section $id] $c
            }
        }
        if {![llength $got]} { unread $what $id "$c: none on the design" }
        foreach v $got { cmp $what [expr {$v * $k}] $id $c }
    }
}

# one line per kind of mismatch: every place it was seen
set groups {}
foreach b $bad {
    lassign $b what got want sec where
    dict lappend groups [list $what $got $want $sec] $where
}
set msgs {}
dict for {k wh} $groups {
    lassign $k what got want sec
    lappend msgs "$what $got, $sec: $want ([join [lsort -unique $wh] {, }])"
}
set sum "compared $ncompared values with SPEC.md 7.2/7.3 at [llength $corners] corners ([join $corners {, }]): clock port and period, input and output delays, output loads, derates, max_transition/capacitance/fanout, Liberty, RC rules"
if {$ncompared == 0} { lappend msgs "nothing compared" }
set h [open $out w]
puts $h $sum
puts $h [join $msgs "; "]
close $h
exit [expr {[llength $msgs] ? 1 : 0}]
