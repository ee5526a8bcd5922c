# port_order.tcl -- the cells' port order (SPEC.md 5.2): one order per cell,
# the same in every view that lists pins.  The order is the layout's: the
# port indices of oxb::pin (signal inputs from 1, then the outputs; VGND 10,
# VPWR 11, VNB 12, VPB 13 in oxb::rails/oxb::straps) give the extracted
# netlist's .subckt line and the LEF's PIN order; the schematic's .subckt
# line and the Verilog model's module header list the same pins in the same
# order.  A user who instantiates a cell by position (CDL, a block's SPICE)
# then gets the circuit the layout draws, whichever view he read.
#
#   tclsh port_order.tcl cell <cell> <layout.spice> <schematic.spice>
#       the layout's .subckt line against the schematic's (the cell's LVS)
#   tclsh port_order.tcl lib <root> <build> <cell> ...
#       every cell: layout (build/ext/<c>/lvs.spice) against its schematic,
#       its Verilog model and its regenerated LEF (build/lef/<c>.lef; the
#       committed one equals it by lef_equal)
# The last line says why on a failure, naming the pins out of place:
# "port order: schematic D SCD, layout SCD D".  Exit 0 when every order
# compared is equal, 1 otherwise; a cell with nothing to compare fails.

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# the pins of a .subckt line (continuation lines joined)
proc spice_ports {file cell} {
    set t [slurp $file]
    regsub -all {\n\+} $t " " t
    if {![regexp -nocase -line "^\\.subckt\\s+[string map {. \\.} $cell]\\s+(.*)$" $t -> p]} {
        error "no .subckt $cell in $file"
    }
    # parameters (name=value) are no ports
    return [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $p] *=*]
}
# the ports of a Verilog module header, in order
proc verilog_ports {file cell} {
    set t [slurp $file]
    regsub -all {//[^\n]*} $t "" t
    if {![regexp "\\mmodule\\s+$cell\\s*\\((\[^)\]*)\\)" $t -> p]} { error "no module $cell (...) in $file" }
    return [lmap x [split $p ,] {string trim $x}]
}
# the PIN names of a LEF macro, in order
proc lef_pins {file cell} {
    set t [slurp $file]
    if {[string first "MACRO $cell" $t] < 0} { error "no MACRO $cell in $file" }
    return [regexp -all -inline -line {(?:^\s*PIN\s+)\S+} $t]
}
proc lef_ports {file cell} { return [lmap p [lef_pins $file $cell] {lindex $p end}] }

# "" when the two orders are equal, else the reason naming the pins
proc compare {na a nb b} {
    if {$a eq $b} { return "" }
    set onlya [lmap p $a {expr {$p in $b ? [continue] : $p}}]
    set onlyb [lmap p $b {expr {$p in $a ? [continue] : $p}}]
    if {[llength $onlya] || [llength $onlyb] || [llength $a] != [llength $b]} {
        return "pins differ: $na [join $a], $nb [join $b]"
    }
    set pa {}; set pb {}
    foreach x $a y $b { if {$x ne $y} { lappend pa $x; lappend pb $y } }
    return "port order: $na [join $pa], $nb [join $pb]"
}

set mode [lindex $argv 0]
if {$mode eq "cell"} {
    lassign [lrange $argv 1 end] cell lay sch
    if {[catch {
        set l [spice_ports $lay $cell]; set s [spice_ports $sch $cell]
    } err]} { puts "port order: $err"; exit 1 }
    if {![llength $l]} { puts "port order: $cell has no port in $lay"; exit 1 }
    set why [compare schematic $s layout $l]
    if {$why eq ""} { puts "port order ok: [join $l]"; exit 0 }
    puts $why; exit 1
} elseif {$mode eq "lib"} {
    lassign [lrange $argv 1 2] root b
    set cells [lrange $argv 3 end]
    if {![llength $cells]} { puts "port order: no cell given"; exit 1 }
    set bad {}; set n 0
    foreach c $cells {
        if {[catch {
            set lay [spice_ports $b/ext/$c/lvs.spice $c]
            set views [list schematic [spice_ports $root/cells/$c/$c.spice $c] \
                            Verilog [verilog_ports $root/cells/$c/$c.v $c]]
            set lef [lef_ports $b/lef/$c.lef $c]
            # a LEF with no PIN lists no order
            if {[llength $lef]} { lappend views LEF $lef }
        } err]} { puts "$c: $err"; lappend bad "$c: $err"; continue }
        if {![llength $lay]} { puts "$c: no port in the layout"; lappend bad "$c: no port in the layout"; continue }
        set whys {}
        foreach {name o} $views {
            incr n
            set why [compare $name $o layout $lay]
            if {$why ne ""} { lappend whys $why }
        }
        puts "$c: layout [join $lay] ([expr {[llength $whys] ? [join $whys {; }] : "[join [dict keys $views] {, }] equal"}])"
        if {[llength $whys]} { lappend bad "$c [join $whys {; }]" }
    }
    if {!$n} { puts "port order: nothing compared"; exit 1 }
    if {[llength $bad]} { puts [join $bad {; }]; exit 1 }
    puts "port order: [llength $cells] cells, layout = schematic = Verilog = LEF ($n orders compared)"
    exit 0
}
puts "usage: port_order.tcl cell <cell> <layout.spice> <schematic.spice> | lib <root> <build> <cell> ..."
exit 2
