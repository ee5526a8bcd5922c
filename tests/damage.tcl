# damage.tcl -- run the damage cases of one group in a scratch copy of the
# sources and write one result per case (tests/damage_cases.tcl says what a
# case is).
#
#   tclsh tests/damage.tcl <root> -list
#       one line per group: group|case,case,...|seed,seed,...|cell,cell,...
#       (mk/damage.mk; the cells are those whose build the copy receives)
#   tclsh tests/damage.tcl <root> <group> <copy dir> <results dir>
#       runs the group; writes <results dir>/damage_<case>.res for each case
#
# Verdicts.  A past case PASSes when every check it names FAILs and the FAIL
# line matches the reason it names; a just-inside twin PASSes when every check
# it names PASSes.  A check that left no result (the copy did not build), an
# edit that did not apply, a prebuild that failed or a measured value away
# from where the case should sit is a harness error: the case FAILs, never
# counts as caught.  A check that failed for another reason (a crashed tool
# names itself there) is not a catch either.  A case with `alone CELL` also
# needs every other check of CELL to PASS on the copy (N/A counts neither
# way); its result says how many did ("alone: N other checks passed").
# Between cases the edited files get their text back (with a new time, so
# make rebuilds what the edit changed).  The exit status is 0 when every case
# has a result; the results carry the verdicts.
set root [file normalize [lindex $argv 0]]
source $root/tests/damage_cases.tcl
damage::load $root

if {[lindex $argv 1] eq "-list"} {
    dict for {g spec} $damage::groups {
        set cs [damage::group_cases $g]
        if {![llength $cs]} { puts stderr "damage group $g has no case"; exit 1 }
        puts "$g|[join $cs ,]|[join [dict get $spec seed] ,]|[join [dict get $spec build] ,]"
    }
    exit 0
}

lassign [lrange $argv 1 end] group dir results
if {![dict exists $damage::groups $group]} { puts "unknown damage group '$group' (groups: [dict keys $damage::groups])"; exit 2 }
set dir [file normalize $dir]
set results [file normalize $results]
set G [dict get $damage::groups $group]
set cases [damage::group_cases $group]
set ::damage::dir $dir
set ::damage::log $dir.log

# bytes in, bytes out: an edited file (a GDS too) gets back exactly what it held
proc damage::slurp {f} { set h [open $f rb]; set t [read $h]; close $h; return $t }
proc damage::spit {f t} { set h [open $f wb]; puts -nonewline $h $t; close $h }
proc damage::say {msg} { set h [open $::damage::log a]; puts $h $msg; close $h }

# ---------------------------------------------------------------- the copy
file delete -force $dir $dir.log
file mkdir $dir
set files [exec git -C $root ls-files -co --exclude-standard]
exec tar -C $root -cf $dir/src.tar {*}$files
exec tar -C $dir -xf $dir/src.tar
file delete $dir/src.tar
set seedopts {}
set harness_error ""
foreach s [dict get $G seed] {
    if {![file exists $root/$s]} { set harness_error "seed $s is not built in $root"; break }
    file mkdir [file dirname $dir/$s]
    exec cp -p $root/$s $dir/$s
    lappend seedopts -o $dir/$s
}
# a cell's whole build, times kept (the sources' times were kept by tar):
# the copy's make finds it up to date and reruns only what an edit reaches
if {$harness_error eq "" && [llength [dict get $G build]]} {
    # every cell's layout (each cell's context holds them all) and the run's
    # tech files, where the project has them
    set paths [lmap p {build/mag build/tech} {expr {[file exists $root/$p] ? $p : [continue]}}]
    foreach c [dict get $G build] {
        set mine [glob -nocomplain -directory $root/build */$c */$c.*]
        if {![llength [lsearch -all -inline -glob $mine */results/$c.*]]} {
            set harness_error "the build of $c (its check results) is not in $root/build"; break
        }
        foreach p $mine {
            set rel [string range $p [string length $root/] end]
            if {![string match build/damage/* $rel]} { lappend paths $rel }
        }
    }
    foreach rel $paths {
        if {$harness_error ne ""} break
        if {![file exists $root/$rel]} { set harness_error "$rel is not built in $root"; break }
        file mkdir [file dirname $dir/$rel]
        if {[catch {exec cp -a $root/$rel [file dirname $dir/$rel]/} err]} { set harness_error "cannot copy $rel: $err"; break }
    }
}
# the copy's make sees none of the calling run's variables (make exports
# command-line ones such as CELL, CORNER, RUN to the environment)
set ::damage::make [list env -u MAKEFLAGS -u MAKEOVERRIDES -u MFLAGS -u MAKELEVEL -u CELL -u CORNER -u RUN -u VIEW \
                        make -C $dir --no-print-directory -j2 {*}$seedopts]
proc damage::make {args} {
    damage::say "## make $args"
    if {[catch {exec {*}$::damage::make {*}$args >>& $::damage::log}]} { return 1 }
    return 0
}
if {$harness_error eq "" && [llength [dict get $G prebuild]]} {
    if {[damage::make {*}[lmap t [dict get $G prebuild] {string cat $dir/ $t}]]} {
        set harness_error "the copy did not build its prebuild targets ([dict get $G prebuild]); see [file tail $dir].log"
    }
}

# ---------------------------------------------------------------- edit procs
# (file names relative to the copy's root; each edited file is restored
# after the case)
proc damage::path {f} { return [file join $::damage::dir $f] }
proc damage::keep {f} {
    variable saved
    if {![dict exists $saved $f]} { dict set saved $f [damage::slurp [damage::path $f]] }
}
# replace the one occurrence of old by new
proc damage::replace {file old new} {
    damage::keep $file
    set t [damage::slurp [damage::path $file]]
    set n 0; set s 0
    while {[set p [string first $old $t $s]] >= 0} { incr n; set s [expr {$p+1}] }
    if {$n != 1} { error "the text to replace occurs $n times in $file, want 1: [string range $old 0 60]" }
    set p [string first $old $t]
    damage::spit [damage::path $file] [string replace $t $p [expr {$p+[string length $old]-1}] $new]
}
# Liberty: the text span of one cell's group
proc damage::lib_cell {t cell} {
    set i [string first "cell (\"$cell\") \{" $t]
    if {$i < 0} { error "no group of cell $cell" }
    set depth 0
    for {set j [string first "\{" $t $i]} {$j < [string length $t]} {incr j} {
        switch -- [string index $t $j] { "\{" { incr depth } "\}" { if {[incr depth -1] == 0} break } }
    }
    return [list $i $j]
}
# the position and text of the number KEY gives in CELL's group: the first
# value of its table (KEY names a table group) or the number after KEY
set ::damage::num {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
proc damage::lib_number {t cell key} {
    lassign [damage::lib_cell $t $cell] i j
    set k [string first $key $t $i]
    if {$k < 0 || $k > $j} { error "no '$key' in the group of $cell" }
    set from [expr {$k + [string length $key]}]
    if {[regexp -start $from {\A\s*\(\s*"[^"]*"\s*\)\s*\{} $t]} {
        set from [string first "values (" $t $from]
        if {$from < 0 || $from > $j} { error "table $key of $cell has no values" }
    }
    if {![regexp -start $from -indices $::damage::num $t idx]} { error "no number after '$key' in $cell" }
    lassign $idx a b
    return [list $a $b [string range $t $a $b]]
}
# set the number KEY gives in CELL's group of FILE to the same number in REF
# (the cell's regenerated group) times FACTOR plus OFFSET; returns "old -> new"
proc damage::lib_set {file ref cell key factor {offset 0}} {
    damage::keep $file
    set r [lindex [damage::lib_number [damage::slurp [damage::path $ref]] $cell $key] 2]
    set t [damage::slurp [damage::path $file]]
    lassign [damage::lib_number $t $cell $key] a b old
    set new [format %.6g [expr {$r * $factor + $offset}]]
    damage::spit [damage::path $file] [string replace $t $a $b $new]
    damage::say "lib_set $file $cell '$key': regenerated $r, committed $old -> $new (x $factor + $offset)"
    return "$r -> $new"
}
# scale every value of the first KEY table in CELL's group of FILE
proc damage::table_scale {file cell key factor} {
    damage::keep $file
    set t [damage::slurp [damage::path $file]]
    lassign [damage::lib_cell $t $cell] i j
    set k [string first "$key (" $t $i]
    if {$k < 0 || $k > $j} { error "no table $key in the group of $cell" }
    set v [string first "values (" $t $k]
    set e [string first ");" $t $v]
    set vals [string range $t [expr {$v+8}] [expr {$e-1}]]
    set out ""; set p 0
    foreach m [regexp -all -inline -indices $::damage::num $vals] {
        lassign $m a b
        append out [string range $vals $p [expr {$a-1}]] [format %.6g [expr {[string range $vals $a $b] * $factor}]]
        set p [expr {$b+1}]
    }
    append out [string range $vals $p end]
    damage::spit [damage::path $file] [string replace $t [expr {$v+8}] [expr {$e-1}] $out]
}
# arc re-simulation: scale CELL's KIND table so that, at the point the arc
# check re-simulates, the table gives K times the simulated value.  The
# simulated and table values come from the arc check's report of the
# unchanged cell (the group's prebuild runs it), read once.
proc damage::arc_scale {file cell kind k} {
    variable arcbase
    if {![info exists arcbase($cell,$kind)]} {
        set rpt [damage::path build/sim/$cell.arc.txt]
        if {![file exists $rpt]} { error "no arc report of the unchanged $cell (build/sim/$cell.arc.txt)" }
        if {![regexp -line "^$kind \\S+ .*simulated (\\S+) ns, table (\\S+) ns" [damage::slurp $rpt] -> sim tbl]} {
            error "no $kind line in build/sim/$cell.arc.txt"
        }
        set arcbase($cell,$kind) [list $sim $tbl]
    }
    lassign $arcbase($cell,$kind) sim tbl
    damage::table_scale $file $cell $kind [expr {$k * $sim / $tbl}]
    damage::say "arc_scale $cell $kind: simulated $sim ns, table $tbl ns, scaled to [expr {$k*$sim}] ns"
}
# a command run in the copy's root (a KLayout script, say)
proc damage::run {args} {
    damage::say "## run $args"
    set here [pwd]; cd $::damage::dir
    set st [catch {exec {*}$args >>& $::damage::log} err]
    cd $here
    if {$st} { error "'[join $args]' failed: see [file tail $::damage::log]" }
}
# a file is "written" by an edit the case does with a command (damage::run)
proc damage::writes {args} { foreach f $args { damage::keep $f } }

# ---------------------------------------------------------------- the cases
proc damage::result {name line} {
    damage::spit $::results/damage_$name.res "$line\n"
    damage::say $line
    puts $line
}
file mkdir $results
foreach name $cases {
    set c [dict get $damage::cases $name]
    set what "damage $name ([dict get $c side]: [dict get $c gate], [dict get $c kind], limit [dict get $c limit], value [dict get $c value])"
    damage::say "\n######## $name"
    if {$harness_error ne ""} { damage::result $name "FAIL $what: harness error: $harness_error"; continue }
    set damage::saved [dict create]
    set errmsg ""
    if {[catch {namespace eval ::damage::ed [dict get $c edit]} err]} {
        set errmsg "harness error: the edit did not apply: $err"
    }
    set checks {}
    foreach {chk re} [dict get $c expect] { lappend checks $chk }
    set verdicts {}
    if {$errmsg eq ""} {
        foreach chk $checks { file delete $dir/build/results/$chk.res }
        damage::make -k {*}[lmap chk $checks {string cat $dir/build/results/ $chk .res}]
        foreach {chk re} [dict get $c expect] {
            set r $dir/build/results/$chk.res
            if {![file exists $r]} {
                lappend verdicts "harness error: $chk left no result (the copy did not build; see [file tail $dir].log)"
                continue
            }
            set line [string trim [damage::slurp $r]]
            if {[dict get $c side] eq "inside"} {
                if {[string match "PASS *" $line]} { lappend verdicts "ok: $chk passed" } else { lappend verdicts "BAD: the just-inside twin fails $chk: $line" }
            } elseif {[string match "PASS *" $line]} {
                lappend verdicts "BAD: NOT caught by $chk: $line"
            } elseif {![string match "FAIL *" $line]} {
                lappend verdicts "BAD: $chk gave neither PASS nor FAIL: $line"
            } elseif {[regexp -nocase -- $re $line]} {
                lappend verdicts "ok: caught by $chk for its reason: [string range $line 5 end]"
            } else {
                lappend verdicts "BAD: $chk failed, not for its reason /$re/ (a tool failure is no catch): $line"
            }
        }
        # alone: every other check of the cell passes on the copy (make reruns
        # those the edit reached; the rest are this run's results)
        if {[dict exists $c alone]} {
            set cell [dict get $c alone]
            if {[catch {exec -ignorestderr {*}$::damage::make -s cell-checks} all] || ![llength [lindex [split [string trim $all] \n] end]]} {
                lappend verdicts "harness error: make cell-checks gave no check list: $all"
            } else {
                set all [lindex [split [string trim $all] \n] end]
                set others [lmap k $all {expr {"$cell.$k" in $checks ? [continue] : "$cell.$k"}}]
                if {![llength $others]} { lappend verdicts "harness error: $cell has no check but those named" }
                damage::make -k {*}[lmap chk $others {string cat $dir/build/results/ $chk .res}]
                set npass 0; set nna 0; set lone 1
                foreach chk $others {
                    set r $dir/build/results/$chk.res
                    set line [expr {[file exists $r] ? [string trim [damage::slurp $r]] : ""}]
                    if {[string match "PASS *" $line]} { incr npass
                    } elseif {[string match "N/A *" $line]} { incr nna
                    } else {
                        set lone 0
                        lappend verdicts "BAD: not alone: $chk [expr {$line eq "" ? "left no result" : "gave: $line"}]"
                    }
                }
                if {$lone} { lappend verdicts "alone: $npass other checks passed[expr {$nna ? " ($nna N/A)" : ""}]" }
            }
        }
        # where the case sits: the measured value
        if {[dict exists $c measure]} {
            lassign [dict get $c measure] mf mre
            set got ""
            if {[file exists $dir/$mf]} { regexp -line -- $mre [damage::slurp $dir/$mf] -> got }
            if {$got eq ""} {
                lappend verdicts "harness error: no measured value /$mre/ in $mf"
            } else {
                lappend verdicts "measured $got"
                if {[dict exists $c near]} {
                    lassign [dict get $c near] want tol
                    if {![string is double -strict $got] || abs($got - $want) > $tol} {
                        lappend verdicts "harness error: measured $got, the case should sit within $tol of $want"
                    }
                }
            }
        }
    } else {
        lappend verdicts $errmsg
    }
    # give the edited files their text back
    dict for {f t} $damage::saved { damage::spit [damage::path $f] $t }
    set bad [lsearch -all -inline -regexp $verdicts {^(BAD|harness error)}]
    damage::result $name "[expr {[llength $bad] ? "FAIL" : "PASS"}] $what: [join $verdicts {; }]"
}
exit 0
