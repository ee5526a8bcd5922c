# versions.tcl -- the tools and the kit that the results were made with.
# usage: tclsh tcl/versions.tcl [report]     (default reports/versions.md)
# env: PDK_ROOT, PDK (default sky130A)
#
# Checks every tool the flow runs, by name on PATH and by version, against the
# table below (the one place the versions are written), and the kit
# ($PDK_ROOT/$PDK must be sky130A; its own record, .config/nodeinfo.json,
# against the same table).  Writes the report and exits 1 naming each missing
# tool or version other than the expected one, 0 when all match.
#
# A version mismatch fails.  The checks compare regenerated LEF and Liberty
# with the committed ones (0.5 % on numbers) and function benches with fixed
# vectors; those numbers come from the tools and the kit: Magic's extraction
# (extresist's capacitance has changed between revisions: Magic's tracker #537,
# #550), ngspice's device code and step control (README: a 3 % step change moved
# transitions ~1 %), netgen's and KLayout's rule decks, OpenROAD's placement
# and CTS.  Under another version a failing check could be the tool and not
# the design, and a passing one was not run on what is committed.  To move to
# a new version: change the table, run `make` (rewrites cells/*/*.lef and
# lib/*.lib with it) and `make test`, and commit the table with the views.
# tclsh and make only drive the flow: their major.minor is checked.
#
# The version commands read no rc file (tried with a hostile HOME: magic
# --version, ngspice --version, sta -version and openroad -version stop
# before any start-up file); they run with HOME at a directory that does
# not exist all the same.

set report [expr {[llength $argv] ? [lindex $argv 0] : "reports/versions.md"}]

# ---------------------------------------------------------------- the table
# tool  command (run with no rc files)   regexp (1st group = version)   expected (glob)
set tools {
    magic    {magic --version}       {^(\d+\.\d+\.\d+)}            8.3.629
    netgen   {netgen -batch quit}    {Netgen (\S+)}                1.5.321
    ngspice  {ngspice -n --version}  {ngspice-(\S+)}               45
    klayout  {klayout -b -v}         {KLayout (\S+)}               0.30.8
    sta      {sta -version}          {^(\S+)}                      3.1.0
    openroad {openroad -version}     {^(\S+)}                      26Q2
    iverilog {iverilog -V}           {Icarus Verilog version (\S+)} 13.0
    vvp      {vvp -V}                {runtime version (\S+)}       13.0
    tclsh    {tclsh}                 {^(\S+)}                      8.6.*
    make     {make --version}        {GNU Make (\S+)}              4.*
}
# run by nothing in the project (recorded when present, never required)
set optional {
    yosys    {yosys -V}              {Yosys (\S+)}                 0.69*
}
# the kit: .config/nodeinfo.json, section.key -> expected
set kit_expected {
    node                    sky130A
    build.open_pdks         1.0.493
    commit.open_pdks        3e0e31dcce8519a7dbb82590346db16d91b7244f
    primitive.sky130_fd_pr  afc63d29f811b65b9888b2133fd3348eefc92046
    stdcells.sky130_fd_sc_hd 2a8fc299668dd3f225a67676d5d9c140bd6483a3
}
# recorded only: the Magic the kit was generated with
set kit_recorded {build.magic}

# ---------------------------------------------------------------- tools
set errors {}
set rows {}
set home_saved [expr {[info exists ::env(HOME)] ? $::env(HOME) : ""}]
set ::env(HOME) /nonexistent/oxbiasscan-versions-home

proc version_of {tool cmd re} {
    set path [auto_execok [lindex $cmd 0]]
    if {$path eq ""} { return [list "" ""] }
    if {$tool eq "tclsh"} {
        set rc [catch {exec {*}$cmd << "puts \[info patchlevel\]" 2>@1} out]
    } else {
        set rc [catch {exec {*}$cmd < /dev/null 2>@1} out]
    }
    if {![regexp -line -- $re $out -> v]} { set v "unreadable (`$cmd` printed: [string range [lindex [split $out \n] 0] 0 60])" }
    return [list [lindex $path 0] $v]
}

foreach {tool cmd re want} $tools {
    lassign [version_of $tool $cmd $re] path got
    if {$path eq ""} {
        lappend errors "required tool '$tool' is not on PATH (expected version $want)"
        lappend rows [list $tool missing $want - FAIL]
    } elseif {![string match $want $got]} {
        lappend errors "$tool at $path is version $got, expected $want"
        lappend rows [list $tool $got $want $path FAIL]
    } else {
        lappend rows [list $tool $got $want $path ok]
    }
}
foreach {tool cmd re want} $optional {
    lassign [version_of $tool $cmd $re] path got
    if {$path eq ""} { set got "absent" ; set path - }
    lappend rows [list $tool $got "$want (not used)" $path "not checked"]
}
if {$home_saved eq ""} { unset ::env(HOME) } else { set ::env(HOME) $home_saved }

# ---------------------------------------------------------------- the kit
set kitrows {}
if {![info exists ::env(PDK_ROOT)] || [string trim $::env(PDK_ROOT)] eq ""} {
    lappend errors "PDK_ROOT is not set: export PDK_ROOT=/path/holding/sky130A (e.g. /opt/pdk)"
    set kit ""
} else {
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    set kit $::env(PDK_ROOT)/$pdk
    if {$pdk ne "sky130A"} {
        lappend errors "PDK '$pdk' is not supported: oxbiasscan is drawn for sky130A"
    } elseif {![file isdirectory $kit]} {
        lappend errors "no kit at $kit (PDK_ROOT=$::env(PDK_ROOT), PDK=$pdk)"
    } elseif {![file readable $kit/.config/nodeinfo.json]} {
        lappend errors "kit $kit has no version record $kit/.config/nodeinfo.json"
    } else {
        set fh [open $kit/.config/nodeinfo.json]; set js [read $fh]; close $fh
        # flat "key": "value" pairs, in their section when inside one (the
        # file is two levels deep; no JSON package needed)
        proc kitval {js key} {
            if {[regexp {^([^.]+)\.(.+)$} $key -> sec k]} {
                if {![regexp "\"$sec\"\\s*:\\s*\\{(\[^\}\]*)\\}" $js -> js]} { return "" }
                set key $k
            }
            if {[regexp "\"$key\"\\s*:\\s*\"(\[^\"\]*)\"" $js -> v]} { return $v }
            return ""
        }
        foreach {key want} $kit_expected {
            set got [kitval $js $key]
            if {$got eq ""} { set got "(absent)" }
            if {$got ne $want} {
                lappend errors "kit $kit: nodeinfo.json $key is $got, expected $want"
                lappend kitrows [list $key $got $want FAIL]
            } else { lappend kitrows [list $key $got $want ok] }
        }
        foreach key $kit_recorded {
            lappend kitrows [list $key [kitval $js $key] - recorded]
        }
    }
}

# ---------------------------------------------------------------- report
set o "# Tool and kit versions\n\n"
append o "Written by `tclsh tcl/versions.tcl`; the expected versions are the table in that file.\n"
append o "A version other than the expected one fails (exit 1): the checks compare regenerated LEF and\n"
append o "Liberty with the committed ones, which these versions made (reasons in the script's header).\n\n"
append o "| tool | version | expected | path | |\n|---|---|---|---|---|\n"
foreach r $rows { append o "| [join $r { | }] |\n" }
append o "\nKit `$kit` (`.config/nodeinfo.json`):\n\n| field | value | expected | |\n|---|---|---|---|\n"
foreach r $kitrows { append o "| [join $r { | }] |\n" }
if {[llength $errors]} {
    append o "\n**Mismatches:**\n\n"
    foreach e $errors { append o "- $e\n" }
}
file mkdir [file dirname $report]
set fh [open $report.tmp w]; puts -nonewline $fh $o; close $fh
file rename -force $report.tmp $report

foreach r $rows { puts [format "%-9s %-10s expected %-18s %-28s %s" {*}$r] }
foreach r $kitrows { puts [format "kit %-26s %-42s %s" [lindex $r 0] [lindex $r 1] [lindex $r 3]] }
if {[llength $errors]} {
    foreach e $errors { puts "versions: $e" }
    puts "versions: FAIL ([llength $errors] mismatch(es)); to accept a new version: edit the table in\
          tcl/versions.tcl, run `make` and `make test`, commit the table with the regenerated views"
    exit 1
}
puts "versions: PASS (every tool and the kit as expected; $report)"
