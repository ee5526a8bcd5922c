# lib.tcl -- damage cases of the Liberty checks.
# <cell>.lib_equal_<corner>: the cell's regenerated group equals its group in
# the committed library (tcl/viewcmp.tcl): 0.5 % of the larger or 1e-5
# absolute; internal power 2 %; leakage 0.5 % (floor 1e-9); setup/hold and
# pulse widths 0.005 ns.  A case sets one committed number to the
# regenerated one moved just past / just inside its tolerance, each way.
# <cell>.arc: one arc re-simulated, every table within 10 % of the simulation;
# a case scales the regenerated table so that it gives the simulated value
# x 0.89 / 0.91 / 1.09 / 1.11 where the arc is re-simulated.
damage::group lib_inv {
    what "oxb__inv_1 characterized in the copy (tt); its committed group and its regenerated table edited"
    prebuild {build/char/oxb__inv_1/tt_025C_1v80.lib build/results/oxb__inv_1.arc.res}
}
damage::group lib_flop {
    what "oxb__sdfxtp_1's regenerated tt group (seeded from this run: a flop takes 70 s to characterize); its committed group edited"
    seed {build/char/oxb__sdfxtp_1/tt_025C_1v80.lib}
}
set tt tt_025C_1v80
set lib lib/oxbiasscan__$tt.lib
# {name cell group key limit-text reason-regexp {inside-factor inside-offset} {past-factor past-offset}} per side
set kinds {
    delay    oxb__inv_1 lib_inv "cell_rise"        "0.5 %"      {\(cell_rise; .*limit 0\.5%}         {1.004 0} {1.006 0}
    power    oxb__inv_1 lib_inv "rise_power"       "2 %"        {\(rise_power; .*limit 2%}          {1.018 0} {1.022 0}
    leakage  oxb__inv_1 lib_inv "value :"          "0.5 %"      {\(value; .*limit 0\.5% or 1e-09\)}  {1.004 0} {1.006 0}
    absfloor oxb__inv_1 lib_inv "index_2"          "1e-5 (a value under 0.002)" {\(cell_rise; 1\.1e-05 apart} {1 0.9e-5} {1 1.1e-5}
    setup    oxb__sdfxtp_1 lib_flop "rise_constraint" "0.005 ns" {\(rise_constraint; 0\.006 apart.*or 0\.005\)} {1 0.004} {1 0.006}
}
foreach {k cell g key lim re in past} $kinds {
    foreach side {up down} {
        set s [expr {$side eq "up" ? 1 : -1}]
        set f [list [expr {1 + $s*([lindex $in 0]-1)}] [expr {$s*[lindex $in 1]}]]
        set p [list [expr {1 + $s*([lindex $past 0]-1)}] [expr {$s*[lindex $past 1]}]]
        set how [expr {[lindex $in 1] == 0 ? "x" : "+"}]
        damage::pair lib_${k}_$side [list group $g gate "regenerated Liberty = committed" \
            kind "$k ('$key' of $cell), committed [expr {$s > 0 ? "above" : "below"}]" limit $lim] [list \
            value "committed = regenerated $how [expr {$how eq "x" ? [lindex $f 0] : [lindex $f 1]}]" \
            edit [list damage::lib_set $lib build/char/$cell/$tt.lib $cell $key {*}$f] \
            expect [list $cell.lib_equal_$tt {}]] [list \
            value "committed = regenerated $how [expr {$how eq "x" ? [lindex $p 0] : [lindex $p 1]}]" \
            edit [list damage::lib_set $lib build/char/$cell/$tt.lib $cell $key {*}$p] \
            expect [list $cell.lib_equal_$tt $re]]
    }
}
foreach {side k in past} {fast - 0.91 0.89 slow + 1.09 1.11} {
    damage::pair arc_table_$side [list group lib_inv gate "arc re-simulation" \
        kind "cell_rise table too $side" limit "10 % of the simulation" \
        measure [list build/sim/oxb__inv_1.arc.txt {^cell_rise .* error ([\d.]+)%}]] [list \
        value "table = simulation x $in at the re-simulated point" \
        edit [list damage::arc_scale build/char/oxb__inv_1/$tt.lib oxb__inv_1 cell_rise $in] \
        near {9.0 0.15} \
        expect {oxb__inv_1.arc {}}] [list \
        value "table = simulation x $past at the re-simulated point" \
        edit [list damage::arc_scale build/char/oxb__inv_1/$tt.lib oxb__inv_1 cell_rise $past] \
        near {11.0 0.15} \
        expect [list oxb__inv_1.arc "cell_rise table \\${k}11\\.0% off the simulation"]]
}
# "Liberty delay halved": the regenerated table x 0.5 where the arc is
# re-simulated, caught by the arc check (the committed delay x 0.5, caught by
# the Liberty equality: lib_corner.tcl)
damage::case lib_delay_halved_arc_past {group lib_inv side past gate "arc re-simulation"
    kind "Liberty delay halved" limit "10 % of the simulation"
    value "cell_rise table = simulation x 0.5 at the re-simulated point"
    edit {damage::arc_scale build/char/oxb__inv_1/tt_025C_1v80.lib oxb__inv_1 cell_rise 0.5}
    measure {build/sim/oxb__inv_1.arc.txt {^cell_rise .* error ([\d.]+)%}}
    near {50.0 0.15}
    expect {oxb__inv_1.arc {cell_rise table -50\.0% off the simulation}}
}
