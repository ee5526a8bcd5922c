# kit_models.tcl -- what the kit's models leave out, kept true (SPEC.md 4.5):
# read from the model files the benches load, never from a note.
#
#   1. sky130_fd_pr__nfet_01v8 (and the special_nfet_01v8 the kit flops
#      also use) has agidl = 0 (and no binned lagidl, wagidl, pagidl, nor
#      agisl) in every bin, in every model section the benches use: the
#      sections of the corners of SPEC.md 4.1, 4.3, 4.4 and their _mm twins
#      (retention, 8.7).  nfet GIDL is absent.
#   2. sky130_fd_pr__pfet_01v8_hvt has agidl != 0 in some bin of each of those
#      sections (pfet GIDL is modelled).
#   3. The well diodes the benches add (bias/wells.tcl: the sections'
#      ..._diode_ps2dn and ..._diode_pw2dn; bias/sleep.tcl: the kit's
#      ngspice library's ..._diode_ps2nw) give N = 1.0791 and no NS, so
#      ngspice scales their sidewall saturation current with temperature by
#      NS = 1 (its default), not by N.
# A card or bin the check cannot read (a missing file, a missing .ends, a
# parameter not given or not a plain number) is a failure, never a pass.
#
#   tclsh tests/kit_models.tcl check <root> <out> ?-subst <kit file> <copy>?...
#       <out> gets one line per finding; the last line printed is PASS or
#       FAIL.  -subst reads <copy> wherever the kit's <kit file> is loaded
#       (the self-test's planted copies).  Exit 1 on FAIL.
#   tclsh tests/kit_models.tcl files <root>
#       every kit file the check reads, one a line (its make rule's
#       prerequisites)
#   tclsh tests/kit_models.tcl selftest <root> <work>
#       the check on the kit as installed (must pass), on a kit that is not
#       there, and on copies of kit files with one planted fault each
#       (tests/cases/kit_models/edits.tcl), each past case failing by the
#       finding it names, each inside twin passing.  ok/BAD lines; exit 1 on
#       any BAD.
namespace eval km {
    variable subst {}
    variable parsed {}
    variable lines {}
    variable fails {}
    # the emission coefficient SPEC.md 4.5 states for the three well diodes
    variable n_stated 1.0791
    # ours use nfet_01v8; the kit flops, extracted or from their SPICE,
    # also special_nfet_01v8
    variable nfets {sky130_fd_pr__nfet_01v8 sky130_fd_pr__special_nfet_01v8}
    variable pfet sky130_fd_pr__pfet_01v8_hvt
    variable diodes {sky130_fd_pr__model__parasitic__diode_ps2dn sky130_fd_pr__model__parasitic__diode_pw2dn}
    variable ps2nw sky130_fd_pr__model__parasitic__diode_ps2nw
}

proc km::say {l} { variable lines; lappend lines $l }
proc km::fail {l} { variable fails; lappend fails $l; km::say "FAIL $l" }

# the text of a kit file, or of the copy standing in for it
proc km::text {path} {
    variable subst; variable texts
    set p [file normalize $path]
    if {[dict exists $subst $p]} { set p [dict get $subst $p] }
    if {[info exists texts($p)]} { return $texts($p) }
    if {![file exists $p]} { error "no file $p" }
    set h [open $p]; set texts($p) [read $h]; close $h
    return $texts($p)
}
# a kit path relative to the kit's root, for messages
proc km::rel {path} {
    set k [file normalize [file join $::env(PDK_ROOT) $::env(PDK)]]
    set p [file normalize $path]
    if {[string first $k/ $p] == 0} { return [string range $p [string length $k/] end] }
    return $p
}

# Every file a section of the combined library loads: its .include lines,
# and theirs, in order (a file once).
proc km::section_files {lib sec} {
    set t [km::text $lib]
    if {![regexp "\n\\.lib $sec\n(.*?)\n\\.endl $sec\n" $t -> body]} { error "no section $sec in [km::rel $lib]" }
    set files {}
    foreach {- p} [regexp -all -inline -line {^\s*\.include\s+"?([^"\s]+)"?} $body] {
        km::walk [file join [file dirname $lib] $p] files
    }
    return $files
}
proc km::walk {f var} {
    upvar $var files
    set f [file normalize $f]
    if {$f in $files} return
    lappend files $f
    foreach {- p} [regexp -all -inline -line -nocase {^\s*\.include\s+"?([^"\s]+)"?} [km::text $f]] {
        km::walk [file join [file dirname $f] $p] files
    }
}

# The cards of a file: a list of dicts
#   kind model: name type subckt line body (its text, continuations
#               joined; km::params reads its parameters)
#   kind subckt: name line ends (1 when its .ends was found) insts (the
#               instance lines, as lists of words)
# A card runs from its .model line over continuation, comment and blank
# lines; ";" and "$" start comments (the ngspice library's units).
proc km::parse {path} {
    variable parsed
    set key [file normalize $path]
    if {[dict exists $parsed $key]} { return [dict get $parsed $key] }
    set ls [split [km::text $path] \n]
    set cards {}; set sub ""; set subi -1; set n [llength $ls]
    for {set i 0} {$i < $n} {incr i} {
        set l [lindex $ls $i]
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $l -> name]} {
            if {$sub ne ""} { error "[km::rel $path]:[expr {$i+1}]: .subckt $name inside .subckt $sub (no .ends)" }
            set sub $name; lappend cards [dict create kind subckt name $name line [expr {$i+1}] ends 0 insts {}]
            set subi [expr {[llength $cards]-1}]
            continue
        }
        if {[regexp -nocase {^\s*\.ends\M} $l]} {
            if {$sub eq ""} { error "[km::rel $path]:[expr {$i+1}]: .ends outside a .subckt" }
            lset cards $subi [dict replace [lindex $cards $subi] ends 1]
            set sub ""; continue
        }
        if {$sub ne "" && [regexp -nocase {^\s*([mdx]\S*)\s} $l]} {
            set c [lindex $cards $subi]
            dict lappend c insts [regexp -all -inline {\S+} $l]
            lset cards $subi $c
            continue
        }
        if {![regexp -nocase {^\s*\.model\s+(\S+)\s+(\S+)(.*)$} $l -> name type rest]} continue
        set start [expr {$i+1}]
        # a line's comment (";" or "$" to its end) is no part of the card
        regsub {[;$].*$} $rest "" body
        while {$i+1 < $n} {
            set nx [lindex $ls $i+1]
            if {[regexp {^\s*\+(.*)$} $nx -> more]} { regsub {[;$].*$} $more "" more; append body " " $more; incr i; continue }
            if {[regexp {^\s*(\*.*)?$} $nx]} { incr i; continue }
            break
        }
        lappend cards [dict create kind model name $name type [string tolower $type] subckt $sub line $start body $body]
    }
    if {$sub ne ""} { error "[km::rel $path]: .subckt $sub has no .ends" }
    dict set parsed $key $cards
    return $cards
}

# a model card's parameters: dict lower-case name -> list of its values, in
# order (a value: a number, a {...} or '...' expression, or one word); read
# when asked (most cards of a file are never asked)
proc km::params {f c} {
    variable pcache
    set k $f:[dict get $c line]
    if {![info exists pcache($k)]} {
        set p {}
        foreach {- n v} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^\}]*\}|'[^']*'|[^\s=]+)} [dict get $c body]] {
            dict lappend p [string tolower $n] $v
        }
        set pcache($k) $p
    }
    return $pcache($k)
}
# a plain SPICE number (no scale suffix, no expression), or ""
proc km::num {v} {
    if {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} { return [expr {double($v)}] }
    return ""
}

# the one definition of subckt <name> among files: {file card}
proc km::find_subckt {files name} {
    set found {}
    foreach f $files {
        # (a file that cannot hold it is not parsed: most of the section)
        if {![regexp -nocase "\\.subckt\\s+[string map {. \\.} $name]\\s" [km::text $f]]} continue
        foreach c [km::parse $f] {
            if {[dict get $c kind] eq "subckt" && [string equal -nocase [dict get $c name] $name]} { lappend found [list $f $c] }
        }
    }
    if {[llength $found] != 1} {
        error "subckt $name is defined [llength $found] times in the files the section loads[expr {[llength $found] ? ": [join [lmap x $found {format %s:%s [km::rel [lindex $x 0]] [dict get [lindex $x 1] line]}] {, }]" : ""}]"
    }
    return [lindex $found 0]
}
# the model cards inside subckt card sc of file f
proc km::models_in {f sc} {
    set out {}
    foreach c [km::parse $f] {
        if {[dict get $c kind] eq "model" && [string equal -nocase [dict get $c subckt] [dict get $sc name]]} { lappend out $c }
    }
    return $out
}
# where a card is, for messages
proc km::at {f c} { return "[dict get $c name] ([km::rel $f]:[dict get $c line])" }

# a transistor subckt's bins: {file {bin cards}}; its M line names the
# binned model, every card inside is one of its bins
proc km::bins {files name type} {
    lassign [km::find_subckt $files $name] f sc
    set ms [lmap i [dict get $sc insts] {if {[string match -nocase m* [lindex $i 0]]} {set i} else continue}]
    if {[llength $ms] != 1} { error "subckt $name ([km::rel $f]:[dict get $sc line]) has [llength $ms] transistor lines, not 1" }
    set base [lindex $ms 0 5]
    set bins {}
    foreach c [km::models_in $f $sc] {
        if {![regexp "^[string map {. \\.} $base]\\.(\[0-9\]+)$" [dict get $c name]] || [dict get $c type] ne $type} {
            error "subckt $name: card [km::at $f $c] is not a $type bin of its model $base"
        }
        lappend bins $c
    }
    if {![llength $bins]} { error "subckt $name ([km::rel $f]:[dict get $sc line]) holds no bin of its model $base" }
    return [list $f $bins]
}

# one parameter of a card as a plain number; absent: the default given
proc km::param {f c k {default ""}} {
    set p [km::params $f $c]
    if {![dict exists $p $k]} {
        if {$default eq ""} { error "[km::at $f $c] gives no $k" }
        return $default
    }
    set vs [dict get $p $k]
    if {[llength $vs] != 1} { error "[km::at $f $c] gives $k [llength $vs] times" }
    set v [km::num [lindex $vs 0]]
    if {$v eq ""} { error "[km::at $f $c]: $k = [lindex $vs 0] is not a plain number" }
    return $v
}

# ---------------------------------------------------------------- check
proc km::check_section {lib sec} {
    variable nfets; variable pfet; variable diodes; variable n_stated
    set files [km::section_files $lib $sec]
    # nfet: every GIDL/GISL amplitude, binned or not, is 0
    foreach nfet $nfets {
        lassign [km::bins $files $nfet nmos] f bins
        set bad {}
        foreach c $bins {
            set a [km::param $f $c agidl]
            if {$a != 0} { lappend bad "[km::at $f $c]: agidl = $a" }
            foreach k {lagidl wagidl pagidl agisl lagisl wagisl pagisl} {
                set v [km::param $f $c $k 0]
                if {$v != 0} { lappend bad "[km::at $f $c]: $k = $v" }
            }
        }
        if {[llength $bad]} {
            km::fail "section $sec: $nfet has a GIDL parameter != 0 in [llength $bad] of [llength $bins] bins: [join $bad {; }]"
        } else {
            km::say "ok section $sec: $nfet, [llength $bins] bins ([km::rel $f]), agidl = 0 in every one, no lagidl/wagidl/pagidl/agisl"
        }
    }
    # pfet_01v8_hvt: agidl given, a number, not 0 somewhere
    lassign [km::bins $files $pfet pmos] f bins
    set nz 0
    foreach c $bins { if {[km::param $f $c agidl] != 0} { incr nz } }
    if {$nz == 0} {
        km::fail "section $sec: $pfet has agidl = 0 in every one of its [llength $bins] bins ([km::rel $f]): pfet GIDL absent too"
    } else {
        km::say "ok section $sec: $pfet, agidl != 0 in $nz of [llength $bins] bins ([km::rel $f])"
    }
    # the well diodes of bias/wells.tcl
    foreach d $diodes {
        lassign [km::find_subckt $files $d] df sc
        set ds [lmap i [dict get $sc insts] {if {[string match -nocase d* [lindex $i 0]]} {set i} else continue}]
        if {[llength $ds] != 1} { error "subckt $d ([km::rel $df]:[dict get $sc line]) has [llength $ds] diode lines, not 1" }
        set mn [lindex $ds 0 3]
        set cs [lmap c [km::models_in $df $sc] {if {[string equal -nocase [dict get $c name] $mn]} {set c} else continue}]
        if {[llength $cs] != 1} { error "subckt $d ([km::rel $df]:[dict get $sc line]): [llength $cs] cards of its model $mn inside it, not 1" }
        km::diode_card "section $sec: $d" $df [lindex $cs 0]
    }
}
# a diode card: N as stated, no NS
proc km::diode_card {who f c} {
    variable n_stated
    set n [km::param $f $c n]
    set js [km::param $f $c js]; set jsw [km::param $f $c jsw]
    if {[dict exists [km::params $f $c] ns]} {
        km::fail "$who: card [km::at $f $c] gives ns = [lindex [dict get [km::params $f $c] ns] 0]: ngspice no longer scales its sidewall current by NS = 1 (SPEC.md 4.5 and reports/sleep.md say it does)"
    } elseif {$n != $n_stated} {
        km::fail "$who: card [km::at $f $c] gives n = $n, not the $n_stated SPEC.md 4.5 states"
    } else {
        km::say "ok $who: card [km::at $f $c]: n = $n, no ns (ngspice: NS = 1), js = $js, jsw = $jsw"
    }
}
# the sections the benches load: each corner's and its _mm twin
proc km::sections {root} {
    source $root/tcl/spec.tcl
    set out {}
    foreach p {corner bcorner scorner} {
        foreach id [::spec::ids $p.*] {
            set s [lindex [split [::spec::value $id] ,] 0]
            foreach x [list $s ${s}_mm] { if {$x ni $out} { lappend out $x } }
        }
    }
    if {![llength $out]} { error "no corner in spec/limits.txt" }
    return $out
}
proc km::check_main {root out} {
    variable ps2nw; variable fails; variable lines
    set kit [file join $::env(PDK_ROOT) $::env(PDK)]
    set lib $kit/libs.tech/combined/sky130.lib.spice
    if {[catch {
        set secs [km::sections $root]
        foreach s $secs { km::check_section $lib $s }
        # the kit's nwell diode (bias/sleep.tcl, oxb::sleep::ps2nw_lines)
        set nf $kit/libs.tech/ngspice/parasitics/$ps2nw.model.spice
        set cs [lmap c [km::parse $nf] {if {[dict get $c kind] eq "model" && [string equal -nocase [dict get $c name] $ps2nw]} {set c} else continue}]
        if {[llength $cs] != 1} { error "[km::rel $nf]: [llength $cs] cards of $ps2nw, not 1" }
        km::diode_card $ps2nw $nf [lindex $cs 0]
    } err]} {
        km::fail "the kit's model files could not be read: $err"
    }
    set h [open $out w]; puts $h [join $lines \n]; close $h
    if {[llength $fails]} {
        puts "FAIL the kit's models: [llength $fails] findings (SPEC.md 4.5); first: [lindex $fails 0]"
        return 1
    }
    puts "PASS the kit's models (SPEC.md 4.5), sections [join $secs {, }]: nfet_01v8 and special_nfet_01v8 agidl = 0 in every bin, pfet_01v8_hvt agidl != 0, the well diodes ps2dn/pw2dn/ps2nw N = $::km::n_stated and no NS"
    return 0
}

# ---------------------------------------------------------------- self-test
proc km::st_say {ok what} { if {$ok} { puts "ok   $what" } else { puts "BAD  $what"; incr ::km::bad } }
# the check in a child tclsh: {status output}; env: a dict of variables
# set for it alone
proc km::st_run {root work tag subst {env {}}} {
    set args {}
    dict for {k v} $subst { lappend args -subst $k $v }
    set pre [list env {*}[lmap {k v} $env {string cat $k = $v}]]
    set st [catch {exec {*}$pre tclsh [info script] check $root $work/$tag.txt {*}$args 2>@1} out]
    regsub {\n?child process exited abnormally$} $out "" out
    return [list $st $out]
}
# the edit procs of tests/cases/kit_models/edits.tcl, on a text: each
# changes the text or fails by name
proc km::card_span {t name} {
    # the .model line of card <name> and the end of its card (the next line
    # that is neither continuation, comment nor blank)
    if {![regexp -indices -line -nocase "^\\s*\\.model\\s+[string map {. \\.} $name]\\s.*$" $t m]} { error "no card $name" }
    set s [lindex $m 0]; set e [expr {[lindex $m 1]+1}]
    while {$e < [string length $t]} {
        set nl [string first \n $t [expr {$e+1}]]
        if {$nl < 0} { set nl [string length $t] }
        set l [string range $t [expr {$e+1}] [expr {$nl-1}]]
        if {![regexp {^\s*(\+.*|\*.*)?$} $l]} break
        set e $nl
    }
    return [list $s $e]
}
# set parameter k of card name to v (the first "k = value" in the card)
proc km::e_set {t name k v} {
    lassign [km::card_span $t $name] s e
    set card [string range $t $s $e]
    if {![regsub -nocase "(\[\\s+\])$k\\s*=\\s*\[^\\s\]+" $card "\\1$k = $v" card]} { error "card $name gives no $k" }
    return [string replace $t $s $e $card]
}
# a line added at the end of card name
proc km::e_add {t name line} {
    lassign [km::card_span $t $name] s e
    return "[string range $t 0 [expr {$e-1}]]\n$line[string range $t $e end]"
}
# parameter k of card name removed
proc km::e_del {t name k} {
    lassign [km::card_span $t $name] s e
    set card [string range $t $s $e]
    if {![regsub -nocase "(\[\\s+\])$k\\s*=\\s*\[^\\s\]+" $card "\\1" card]} { error "card $name gives no $k" }
    return [string replace $t $s $e $card]
}
# parameter k set to v in every card whose name matches the glob pattern
# pat, but those listed in keep
proc km::e_set_all {t pat k v {keep {}}} {
    set names [lsort -unique [lmap {- n} [regexp -all -inline -line -nocase {^\s*\.model\s+(\S+)\s} $t] {if {[string match $pat $n] && $n ni $keep} {set n} else continue}]]
    if {![llength $names]} { error "no card matches $pat" }
    foreach n $names { set t [km::e_set $t $n $k $v] }
    return $t
}
# an edit (op args...) applied inside subckt name only (a card name the
# file gives in several subckts)
proc km::e_sub {t name op args} {
    set q [string map {. \\.} $name]
    if {![regexp -indices -line -nocase "^\\s*\\.subckt\\s+${q}(\\s.*)?$" $t a]} { error "no subckt $name" }
    if {![regexp -indices -start [lindex $a 1] -line -nocase "^\\s*\\.ends\\s+$q\\s*$" $t z]} { error "subckt $name has no .ends $name" }
    set s [lindex $a 0]; set e [lindex $z 1]
    return [string replace $t $s $e [km::e_$op [string range $t $s $e] {*}$args]]
}
# the text cut before the first line holding s
proc km::e_cut {t s} {
    set i [string first $s $t]
    if {$i < 0} { error "no text '$s'" }
    return [string range $t 0 [expr {[string last \n $t $i]}]]
}

proc km::selftest_main {root work} {
    set ::km::bad 0
    file delete -force $work; file mkdir $work
    set kit [file normalize [file join $::env(PDK_ROOT) $::env(PDK)]]
    # as installed
    lassign [km::st_run $root $work asis {}] st out
    km::st_say [expr {$st == 0 && [regexp -line {^PASS } $out]}] "the kit as installed passes: [lindex [split [string trim $out] \n] end]"
    # no kit: the made-up name nokit
    lassign [km::st_run $root $work nokit {} {PDK nokit}] st out
    km::st_say [expr {$st != 0 && [regexp {FAIL .*could not be read: .*no (file|section)} $out]}] "a kit that is not there (PDK=nokit) fails: [lindex [split [string trim $out] \n] end]"
    # planted faults, each in a copy of one kit file
    set cases [source $root/tests/cases/kit_models/edits.tcl]
    if {![llength $cases] || [llength $cases] % 5} { puts "BAD  tests/cases/kit_models/edits.tcl is not a list of tag side file edit expect"; return 1 }
    set tags {}
    foreach {tag side f edit expect} $cases {
        if {$tag in $tags} { km::st_say 0 "case $tag: the tag twice"; continue }
        lappend tags $tag
        if {$side ni {past inside}} { km::st_say 0 "case $tag: side $side is neither past nor inside"; continue }
        set src [file join $kit $f]
        set copy $work/$tag.[file tail $f]
        if {$edit eq "missing"} {
            # the file gone: the copy is never written
            file delete -force $copy
        } else {
            if {![file exists $src]} { km::st_say 0 "case $tag: no kit file $f"; continue }
            set h [open $src]; set t [read $h]; close $h
            set cmd [lindex $edit 0]
            if {[catch {set t2 [km::e_$cmd $t {*}[lrange $edit 1 end]]} e]} { km::st_say 0 "case $tag: the edit did not apply: $e"; continue }
            if {$t2 eq $t} { km::st_say 0 "case $tag: the edit changed nothing"; continue }
            set h [open $copy w]; puts -nonewline $h $t2; close $h
        }
        lassign [km::st_run $root $work $tag [dict create [file normalize $src] $copy]] st out
        set last [lindex [split [string trim $out] \n] end]
        if {$side eq "past"} {
            km::st_say [expr {$st != 0 && [regexp -line {^FAIL } $last] && [regexp -- $expect $out]}] "case $tag (past) fails by its finding /$expect/: $last"
        } else {
            km::st_say [expr {$st == 0 && [regexp -line {^PASS } $last]}] "case $tag (inside) passes: $last"
        }
    }
    puts "[expr {[llength $tags] + 2 - $::km::bad}] of [expr {[llength $tags] + 2}] self-test cases ok"
    return [expr {$::km::bad ? 1 : 0}]
}

# ---------------------------------------------------------------- main
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set mode [lindex $argv 0]
    if {![info exists ::env(PDK_ROOT)] || ![info exists ::env(PDK)]} { puts "FAIL kit_models: PDK_ROOT and PDK must be set"; exit 1 }
    switch -- $mode {
        check {
            lassign [lrange $argv 1 2] root out
            foreach {o k c} [lrange $argv 3 end] {
                if {$o ne "-subst" || $c eq ""} { puts "FAIL kit_models: usage: check <root> <out> ?-subst <kit file> <copy>?..."; exit 2 }
                dict set km::subst [file normalize $k] [file normalize $c]
            }
            exit [km::check_main [file normalize $root] $out]
        }
        files {
            # every kit file the check reads (its make rule's prerequisites);
            # nothing when the kit is not there (the check then fails)
            set root [file normalize [lindex $argv 1]]
            set kit [file join $::env(PDK_ROOT) $::env(PDK)]
            set fs {}
            catch {
                foreach sec [km::sections $root] {
                    foreach f [km::section_files $kit/libs.tech/combined/sky130.lib.spice $sec] { if {$f ni $fs} { lappend fs $f } }
                }
            }
            set nf [file normalize $kit/libs.tech/ngspice/parasitics/$km::ps2nw.model.spice]
            if {[file exists $nf]} { lappend fs $nf }
            if {[llength $fs]} { lappend fs [file normalize $kit/libs.tech/combined/sky130.lib.spice] }
            puts [join $fs \n]
            exit 0
        }
        selftest {
            lassign [lrange $argv 1 2] root work
            exit [km::selftest_main [file normalize $root] [file normalize $work]]
        }
        default { puts "usage: tclsh tests/kit_models.tcl check <root> <out> ?-subst <kit file> <copy>?... | selftest <root> <work>"; exit 2 }
    }
}
