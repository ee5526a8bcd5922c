# parasitics.tcl -- where a flop's PEX slowdown and energy come from: a one-off
# study, written to reports/parasitics.md (`make parasitics`).
#
# Inputs (all built by mk/views.mk, one ngspice session per netlist and corner,
# char/compare_seq.tcl):
#   ours  .sch  hand-written schematic (no junction areas, no R, no C)
#         .jx   Magic's LVS netlist: extracted devices with AD/AS/PD/PS
#         .cx   + every extracted capacitance (ext2spice cthresh 0), no R
#         .oxb  + extresist R (the PEX netlist the library is characterized on)
#   kit   .kit, .kjx, .kcx, .kpex: the same four for the kit's cell (its SPICE,
#         then its own layout from $PDK_ROOT extracted by the same script)
# Per net of ours: capacitance (C-only netlist, which keeps the coupling
# caps), the PEX netlist's capacitance, the largest resistance between two
# device terminals of the net (shortest paths in the PEX R network), the
# drawn geometry per layer (Magic's .ext node areas and perimeters), and the
# cost of the net's wiring: the bench re-run on the C-only netlist with every
# capacitor on that net removed (one ngspice session per knocked-out net).
# Extracted names are tied to the schematic's by refining net classes over
# the device graph from the pins (as netgen does); a net with no unique match
# keeps its extracted name.
#
# usage: tclsh parasitics.tcl <root> <build> <cell> <kit cell> <corner> <out.md>
lassign $argv root b cell kcell corner out
source $root/char/corners.tcl
proc slurp {f} {
    if {![file exists $f]} { error "missing $f" }
    set h [open $f]; set t [read $h]; close $h; return $t
}
proc unwrap {t} { regsub -all {\n\+} $t " " t; return $t }
set vdd [dict get [oxb::corner $corner] vdd]
set rails {VPWR VGND VPB VNB VSUBS}
set t0 [clock seconds]

# ---------------------------------------------------------------- bench results
proc bench {f} {
    set t [slurp $f]
    set r {}
    set i 0
    foreach l [regexp -all -inline -line {^clkq .*$} $t] {
        regexp {rise (\S+) ns fall (\S+) ns} $l -> x y
        dict set r cq$i [list $x $y]; incr i
    }
    regexp {setup D: rise (\S+) ns fall (\S+) ns} $t -> x y; dict set r su [list $x $y]
    regexp {toggling (\S+) fJ/cycle; not toggling (\S+) fJ} $t -> x y; dict set r en [list $x $y]
    regexp -line {^offset 0.0 V: .* standby (\S+) pW} $t -> s; dict set r st $s
    regexp -line {^ngspice (\S+) s} $t -> s; dict set r secs $s
    return $r
}
set B $b/compare/$cell/$corner
foreach w {sch jx cx oxb kit kjx kcx kpex} { set res($w) [bench $B.$w.txt] }

# ---------------------------------------------------------------- netlists
# devices of one subckt: list of {type d g s b} (extracted node suffixes .tN
# of the PEX netlist are dropped)
proc devices {file sub} {
    set t [unwrap [slurp $file]]
    set i [string first ".subckt $sub " $t]
    if {$i < 0} { error "no .subckt $sub in $file" }
    set j [string first "\n.ends" $t $i]
    set d {}
    foreach l [split [string range $t $i $j] \n] {
        if {[regexp {^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)} $l -> nd ng ns nb ty]} {
            lappend d [list $ty $nd $ng $ns $nb]
        }
    }
    return $d
}
proc pins {file sub} {
    regexp -line "^\\.subckt\\s+$sub\\s+(.*)$" [unwrap [slurp $file]] -> p
    return [string trim $p]
}
# refine net classes on both graphs together; returns dict extracted -> schematic
proc match {dA pA dB pB} {
    foreach side {A B} {
        upvar 0 d$side devs p$side pl
        set lab($side) {}
        foreach dv $devs { foreach n [lrange $dv 1 4] { dict set lab($side) $n N } }
        foreach n $pl { dict set lab($side) $n "P:$n" }
    }
    for {set round 0} {$round < 16} {incr round} {
        set code {}
        foreach side {A B} {
            upvar 0 d$side devs
            set inc($side) {}
            foreach dv $devs {
                lassign $dv ty nd ng ns nb
                set l [dict get $lab($side) $ng]
                set sd [lsort [list [dict get $lab($side) $nd] [dict get $lab($side) $ns]]]
                set dl "$ty|$l|$sd|[dict get $lab($side) $nb]"
                dict lappend inc($side) $ng "$dl:g"
                dict lappend inc($side) $nd "$dl:sd"
                dict lappend inc($side) $ns "$dl:sd"
                dict lappend inc($side) $nb "$dl:b"
            }
        }
        foreach side {A B} {
            set new {}
            dict for {n l} $lab($side) {
                set k "$l/[join [lsort [expr {[dict exists $inc($side) $n] ? [dict get $inc($side) $n] : {}}]] ,]"
                if {![dict exists $code $k]} { dict set code $k [dict size $code] }
                dict set new $n [expr {[string match P:* $l] ? $l : "c[dict get $code $k]"}]
            }
            set lab($side) $new
        }
    }
    set m {}
    foreach side {A B} {
        set cnt($side) {}
        dict for {n l} $lab($side) { dict incr cnt($side) $l }
    }
    dict for {n l} $lab(A) {
        if {[dict get $cnt(A) $l] != 1 || ![dict exists $cnt(B) $l] || [dict get $cnt(B) $l] != 1} continue
        dict for {n2 l2} $lab(B) { if {$l2 eq $l} { dict set m $n $n2 } }
    }
    return $m
}
set ext $b/ext/$cell
set kext $b/kitext/$kcell
set sch $root/cells/$cell/$cell.spice
set names [match [devices $ext/lvs.spice $cell] [pins $ext/lvs.spice $cell] [devices $sch $cell] [pins $sch $cell]]
proc sname {n} {
    set k [string trimright $n #]
    foreach c [list $n "$k#"] { if {[dict exists $::names $c]} { return [dict get $::names $c] } }
    return $n
}

# capacitance per net: total, to rails, largest coupling partner
proc base {n} { regsub {\.[tn]\d+$} $n {} n; return [string trimright $n #] }
proc caps {file} {
    set c {}
    foreach l [split [slurp $file] \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a z v]} continue
        set v [string trimright $v f]
        set a [base $a]; set z [base $z]
        foreach {x y} [list $a $z $z $a] {
            dict set c $x tot [expr {[expr {[dict exists $c $x tot] ? [dict get $c $x tot] : 0}] + $v}]
            dict set c $x to $y [expr {[expr {[dict exists $c $x to $y] ? [dict get $c $x to $y] : 0}] + $v}]
        }
    }
    return $c
}
# a net's capacitance to the rails (summed) and its largest coupling partner
# among the other nets: {to_rails partner fF} (partner "" when none)
proc coupling {to rails} {
    set torails 0.0; set big ""; set bv 0.0
    dict for {m x} $to {
        if {$m in $rails} { set torails [expr {$torails + $x}] } elseif {$x > $bv} { set bv $x; set big $m }
    }
    return [list $torails $big $bv]
}
proc ctot {c n} { expr {[dict exists $c $n tot] ? [dict get $c $n tot] : 0.0} }
proc csum {c nets} { set s 0.0; dict for {n v} $c { if {$n ni $nets} { set s [expr {$s + [dict get $v tot]}] } }; return $s }
set cC [caps $ext/c.spice]; set cP [caps $ext/pex.spice]
set kC [caps $kext/c.spice]; set kP [caps $kext/pex.spice]

# resistance: per net, largest shortest-path resistance between two of its
# device terminals (.tN nodes, and the pin node itself)
proc rnets {file} {
    set adj {}
    foreach l [split [slurp $file] \n] {
        if {![regexp {^R\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a z v]} continue
        dict lappend adj $a [list $z $v]; dict lappend adj $z [list $a $v]
    }
    set nodes {}
    dict for {n -} $adj { dict lappend nodes [base $n] $n }
    set r {}
    dict for {net ns} $nodes {
        set ts [lsearch -all -inline -regexp $ns {\.t\d+$}]
        if {$net in $ns} { lappend ts $net }
        set worst 0.0; set nres 0
        foreach n $ns { incr nres [llength [dict get $adj $n]] }
        foreach s $ts {
            # Dijkstra on a handful of nodes: a plain list is enough
            set dist [dict create $s 0.0]; set todo [list $s]; set done {}
            while {[llength $todo]} {
                set u ""; set du 1e30
                foreach x $todo { if {[dict get $dist $x] < $du} { set du [dict get $dist $x]; set u $x } }
                set todo [lsearch -all -inline -not -exact $todo $u]; dict set done $u 1
                foreach e [dict get $adj $u] {
                    lassign $e v rv
                    if {[dict exists $done $v]} continue
                    set nd [expr {$du + $rv}]
                    if {![dict exists $dist $v] || $nd < [dict get $dist $v]} {
                        if {![dict exists $dist $v]} { lappend todo $v }
                        dict set dist $v $nd
                    }
                }
            }
            foreach x $ts { if {[dict exists $dist $x] && [dict get $dist $x] > $worst} { set worst [dict get $dist $x] } }
        }
        dict set r $net [list $worst [expr {$nres/2}]]
    }
    return $r
}
set rO [rnets $ext/pex.spice]; set rK [rnets $kext/pex.spice]

# drawn geometry per net from Magic's .ext node lines: resist classes in the
# order of the sky130A extract style (pwell dnwell nwell rpw ndiff pdiff ...
# poly(15) rmp li(17) m1 m2 ...); area unit (0.005 um)^2, perimeter 0.005 um
proc geometry {file} {
    set g {}
    foreach l [split [slurp $file] \n] {
        if {![regexp {^node "([^"]+)" \S+ \S+ \S+ \S+ \S+ (.*)$} $l -> n ap]} continue
        set n [string trimright $n #]
        set ap [split [string trim $ap]]
        foreach {k cls} {4 ndiff 5 pdiff 15 poly 17 li 18 m1 19 m2} {
            set a [expr {[lindex $ap [expr {2*$k}]]*2.5e-5}]; set p [expr {[lindex $ap [expr {2*$k+1}]]*0.005}]
            dict set g $n $cls a [expr {$a + ([dict exists $g $n $cls a] ? [dict get $g $n $cls a] : 0)}]
            dict set g $n $cls p [expr {$p + ([dict exists $g $n $cls p] ? [dict get $g $n $cls p] : 0)}]
        }
    }
    return $g
}
set gO [geometry $ext/$cell.ext]
set gK [geometry $kext/$kcell.ext]
# gates per net: count and summed W x L (um2), from the extracted devices
proc gates {file sub} {
    set g {}
    set t [unwrap [slurp $file]]
    foreach dv [devices $file $sub] {
        set n [string trimright [lindex $dv 2] #]
        dict incr g $n
    }
    set wl {}
    foreach l [split $t \n] {
        if {[regexp {^[Xx]\S*\s+\S+\s+(\S+)\s.*\mw=(\S+)\s+l=(\S+)} $l -> n w ln]} {
            set n [string trimright $n #]
            dict set wl $n [expr {([dict exists $wl $n] ? [dict get $wl $n] : 0) + $w*$ln}]
        }
    }
    set r {}
    dict for {n k} $g { dict set r $n [format "%d, %.3f" $k [dict get $wl $n]] }
    return $r
}
set gtO [gates $ext/lvs.spice $cell]; set gtK [gates $kext/lvs.spice $kcell]
proc gt {g n} { expr {[dict exists $g $n] ? [dict get $g $n] : ""} }
# wire length estimate of a layer: half its perimeter (min-width wires)
# the extract style's area (aF/um2) and perimeter (aF/um) coefficients of
# poly, li, met1, met2 over field, read from the kit's tech file in place:
# an isolated-wire estimate per layer (no shielding, no coupling), to say
# which layer of a net holds its capacitance
set tech [slurp $::env(PDK_ROOT)/$::env(PDK)/libs.tech/magic/$::env(PDK).tech]
# (the first block after `extract` is the default style's, variants () (orig) (si))
set i [string first "\nextract\n" $tech]; set j [string length $tech]
set coef {}
foreach {cls pat} {poly {\*poly active} li {allli locali} m1 {allm1 metal1} m2 {allm2 metal2}} {
    foreach k {areacap perimeter} {
        if {![regexp -line "^\\s*default$k\\s+$pat\\s+(\\S+)\\s*$" [string range $tech $i $j] -> v]} {
            error "no default$k for $pat in the tech file"
        }
        dict set coef $cls $k $v
    }
}
proc est {g n cls} {
    if {![dict exists $g $n $cls a] || [dict get $g $n $cls a] == 0} { return "" }
    set c [dict get $::coef $cls]
    format %.2f [expr {([dict get $g $n $cls a]*[dict get $c areacap] + [dict get $g $n $cls p]*[dict get $c perimeter])/1000.0}]
}
proc dash {x} { if {$x eq ""} { return "-" }; return $x }
proc geo {g n cls} {
    if {![dict exists $g $n $cls a]} { return "" }
    set a [dict get $g $n $cls a]; set p [dict get $g $n $cls p]
    if {$a == 0} { return "" }
    return [format "%.2f / %.1f" $a [expr {$p/2}]]
}

# ---------------------------------------------------------------- knock-outs
# nets of ours ranked by their capacitance in the C-only netlist (no rails)
set ranked {}
dict for {n v} $cC { if {$n ni $rails} { lappend ranked [list $n [dict get $v tot]] } }
set ranked [lsort -real -decreasing -index 1 $ranked]
set knock [lmap e [lrange $ranked 0 7] {lindex $e 0}]
set kd $b/para/$cell; file mkdir $kd
set cnet [slurp $ext/c.spice]
proc knocked {text net} {
    set o {}
    foreach l [split $text \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s} $l -> a z] && ([base $a] eq $net || [base $z] eq $net)} continue
        lappend o $l
    }
    return [join $o \n]
}
# schematic name -> extracted name (rev: without the trailing #, raw: as written)
set rev {}; set raw {}
dict for {x n} $names { dict set rev $n [string trimright $x #]; dict set raw $n $x }
foreach n {CLK cn cp S SB} { if {![dict exists $raw $n]} { error "net $n of the schematic has no unique extracted net" } }
# what-ifs on the C-only netlist, to test the reading of the knock-outs:
#   up     the pfets of I1 (CLK -> cn) and I2 (cn -> cp) at 0.64 um (the kit's),
#          their junction areas left as drawn
#   nocpl  the cn-cp coupling capacitor split into one to ground on each net
#          (same charge per net, no opposite swing across it)
proc whatif {text tag} {
    lassign [lmap n {CLK cn cp} {dict get $::raw $n}] clk cn cp
    set o {}
    foreach l [split $text \n] {
        if {$tag eq "up" && [regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__pfet} $l -> d g s]
            && (($g eq $clk && $cn in [list $d $s]) || ($g eq $cn && $cp in [list $d $s]))} {
            if {![regsub {\mw=0\.42\M} $l w=0.64 l]} { error "what-if up: no w=0.42 in: $l" }
            incr ::nup
        }
        if {$tag eq "nocpl" && [regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> c a z v] && [lsort [list $a $z]] eq [lsort [list $cn $cp]]} {
            lappend o "${c}a $a VSUBS $v" "${c}b $z VSUBS $v"; incr ::nup; continue
        }
        lappend o $l
    }
    return [join $o \n]
}
proc put_if_changed {file text} {
    # rewritten only when it changes, so that a rerun reuses the sessions
    if {![file exists $file] || [slurp $file] ne $text} { set f [open $file w]; puts -nonewline $f $text; close $f }
}
set runs {}
foreach n $knock {
    set tag [string map {# {}} $n]
    put_if_changed $kd/c_no_$tag.spice [knocked $cnet $n]
    lappend runs $n $kd/c_no_$tag.spice $kd/$corner.no_$tag.txt
}
foreach {tag want} {up 2 nocpl 1} {
    set ::nup 0
    put_if_changed $kd/c_$tag.spice [whatif $cnet $tag]
    if {$::nup != $want} { error "what-if $tag changed $::nup elements, expected $want" }
    lappend runs what:$tag $kd/c_$tag.spice $kd/$corner.$tag.txt
}
# three sessions at a time (the shared machine's make -j3)
set tk [clock seconds]
set pend {}
foreach {n net txt} $runs {
    if {[file exists $txt] && [file mtime $txt] >= [file mtime $net] && [file mtime $txt] >= [file mtime $root/char/compare_seq.tcl]} continue
    lappend pend [open "|tclsh $root/char/compare_seq.tcl $root $cell $cell $net $corner $txt 2>@1" r]
    if {[llength $pend] == 3} { foreach p $pend { close $p }; set pend {} }
}
foreach p $pend { close $p }
set knock_secs [expr {[clock seconds] - $tk}]
foreach {n net txt} $runs { set kres($n) [bench $txt] }

# ---------------------------------------------------------------- report
proc mean2 {l} { expr {([lindex $l 0] + [lindex $l 1])/2.0} }
proc ps {x} { format %+.0f [expr {$x*1000}] }
set o "# Where the scan flop's parasitics come from ($cell, $corner)\n\n"
append o "Written by char/parasitics.tcl (`make parasitics`) from build/; one-off study, not part of `make test`.\n"
append o "Bench: char/compare_seq.tcl (definitions in its header: CLK and D slew 0.053 ns, light load 5 fF,\n"
append o "heavy load 50 fF, energy per 100 MHz clock cycle at the light load).  Every row is one ngspice\n"
append o "session on one netlist.  The kit's cell ([string map {sky130_fd_sc_hd__ {}} $kcell]) goes through the same steps: its\n"
append o "SPICE, then its own layout (\$PDK_ROOT, read in place) extracted by tcl/magic/extract.tcl.\n\n"
append o "## Extraction steps\n\n"
append o "| cell | netlist | clk-Q rise/fall light ns | clk-Q rise/fall heavy ns | setup D rise/fall ns | energy toggling / not toggling fJ | step: clk-Q light (mean) | step: energy toggling |\n"
append o "|---|---|---|---|---|---|---|---|\n"
set steps {sch "schematic (no AD/AS, no R, no C)" jx "(b) extracted devices with AD/AS/PD/PS" cx "(c) + all extracted C, no R" oxb "(d) + extresist R (PEX)"}
set ksteps {kit "kit SPICE (no AD/AS, no R, no C)" kjx "(b) extracted devices with AD/AS/PD/PS" kcx "(c) + all extracted C, no R" kpex "(d) + extresist R (PEX)"}
foreach {who st} [list $cell $steps $kcell $ksteps] {
    set prev ""
    foreach {w label} $st {
        set r $res($w)
        set cq [mean2 [dict get $r cq0]]; set e [lindex [dict get $r en] 0]
        set dq [expr {$prev eq "" ? "" : "[ps [expr {$cq - [lindex $prev 0]}]] ps"}]
        set de [expr {$prev eq "" ? "" : [format "%+.1f fJ" [expr {$e - [lindex $prev 1]}]]}]
        append o "| $who | $label | [join [dict get $r cq0] { / }] | [join [dict get $r cq1] { / }] | [join [dict get $r su] { / }] | [join [dict get $r en] { / }] | $dq | $de |\n"
        set prev [list $cq $e]
    }
}
# shares of the schematic -> PEX change
proc share {a b c d} {
    set tot [expr {$d - $a}]
    return [list [expr {($b-$a)/$tot}] [expr {($c-$b)/$tot}] [expr {($d-$c)/$tot}]]
}
foreach {who ws} [list ours {sch jx cx oxb} kit {kit kjx kcx kpex}] {
    set q [lmap w $ws {mean2 [dict get $res($w) cq0]}]
    set e [lmap w $ws {lindex [dict get $res($w) en] 0}]
    set sq($who) [share {*}$q]; set se($who) [share {*}$e]
    set fq($who) [expr {[lindex $q 3]/[lindex $q 0]}]; set fe($who) [expr {[lindex $e 3]/[lindex $e 0]}]
}
append o "\nSchematic to PEX, clock-to-Q (light load, mean of rise and fall) and toggling energy, split over the\nthree steps (junction areas / capacitance / resistance):\n\n"
foreach who {ours kit} {
    set nm [expr {$who eq "ours" ? $cell : $kcell}]
    append o [format "- %s: clock-to-Q x%.2f (%s), energy x%.2f (%s).\n" $nm $fq($who) \
        [join [lmap s $sq($who) {format %.0f%% [expr {100*$s}]}] { / }] $fe($who) \
        [join [lmap s $se($who) {format %.0f%% [expr {100*$s}]}] { / }]]
}
set oq [mean2 [dict get $res(oxb) cq0]]; set kq [mean2 [dict get $res(kpex) cq0]]
set oe [lindex [dict get $res(oxb) en] 0]; set ke [lindex [dict get $res(kpex) en] 0]
set sq0 [mean2 [dict get $res(sch) cq0]]; set kq0 [mean2 [dict get $res(kit) cq0]]
append o [format "- PEX against kit PEX (the like-for-like row): clock-to-Q x%.2f, energy x%.2f; schematic against kit\n  SPICE: clock-to-Q x%.2f, energy x%.2f.\n" \
    [expr {$oq/$kq}] [expr {$oe/$ke}] [expr {$sq0/$kq0}] [expr {[lindex [dict get $res(sch) en] 0]/[lindex [dict get $res(kit) en] 0]}]]

# capacitance totals and the extresist double count
proc sigsum {c rails} {
    set s 0.0
    dict for {n v} $c {
        if {$n in $rails} continue
        dict for {m x} [dict get $v to] { set s [expr {$s + ($m in $rails ? $x : $x/2.0)}] }
    }
    return $s
}
append o "\n## Capacitance in the extracted netlists\n\n"
append o "| cell | C-only netlist: C on signal nets fF | PEX netlist: C on signal nets fF | all C, C-only / PEX fF |\n|---|---|---|---|\n"
append o [format "| %s | %.2f | %.2f | %.2f / %.2f |\n" $cell [sigsum $cC $rails] [sigsum $cP $rails] [expr {[csum $cC {}]/2}] [expr {[csum $cP {}]/2}]]
append o [format "| %s | %.2f | %.2f | %.2f / %.2f |\n" $kcell [sigsum $kC $rails] [sigsum $kP $rails] [expr {[csum $kC {}]/2}] [expr {[csum $kP {}]/2}]]
append o "\nMagic's extresist (8.3.629 here) gives each resistor-network node its share of the net's *total*\n"
append o "capacitance, coupling included, as a capacitor to the substrate node; the coupling capacitors\n"
append o "between nets whose names survive (pins, rails) are written as well, so they count twice, and\n"
append o "coupling between two internal nets becomes capacitance to ground (no Miller effect).  This is\n"
append o "RTimothyEdwards/magic #550 on its tracker.  It holds for ours and the kit's PEX netlists alike, so the\n"
append o "PEX-vs-kit-PEX comparison stays like for like, but absolute PEX numbers carry it; row (c), the\n"
append o "C-only netlist, keeps every capacitor once and in place.\n"

# nets
append o "\n## Nets of $cell by capacitance\n\n"
append o "C: C-only netlist (every capacitor touching the net; to rails = to VPWR, VGND, VPB, VNB and the\n"
append o "substrate).  R: largest resistance between two device terminals of the net in the PEX network.\n"
append o "Geometry from Magic's .ext: area um2 / length um (half the perimeter) per layer.  Knock-out: the\n"
append o "bench on the C-only netlist with every capacitor on that net removed, minus row (c): what the\n"
append o "net's wiring costs (negative: faster or cheaper without it).  Knock-outs overlap (a coupling\n"
append o "capacitor goes with either net) and do not add up.\n\n"
append o "| net | extracted | gates: n, W x L um2 | C fF | to rails fF | largest coupling fF | PEX C fF | R ohm (resistors) | poly | li | met1 | met2 | estimate poly / li / met1 / met2 fF | diff um2 | knock-out: clk-Q rise / fall light ps | toggling energy fJ |\n"
append o "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
set cx $res(cx)
foreach e $ranked {
    lassign $e n c
    lassign [coupling [dict get $cC $n to] $rails] torails big bv
    set bigs [expr {$big eq "" ? "" : [format "%.2f (%s)" $bv [sname $big]]}]
    set rr [expr {[dict exists $rO $n] ? [format "%.0f (%d)" {*}[dict get $rO $n]] : ""}]
    set diff [geo $gO $n ndiff]; set pd [geo $gO $n pdiff]
    set dj ""
    foreach {k v} [list n $diff p $pd] { if {$v ne ""} { lappend dj "$k [string trim [lindex [split $v /] 0]]" } }
    set ko ""; set koe ""
    if {[info exists kres($n)]} {
        set r $kres($n)
        set ko "[ps [expr {[lindex [dict get $r cq0] 0] - [lindex [dict get $cx cq0] 0]}]] / [ps [expr {[lindex [dict get $r cq0] 1] - [lindex [dict get $cx cq0] 1]}]]"
        set koe [format %+.1f [expr {[lindex [dict get $r en] 0] - [lindex [dict get $cx en] 0]}]]
    }
    set es [join [lmap k {poly li m1 m2} {dash [est $gO $n $k]}] { / }]
    append o [format "| %s | %s | %s | %.2f | %.2f | %s | %.2f | %s | %s | %s | %s | %s | %s | %s | %s | %s |\n" \
        [sname $n] $n [gt $gtO $n] $c $torails $bigs [ctot $cP $n] $rr [geo $gO $n poly] [geo $gO $n li] [geo $gO $n m1] [geo $gO $n m2] $es [join $dj {, }] $ko $koe]
}
append o "\nWhat-ifs on the C-only netlist (row c), one session each:\n\n| netlist | clk-Q rise/fall light ns | clk-Q rise/fall heavy ns | setup D rise/fall ns | energy toggling / not toggling fJ |\n|---|---|---|---|---|\n"
foreach {w label} {cx "(c) as extracted" what:up "I1 and I2 pfets 0.64 um instead of 0.42 (junction areas as drawn)" what:nocpl "cn-cp coupling capacitor replaced by the same capacitor to ground on each net"} {
    set r [expr {$w eq "cx" ? $res(cx) : $kres($w)}]
    append o "| $label | [join [dict get $r cq0] { / }] | [join [dict get $r cq1] { / }] | [join [dict get $r su] { / }] | [join [dict get $r en] { / }] |\n"
}
append o "\nThe kit's cell, for scale (nets above 0.8 fF in its C-only netlist; names are the kit's):\n\n| net | gates: n, W x L um2 | C fF | to rails fF | R ohm (resistors) | poly | li | met1 | met2 | estimate poly / li / met1 / met2 fF |\n|---|---|---|---|---|---|---|---|---|---|\n"
set kr {}
dict for {n v} $kC { if {$n ni $rails && [dict get $v tot] > 0.8} { lappend kr [list $n [dict get $v tot]] } }
foreach e [lsort -real -decreasing -index 1 $kr] {
    lassign $e n c
    set torails 0.0
    dict for {m x} [dict get $kC $n to] { if {$m in $rails} { set torails [expr {$torails + $x}] } }
    set rr [expr {[dict exists $rK $n] ? [format "%.0f (%d)" {*}[dict get $rK $n]] : ""}]
    append o [format "| %s | %s | %.2f | %.2f | %s | %s | %s | %s | %s | %s |\n" $n [gt $gtK $n] $c $torails $rr \
        [geo $gK $n poly] [geo $gK $n li] [geo $gK $n m1] [geo $gK $n m2] \
        [join [lmap k {poly li m1 m2} {dash [est $gK $n $k]}] { / }]]
}

# ---------------------------------------------------------------- findings
# the prose is this study's reading of the tables above; every number in it
# comes from this run
proc ko {n what} {
    set x [dict get $::rev $n]
    if {![info exists ::kres($x)]} { error "net $n was not knocked out" }
    set r $::kres($x); set c $::res(cx)
    switch $what {
        r { expr {round(1000*([lindex [dict get $c cq0] 0] - [lindex [dict get $r cq0] 0]))} }
        f { expr {round(1000*([lindex [dict get $c cq0] 1] - [lindex [dict get $r cq0] 1]))} }
        e { format %.1f [expr {[lindex [dict get $c en] 0] - [lindex [dict get $r en] 0]}] }
    }
}
proc cn {n} { format %.2f [ctot $::cC [dict get $::rev $n]] }
proc g {n cls} { string trim [lindex [split [geo $::gO [dict get $::rev $n] $cls] /] 1] }
proc pct {l i} { format %.0f%% [expr {100*[lindex $l $i]}] }
set ecx [lindex [dict get $res(cx) en] 0]
set ecl [format %.0f [expr {[ko cn e] + [ko cp e]}]]
set cq {}; foreach w {sch jx cx oxb} { lappend cq [mean2 [dict get $res($w) cq0]] }
set kq {}; foreach w {kit kjx kcx kpex} { lappend kq [mean2 [dict get $res($w) cq0]] }
set wl [lmap w {XP1 XP2} {
    regexp -line "^$w\\s.*\\mw=(\\S+)" [slurp $sch] -> v; set v
}]
append o "\n## Causes in the layout, and what a layout designer can do\n\n"
proc wi {tag i} { expr {round(1000*([lindex [dict get $::res(cx) cq0] $i] - [lindex [dict get $::kres(what:$tag) cq0] $i]))} }
proc wie {tag} { format %+.1f [expr {[lindex [dict get $::kres(what:$tag) en] 0] - [lindex [dict get $::res(cx) en] 0]}] }
append o "1. **Capacitance, not resistance.**  Of the schematic-to-PEX clock-to-Q increase, [pct $sq(ours) 1] comes with\n"
append o "   the extracted capacitance (step c), [pct $sq(ours) 0] with the junction areas (b), [pct $sq(ours) 2] with the\n"
append o "   resistance (d); the kit's cell splits the same way ([pct $sq(kit) 1] / [pct $sq(kit) 0] / [pct $sq(kit) 2]).  Ours grows more\n"
append o "   (x[format %.2f $fq(ours)] against x[format %.2f $fq(kit)]) although its wiring capacitance is only a little larger (signal nets\n"
append o "   [format %.1f [sigsum $cC $rails]] against [format %.1f [sigsum $kC $rails]] fF): the same wiring sits on weaker drivers (every device of ours\n"
append o "   is 0.42 um wide but I7 and I8; the kit's clock inverters have 0.64 um pfets) and on the\n"
append o "   slave path itself.\n"
append o "2. **Clock nets cn and cp** ([cn cn] and [cn cp] fF, the two largest nets; the kit's two clock nets\n"
append o "   [format %.2f [ctot $kC a_27_47]] and [format %.2f [ctot $kC a_193_47]] fF).  Without their capacitors Q is faster by [ko cn r] / [ko cn f] ps (cn, rise / fall)\n"
append o "   and [ko cp r] / [ko cp f] ps (cp), and a toggling cycle costs [ko cn e] + [ko cp e] fJ less (of $ecx fJ in the C-only\n"
append o "   netlist; the clock runs whether Q toggles or not).  Their wiring: poly [g cn poly] / [g cp poly] um (each\n"
append o "   cut transmission-gate half has its own gate pad, and the lower-row I2 gate spans lanes B to NL),\n"
append o "   met1 [g cn m1] / [g cp m1] um of risers and met2 [g cn m2] / [g cp m2] um across the upper half of the cell\n"
append o "   (oxb::sdf::core: cn on met2 at y 2.80 and 3.95, cp at y 2.31 and 4.60, parallel 0.23 to 0.39 um\n"
append o "   apart).  cn and cp couple by [format %.2f [dict get $cC [dict get $rev cn] to [dict get $rev cp]]] fF and swing in opposite directions; as two\n"
append o "   capacitors to ground instead (what-if) Q would be [wi nocpl 0] / [wi nocpl 1] ps faster, energy per cycle [wie nocpl] fJ.  To act on:\n"
append o "   - upsize the I1 and I2 pfets to 0.64 um (the kit's): what-if [wi up 0] / [wi up 1] ps on clock-to-Q (the fall\n"
append o "     of Q waits for cp to rise), [wie up] fJ a cycle, setup of D [join [lmap i {0 1} {ps [expr {[lindex [dict get $kres(what:up) su] $i] - [lindex [dict get $res(cx) su] $i]}]}] { / }] ps (rise / fall);\n"
append o "     CLK itself is [cn CLK] fF, so the input pays little;\n"
append o "   - move cn and cp apart (a quiet net or a rail between their met2 runs, or one of them on li for\n"
append o "     the short hops), and drop met2 where li or met1 reaches: every via1 stack adds its landing pads;\n"
append o "   - shorten the gate pads' poly (the Rt row pads sit 0.32 um above lane P, the y 2.31 pads below\n"
append o "     lane NU) where the contact can move onto the gate's end.\n"
append o "3. **Slave path S -> SB -> Q**, on the clock-to-Q path itself: S ([cn S] fF) costs [ko S r] / [ko S f] ps and SB ([cn SB] fF)\n"
append o "   [ko SB r] / [ko SB f] ps.  S runs [g S li] um of li from the upper row (TG2/TGF2) down to the I6 gate in the\n"
append o "   lower row; SB is mostly poly ([g SB poly] um: the I8/I7 gates run from lane B to lane NL, plus the bridge in\n"
append o "   row Rb) and a met2 bridge.  To act on: keep I6 in the row of the TG2/TGF2 node so S stays short,\n"
append o "   and reach the output gates from their middle (li or met1 to a pad between lanes) rather than\n"
append o "   over a poly bridge from one end.\n"
proc dj {n} { format %.2f [dict get $::gO [dict get $::rev $n] ndiff a] }
append o "4. **Junction areas** ([ps [expr {[lindex $cq 1]-[lindex $cq 0]}]] ps; kit [ps [expr {[lindex $kq 1]-[lindex $kq 0]}]] ps).  Our devices are 0.42 um wide (output stage\n"
append o "   0.5/0.65), so drain diffusions weigh against the gates they load.  S and MB sit between gates\n"
append o "   0.68 um apart (contact-to-gate pitch 0.34 where a pad or an li riser passes): [dj S] and [dj MB] um2 a side,\n"
append o "   against [dj nd] um2 on an uncontacted stack node.  Where the riser can move, the 0.24 pitch shrinks them.\n"
append o "5. **Resistance** is small ([ps [expr {[lindex $cq 3]-[lindex $cq 2]}]] ps, kit [ps [expr {[lindex $kq 3]-[lindex $kq 2]}]] ps): a path between two device terminals of a net\n"
append o "   passes two diffusion contacts (585 ohm per p-diffusion and 185 ohm per n-diffusion contact in\n"
append o "   the tech file) and their diffusion, 0.7 to 1.6 kohm, the kit's cell the same.  No action needed.\n"
append o "6. **Energy**: the PEX netlist's lower energy than the C-only one ([lindex [dict get $res(oxb) en] 0] against $ecx fJ) is the\n"
append o "   extresist bookkeeping above (cn-cp coupling moved to ground loses its doubled swing: the what-if\n"
append o "   gives [wie nocpl] fJ of the [format %.1f [expr {[lindex [dict get $res(oxb) en] 0] - $ecx}]]), not a property of the layout.  The clock nets are the energy lever (about $ecl fJ of $ecx).\n"
set ksum 0.0; foreach {n net txt} $runs { set ksum [expr {$ksum + [dict get $kres($n) secs]}] }
append o "\nRun: [expr {[llength $runs]/3}] knock-out and what-if sessions, ngspice [format %.0f $ksum] s in all (three at a time, about\n"
append o "[format %.0f [expr {$ksum/3}]] s of wall time; a rerun reuses sessions whose netlist did not change);\n"
append o "bench sessions: [join [lmap w {sch jx cx oxb kit kjx kcx kpex} {string cat $w " " [dict get $res($w) secs] " s"}] {, }].\n"
set h [open $out w]; puts -nonewline $h $o; close $h
puts "wrote $out"
