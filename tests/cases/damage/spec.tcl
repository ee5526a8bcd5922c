# spec.tcl -- damage cases of the check spec_tables (SPEC.md, introduction):
# SPEC.md's limit and item tables equal spec/limits.txt and spec/items.txt,
# FIGURES.md's goals equal the figure limits.  A value changed on either side,
# a row gone, a goal or an item changed must fail, naming the row; the same
# number written another way (0.10 as 0.100) must pass.
damage::group spec {
    what "SPEC.md, spec/ and FIGURES.md edited in a copy; the check reads text only"
}
damage::pair spec_limit_value {
    group spec gate "SPEC.md = spec/" kind "a limit's value in SPEC.md" limit "equal numbers"
} {
    value "arc.rel_tol written 0.100 in SPEC.md (the same number)"
    edit {damage::replace SPEC.md "| <= 0.10 ratio |" "| <= 0.100 ratio |"}
    expect {spec_tables {}}
} {
    value "arc.rel_tol 0.11 in SPEC.md, 0.10 in spec/limits.txt"
    edit {damage::replace SPEC.md "| <= 0.10 ratio |" "| <= 0.11 ratio |"}
    expect {spec_tables {arc\.rel_tol: SPEC\.md:\d+ value '0\.11', spec/limits\.txt '0\.10'}}
}
damage::pair spec_limit_file {
    group spec gate "SPEC.md = spec/" kind "a limit's value in spec/limits.txt" limit "equal numbers"
} {
    value "sta.derate_late written 1.050 in spec/limits.txt (the same number)"
    edit {damage::replace spec/limits.txt "sta.derate_late         =  1.05 " "sta.derate_late         =  1.050"}
    expect {spec_tables {}}
} {
    value "sta.derate_late 1.04 in spec/limits.txt, 1.05 in SPEC.md"
    edit {damage::replace spec/limits.txt "sta.derate_late         =  1.05 " "sta.derate_late         =  1.04 "}
    expect {spec_tables {sta\.derate_late: SPEC\.md:\d+ value '1\.05', spec/limits\.txt '1\.04'}}
}
damage::case spec_limit_row_gone {
    group spec side past gate "SPEC.md = spec/" kind "a limit with no row in SPEC.md" limit "every limit in both"
    value "the row of sta.max_fanout removed from SPEC.md 7.2"
    edit {damage::replace SPEC.md "| `sta.max_fanout` | design max_fanout | = 10 - |\n" ""}
    expect {spec_tables {limit sta\.max_fanout of spec/limits\.txt has no row in SPEC\.md}}
}
damage::pair spec_figure_goal {
    group spec gate "FIGURES.md = spec/" kind "a figure's goal in FIGURES.md" limit "equal goals"
} {
    value "area_sdfxtp_1's goal written <= 1.250 x"
    edit {damage::replace FIGURES.md "| <= 1.25 x | SPEC.md 9 |" "| <= 1.250 x | SPEC.md 9 |"}
    expect {spec_tables {}}
} {
    value "area_sdfxtp_1's goal <= 1.26 x in FIGURES.md, 1.25 in spec/limits.txt"
    edit {damage::replace FIGURES.md "| <= 1.25 x | SPEC.md 9 |" "| <= 1.26 x | SPEC.md 9 |"}
    expect {spec_tables {figure area_sdfxtp_1: FIGURES\.md goal '<= 1\.26 x', spec/limits\.txt '<= 1\.25 x'}}
}
damage::case spec_item_checks {
    group spec side past gate "SPEC.md = spec/" kind "an item's checks in SPEC.md 11" limit "equal rows"
    value "gate.block_timing without pnr_sta_spec in SPEC.md 11"
    edit {damage::replace SPEC.md "`pnr_sta_ss_100C_1v60`, `pnr_sta_spec` |" "`pnr_sta_ss_100C_1v60` |"}
    expect {spec_tables {item gate\.block_timing: SPEC\.md:\d+ checks 'pnr_sta_tt_025C_1v80,pnr_sta_ss_100C_1v60', spec/items\.txt}}
}
