# lib_corner.tcl -- damage cases of the Liberty checks corner by corner: one
# corner's committed library damaged, the other corner's intact.
# <cell>.lib_equal_<corner> and lib_equal_<corner> (the cell's regenerated
# group, and the whole regenerated library, against lib/oxbiasscan__<corner>.lib:
# tcl/viewcmp.tcl, its message names the cell and pin); sta_read (OpenSTA
# reads each committed library and finds every cell in each: tcl/sta_ok.tcl,
# its message names the file lacking a cell); and "Liberty delay halved":
# a committed delay x 0.5 caught by the Liberty equality (the table x 0.5 is
# caught by the arc check: lib.tcl, group lib_inv).
#
# One copy, no characterization: the regenerated libraries of both corners
# and the cells' regenerated groups compared are seeds of this run's build.
set corners {tt_025C_1v80 ss_100C_1v60}
damage::group lib_corner [list \
    what "both corners' regenerated libraries and oxb__mux2_1's / oxb__inv_1's regenerated groups seeded; the committed libraries edited" \
    seed [concat [lmap c $corners {string cat build/lib/oxbiasscan__ $c .lib}] \
              [lmap c $corners {string cat build/char/oxb__mux2_1/ $c .lib}] \
              [lmap c $corners {string cat build/char/oxb__inv_1/ $c .lib}]]]
unset corners
set tt tt_025C_1v80
set ss ss_100C_1v60

# ---- Liberty equality at ss alone: oxb__mux2_1's first cell_rise value
# (pin X, a cell in the middle of the library) moved past / inside 0.5 % in
# the committed ss library; tt's library untouched
set common [list group lib_corner gate "regenerated Liberty = committed, per corner" \
    kind "one corner (ss) past, tt intact: a delay of oxb__mux2_1 (pin X)" limit "0.5 % of the larger (lib.rel_tol)"]
damage::pair lib_ss_only $common [list \
    value "committed ss cell_rise of oxb__mux2_1 = regenerated x 1.004" \
    edit [list damage::lib_set lib/oxbiasscan__$ss.lib build/char/oxb__mux2_1/$ss.lib oxb__mux2_1 cell_rise 1.004] \
    expect [list oxb__mux2_1.lib_equal_$ss {} lib_equal_$ss {}]] [list \
    value "committed ss cell_rise of oxb__mux2_1 = regenerated x 1.006" \
    edit [list damage::lib_set lib/oxbiasscan__$ss.lib build/char/oxb__mux2_1/$ss.lib oxb__mux2_1 cell_rise 1.006] \
    expect [list oxb__mux2_1.lib_equal_$ss {oxbiasscan__ss_100C_1v60\.lib: token \d+ .*\(cell_rise; .*limit 0\.5% or 1e-05\) in cell oxb__mux2_1, pin X} \
                 lib_equal_$ss {oxbiasscan__ss_100C_1v60\.lib: token \d+ .*\(cell_rise; .*limit 0\.5% or 1e-05\) in cell oxb__mux2_1, pin X}]]
damage::case lib_ss_only_tt_inside [dict merge $common [list side inside \
    kind "the other corner (tt) while ss is past" \
    value "the ss edit of lib_ss_only_past (x 1.006): tt's checks pass" \
    edit [list damage::lib_set lib/oxbiasscan__$ss.lib build/char/oxb__mux2_1/$ss.lib oxb__mux2_1 cell_rise 1.006] \
    expect [list oxb__mux2_1.lib_equal_$tt {} lib_equal_$tt {}]]]

# ---- "Liberty delay halved": a committed delay x 0.5
damage::case lib_delay_halved_equal_past [list group lib_corner side past \
    gate "regenerated Liberty = committed" kind "Liberty delay halved" limit "0.5 % of the larger (lib.rel_tol)" \
    value "committed tt cell_rise of oxb__inv_1 = regenerated x 0.5" \
    edit [list damage::lib_set lib/oxbiasscan__$tt.lib build/char/oxb__inv_1/$tt.lib oxb__inv_1 cell_rise 0.5] \
    expect [list oxb__inv_1.lib_equal_$tt {\(cell_rise; \S+ apart, 50% of the larger; limit 0\.5% or 1e-05\) in cell oxb__inv_1, pin Y} \
                 lib_equal_$tt {\(cell_rise; \S+ apart, 50% of the larger; limit 0\.5% or 1e-05\) in cell oxb__inv_1, pin Y}]]

damage::case lib_delay_halved_ss_inside [list group lib_corner side inside \
    gate "regenerated Liberty = committed, per corner" kind "the other corner (ss) while tt's delay is halved" limit "0.5 % of the larger (lib.rel_tol)" \
    value "the tt edit of lib_delay_halved_equal_past: ss's checks pass" \
    edit [list damage::lib_set lib/oxbiasscan__$tt.lib build/char/oxb__inv_1/$tt.lib oxb__inv_1 cell_rise 0.5] \
    expect [list oxb__inv_1.lib_equal_$ss {} lib_equal_$ss {}]]

# ---- sta_read at ss alone: the committed ss library lacks one cell (its
# group renamed); twin: the group copied under a new name (every cell
# still in each file, one more in ss)
proc damage::lib_rename_cell {file cell new keep} {
    damage::keep $file
    set t [damage::slurp [damage::path $file]]
    lassign [damage::lib_cell $t $cell] i j
    set g [string range $t $i $j]
    set r [string map [list "cell (\"$cell\")" "cell (\"$new\")"] $g]
    damage::spit [damage::path $file] [string replace $t $i $j [expr {$keep ? "$g\n    $r" : $r}]]
}
set common [list group lib_corner gate "OpenSTA reads each library with every cell (sta_read)" \
    kind "one corner (ss) lacks one cell, tt complete" limit "every cell in each corner's library"]
damage::pair sta_read_ss $common [list \
    value "the ss library with oxb__mux2_1's group and a copy of it named oxb__mux2_1_copy" \
    edit [list damage::lib_rename_cell lib/oxbiasscan__$ss.lib oxb__mux2_1 oxb__mux2_1_copy 1] \
    expect {sta_read {}}] [list \
    value "oxb__mux2_1's group of the ss library renamed oxb__mux2_1_copy" \
    edit [list damage::lib_rename_cell lib/oxbiasscan__$ss.lib oxb__mux2_1 oxb__mux2_1_copy 0] \
    expect {sta_read {cell oxb__mux2_1 missing from oxbiasscan__ss_100C_1v60 \(read from 1 of 2 Liberty files\)}}]
# and at tt alone: the tt library lacks oxb__sdfxtp_1 (a flop)
set common [list group lib_corner gate "OpenSTA reads each library with every cell (sta_read)" \
    kind "one corner (tt) lacks one cell, ss complete" limit "every cell in each corner's library"]
damage::pair sta_read_tt $common [list \
    value "the tt library with oxb__sdfxtp_1's group and a copy of it named oxb__sdfxtp_1_copy" \
    edit [list damage::lib_rename_cell lib/oxbiasscan__$tt.lib oxb__sdfxtp_1 oxb__sdfxtp_1_copy 1] \
    expect {sta_read {}}] [list \
    value "oxb__sdfxtp_1's group of the tt library renamed oxb__sdfxtp_1_copy" \
    edit [list damage::lib_rename_cell lib/oxbiasscan__$tt.lib oxb__sdfxtp_1 oxb__sdfxtp_1_copy 0] \
    expect {sta_read {cell oxb__sdfxtp_1 missing from oxbiasscan__tt_025C_1v80 \(read from 1 of 2 Liberty files\)}}]
unset tt ss common
