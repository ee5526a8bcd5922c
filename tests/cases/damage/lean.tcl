# lean.tcl -- damage cases of check lean_models (tests/lean_guard.tcl, SPEC.md
# 4.1): the benches' lean model lines must give the numbers of the kit's
# whole section.  The sampled decks and their logs are this run's (seeds,
# never rebuilt in the copy); an edit plants lean model lines that load other
# models than the section's in one deck, the flop's characterization at ss,
# whose sample the guard runs both ways.
set seeds {build/ext/oxb__inv_1/pex.spice build/ext/oxb__sdfxtp_1/pex.spice}
foreach c {tt_025C_1v80 ss_100C_1v60} {
    foreach f [list build/char/oxb__inv_1/$c.lib build/char/oxb__inv_1/char_$c.spice build/char/oxb__inv_1/char_$c.log \
                    build/char/oxb__sdfxtp_1/$c.lib build/char/oxb__sdfxtp_1/char_$c.spice \
                    build/sim/oxb__sdfxtp_1/func_$c.spice build/sim/oxb__sdfxtp_1/func_$c.log build/results/oxb__sdfxtp_1.sim_$c.res] {
        lappend seeds $f
    }
}
damage::group lean [list what "this run's sampled decks (seeds); one deck's lean model lines edited" seed $seeds]
unset seeds c f
set lib [file join $::env(PDK_ROOT) $::env(PDK) libs.tech/combined/continuous]
damage::pair lean_params {
    group lean gate "lean model lines = the kit's whole section (SPEC.md 4.1)" kind "the lean lines' fet parameters"
    limit "every printed value within lean.rel_tol 1e-6"
} [list value "the ss flop deck's fet parameter line written with a ./ in its path (the same file)" \
    edit [list damage::replace build/char/oxb__sdfxtp_1/char_ss_100C_1v60.spice "$lib/parameters_fet_ss.spice" "$lib/./parameters_fet_ss.spice"] \
    expect {lean_models {}}] \
  [list value "the ss flop deck's lean lines load the tt fet parameters (another corner's file)" \
    edit [list damage::replace build/char/oxb__sdfxtp_1/char_ss_100C_1v60.spice "$lib/parameters_fet_ss.spice" "$lib/parameters_fet_tt.spice"] \
    expect {lean_models {oxb__sdfxtp_1 characterization .* at ss_100C_1v60: \S+ is \S+ lean, \S+ with the whole section}}]
unset lib
