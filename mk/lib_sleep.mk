# lib_sleep.mk -- the Liberty at the tt sleep point (SPEC.md 8.8, item
# view.lib_sleep): lib/oxbiasscan__tt_025C_sleep.lib, every cell's leakage per
# state at VPWR_sleep and the sleep bias (spec sleep.tt_025C_1v80, read at run
# time), so that a power tool can price the sleeping bank.  Pins, functions
# and ff groups are the nominal tt Liberty's; no timing is characterized at
# the sleep point (the bank does not switch while asleep).  char/liberty_sleep.tcl
# says how the leakage is measured.
#
#   make lib-sleep   regenerate it (build/lib/), run sta_read_sleep,
#                    lib_sleep_confirm and lib_sleep_unit on the regenerated
#                    file; only when all three pass, copy it over the committed
#                    one; then lib_sleep_equal.  `make` (RUN=all) does the same
#                    with the whole library; `make test` checks the committed one.
#
# Checks (CPU time on this machine, each alone, the views up to date):
#   lib_sleep_equal    the regenerated library equals the committed one
#                      (tcl/viewcmp.tcl: SPEC.md 5.6, leakage 0.5 %; each
#                      leakage that differs named with its cell and `when`
#                      state by char/liberty_sleep.tcl states): 0.1 s,
#                      after 12.3 s to regenerate the library (one ngspice
#                      session per cell, 20 cells with a device, 0.1-1.1 s each)
#   sta_read_sleep     OpenSTA reads it and finds every cell: 0.1 s
#   lib_sleep_confirm  its leakage within 10 % of an independent bench
#                      (SPEC.md 8.9; tests/lib_sleep_confirm.tcl: its own
#                      decks from each cell's PEX netlist, Verilog and LEF;
#                      every cell with a transistor, every state: 54 states
#                      of 20 cells), the differences of each cell's states
#                      and each cell's mean too; the voltage_map is the sleep
#                      point: 41.5 CPU s for the bench (two ngspice
#                      sessions, the kit's whole model section: one op of
#                      the cells with no stored state, one DC sweep of the
#                      flops; 13.0 s when it covered two cells), 0.1 s for
#                      the verdict
#   lib_sleep_unit     the confirm verdict on hand-made inputs: factor 2,
#                      states swapped (both orders), just inside / past 10 %,
#                      a wrong supply (tests/lib_sleep_unit.tcl): 0.1 s
# (each besides make's own 0.4 s reading the makefiles; `make -j2 lib-sleep`
# from nothing built of this view: 18 s wall, 25 CPU s, measured when the
# bench covered two cells: ~28 CPU s more now, not measured again).  Their
# damage cases (tests/cases/damage/lib_sleep.tcl, stage damage): 20 cases,
# 10 CPU s (the group alone, its seeds built).
# Include after mk/checks.mk and mk/views.mk ($(R), verdict, STA, EQUAL_CHECKS).

SLEEP_CORNER := tt_025C_1v80
SLEEP_LIB := $(shell tclsh char/liberty_sleep.tcl name $(SLEEP_CORNER))
ifeq ($(strip $(SLEEP_LIB)),)
  $(error char/liberty_sleep.tcl names no sleep library for $(SLEEP_CORNER))
endif
# the nominal Liberty the pins are copied from: the committed one
SLEEP_NOMINAL := lib/oxbiasscan__$(SLEEP_CORNER).lib
SLEEP_SRC := char/liberty_sleep.tcl char/corners.tcl char/cellinfo.tcl char/spice.tcl char/ngrun.tcl char/libfmt.tcl \
             bias/leak.tcl bias/wells.tcl $(SPEC_SRC)
LS := $(B)/lib_sleep

# one cell's group: its own ngspice session (work files in build/lib_sleep/<cell>/)
$(LS)/%.lib: $(B)/ext/%/pex.spice $(B)/mag/%.mag cells/$$*/$$*.v $(SLEEP_NOMINAL) $(SLEEP_SRC)
	@mkdir -p $(LS)/$*
	@tclsh char/liberty_sleep.tcl cell $(ROOT) $(SLEEP_CORNER) $* $(SLEEP_NOMINAL) $@ $(LS)/$* >$(LS)/$*/sleep.log 2>&1 \
	  || { cat $(LS)/$*/sleep.log; echo "FAILED: sleep Liberty group of $*, see build/lib_sleep/$*/"; exit 1; }
$(B)/lib/$(SLEEP_LIB).lib: $(CELLS:%=$(LS)/%.lib) char/liberty_sleep.tcl char/libfmt.tcl char/corners.tcl $(SPEC_SRC)
	@mkdir -p $(@D)
	tclsh char/liberty_sleep.tcl merge $(ROOT) $(SLEEP_CORNER) $@ $(CELLS:%=$(LS)/%.lib)

# what the checks read: the committed file, or in `make` and `make lib-sleep`
# (RUN=all) the regenerated one they are about to commit
SLEEP_CHECKED := $(if $(filter all,$(RUN)),$(B)/lib/$(SLEEP_LIB).lib,lib/$(SLEEP_LIB).lib)
LIB_SLEEP_CHECKS := lib_sleep_equal sta_read_sleep lib_sleep_confirm lib_sleep_unit
EQUAL_CHECKS += lib_sleep_equal

# regenerated = committed (a missing committed file is a FAIL of the check);
# viewcmp names the first difference and its cell, liberty_sleep.tcl states
# every leakage that differs with its cell and `when` state
$(R)/lib_sleep_equal.res: $(B)/lib/$(SLEEP_LIB).lib $(wildcard lib/$(SLEEP_LIB).lib) tcl/viewcmp.tcl char/liberty_sleep.tcl $(SPEC_SRC)
	@mkdir -p $(LS)
	$(call verdict,tclsh tcl/viewcmp.tcl $< lib/$(SLEEP_LIB).lib >$(LS)/equal.log 2>&1; st=$$?; tclsh char/liberty_sleep.tcl states $< lib/$(SLEEP_LIB).lib >>$(LS)/equal.log 2>&1 || st=1; exit $$st,regenerated sleep Liberty equals lib/$(SLEEP_LIB).lib,$$(tr '\n' ' ' <$(LS)/equal.log))

$(R)/sta_read_sleep.res: $(SLEEP_CHECKED) tcl/sta_read.tcl tcl/sta_ok.tcl
	@mkdir -p $(LS) && rm -f $(LS)/sta_read.log
	$(call verdict,OXB_LIBS="$(SLEEP_CHECKED)" $(STA) tcl/sta_read.tcl >$(LS)/sta_read.log 2>&1 && tclsh tcl/sta_ok.tcl -libs 1 $(LS)/sta_read.log $(CELLS),OpenSTA reads $(notdir $(SLEEP_CHECKED)) with every cell,$$(tclsh tcl/sta_ok.tcl -libs 1 $(LS)/sta_read.log $(CELLS) 2>&1 | tail -1) (build/lib_sleep/sta_read.log))

# the independent bench (tests/lib_sleep_confirm.tcl writes its decks from
# each cell's PEX netlist, Verilog and LEF), then the verdict
$(LS)/confirm.txt: tests/lib_sleep_confirm.tcl spec/limits.txt \
                   $(CELLS:%=$(B)/ext/%/pex.spice) $(foreach c,$(CELLS),cells/$(c)/$(c).lef cells/$(c)/$(c).v)
	@mkdir -p $(LS) && rm -f $@
	@tclsh tests/lib_sleep_confirm.tcl bench $(ROOT) $(SLEEP_CORNER) $(LS)/confirm $@ $(CELLS) >$(LS)/confirm_bench.log 2>&1 \
	  || { cat $(LS)/confirm_bench.log; echo "FAILED: the bench of lib_sleep_confirm, see build/lib_sleep/confirm/"; exit 1; }
$(R)/lib_sleep_confirm.res: $(LS)/confirm.txt $(SLEEP_CHECKED) tests/lib_sleep_confirm.tcl spec/limits.txt
	$(call verdict,tclsh tests/lib_sleep_confirm.tcl check $(ROOT) $(SLEEP_CORNER) $(SLEEP_CHECKED) $(LS)/confirm.txt >$(LS)/confirm.log 2>&1,leakage of $(notdir $(SLEEP_CHECKED)) within 10 % of an independent bench: every cell with a transistor$(,) every state (SPEC.md 8.8$(,) 8.9),$$(tail -1 $(LS)/confirm.log | sed 's/^FAIL //' | cut -c1-900) (build/lib_sleep/confirm.log))

$(R)/lib_sleep_unit.res: tests/lib_sleep_unit.tcl tests/lib_sleep_confirm.tcl
	@mkdir -p $(LS)
	$(call verdict,tclsh tests/lib_sleep_unit.tcl $(ROOT) >$(LS)/unit.log 2>&1,the sleep Liberty's confirm verdict on hand-made inputs: factor 2$(,) states swapped (both orders)$(,) 10 % each side$(,) wrong supply (tests/lib_sleep_unit.tcl),$$(grep -m2 '^BAD' $(LS)/unit.log | tr '\n' ' ') (build/lib_sleep/unit.log))

# the view: the checks on the regenerated file; the committed file updated
# only when they all passed; then the comparison
LS_PRE := $(filter-out lib_sleep_equal,$(LIB_SLEEP_CHECKS))
.PHONY: lib-sleep
lib-sleep:
	@mkdir -p $(R) $(LS) && rm -f $(call res,$(LIB_SLEEP_CHECKS))
	@$(MAKE) --no-print-directory -k RUN=all $(call res,$(LS_PRE)) >$(LS)/run.log 2>&1 || true
	@ok=1; for c in $(LS_PRE); do grep -qs '^PASS ' $(R)/$$c.res || ok=0; done; \
	  if [ $$ok = 1 ]; then cp $(B)/lib/$(SLEEP_LIB).lib lib/$(SLEEP_LIB).lib && echo "every check passed: lib/$(SLEEP_LIB).lib updated, then compared"; \
	  else echo "lib/$(SLEEP_LIB).lib NOT updated: a check failed"; fi
	@$(MAKE) --no-print-directory -k $(R)/lib_sleep_equal.res >>$(LS)/run.log 2>&1 || true
	@n=0; f=0; for c in $(LIB_SLEEP_CHECKS); do if [ -f $(R)/$$c.res ]; then cat $(R)/$$c.res; grep -q '^PASS ' $(R)/$$c.res || f=$$((f+1)); \
	  else echo "FAIL $$c: not run (see build/lib_sleep/run.log)"; f=$$((f+1)); fi; n=$$((n+1)); done; \
	  echo "$$((n-f)) passed, $$f failed"; [ $$f = 0 ]
