# lean.mk -- the benches' lean model lines against the kit's whole section
# (SPEC.md 4.1; include after mk/checks.mk: it uses $(R) and the verdict macro).
#
#   lean_models   a fixed sample of this run's decks (oxb__inv_1's
#                 characterization, oxb__sdfxtp_1's function bench, the first
#                 bisection and leakage state of oxb__sdfxtp_1's
#                 characterization; tt and ss) run again with the whole section:
#                 every printed value within lean.rel_tol (tests/lean_guard.tcl;
#                 ~70 CPU s: the whole section's loading is what the lean lines
#                 save everywhere else)
LEAN_CHECKS := lean_models
LEAN_CORNERS := tt_025C_1v80 ss_100C_1v60
LEAN_DECKS := $(LEAN_CORNERS:%=$(B)/char/oxb__inv_1/%.lib) $(LEAN_CORNERS:%=$(B)/char/oxb__sdfxtp_1/%.lib) \
              $(LEAN_CORNERS:%=$(R)/oxb__sdfxtp_1.sim_%.res)

$(R)/lean_models.res: tests/lean_guard.tcl char/cellinfo.tcl char/spice.tcl char/ngrun.tcl char/corners.tcl $(LEAN_DECKS) $(SPEC_SRC)
	@mkdir -p $(B)/lean
	$(call verdict,tclsh tests/lean_guard.tcl $(ROOT) $(B) $(B)/lean >$(B)/lean/guard.log 2>&1,the benches' lean model lines give the numbers of the kit's whole section on a fixed sample of decks at tt and ss (SPEC.md 4.1),$$(tail -1 $(B)/lean/guard.log | cut -c1-400) (build/lean/guard.log))
