# figures.mk -- FIGURES.md holds every figure of SPEC.md 9 and 10.1; tcl/figures.tcl
# measures each from this run's results and prints the unmet list (SPEC.md
# 10.2): a row per unmet figure and per item of spec/items.txt not built.  Include after mk/views.mk and mk/checks.mk (it uses
# KIT_PAIRS, KIT_SEQ_PAIRS, R, verdict); STAGES is read when a recipe runs.
FIG_SRC  := FIGURES.md tcl/figures.tcl tcl/compare_parse.tcl tcl/spec.tcl spec/limits.txt spec/items.txt
FIG_ARGS  = $(ROOT) $(B) $(ROOT)/FIGURES.md "$(KIT_PAIRS)" "$(KIT_SEQ_PAIRS)"
# the build files the figures read, from the measurement procs themselves
# (tcl/figures.tcl inputs): the layout of oxb__sdfxtp_1 and the tt compare
# texts, ours (.oxb) and the kit's PEX (.kpex), of the drive cells (full
# char/compare.tcl) and of the flops (char/compare_seq.tcl light, below)
FIGURE_INPUTS := $(shell tclsh tcl/figures.tcl inputs $(FIG_ARGS))
# (none when FIGURES.md cannot be parsed: the list then fails release.res
# and exits 2; the rest of the build goes on)
ifeq ($(strip $(FIGURE_INPUTS)),)
  $(warning tcl/figures.tcl lists no input: FIGURES.md cannot be parsed? see make figures)
endif
# stages whose build/results/stage-<s>.time the CI time figure needs: every
# stage of `make test` (run the list after the last stage); `make` passes
# "-" (its run is not the CI run)
FIG_STAGES = $(STAGES)
# the checks written here: release (no git tag while a figure is unmet) and
# the self-test.  A figure's bench that fails stops its stage (a failure); a
# figure with no measurement is only unmet
FIGURE_CHECKS := release figures_selftest

# the flops' figures (clock-to-Q at the light load, standby at zero bias) at
# tt from char/compare_seq.tcl's "light" parts: the light-load run and the
# leakage runs of the full bench, same deck lines, no heavy load and no setup
# bisection (the same numbers in a third of the CPU time; the full bench,
# $(B)/compare/<cell>/<corner>.oxb.txt, is for reports/cells.md)
FIG_CORNER := tt_025C_1v80
define fig_seq_rule
$(B)/compare/$(1)/$(FIG_CORNER).oxb.light.txt: $(B)/ext/$(1)/pex.spice $(SEQ_DEPS)
	@mkdir -p $$(@D)
	tclsh char/compare_seq.tcl $(ROOT) $(1) $(1) $$< $(FIG_CORNER) $$@ light >$$@.log 2>&1 || { cat $$@.log; exit 1; }
$(B)/compare/$(1)/$(FIG_CORNER).kpex.light.txt: $(B)/kitext/$(call kit_seq_of,$(1))/pex.spice $(SEQ_DEPS)
	@mkdir -p $$(@D)
	tclsh char/compare_seq.tcl $(ROOT) $(1) $(call kit_seq_of,$(1)) $$< $(FIG_CORNER) $$@ light >$$@.log 2>&1 || { cat $$@.log; exit 1; }
endef
$(foreach c,$(COMPARE_SEQ_CELLS),$(eval $(call fig_seq_rule,$(c))))

.PHONY: figures figure-inputs
figure-inputs: $(FIGURE_INPUTS)

# the list, from whatever is in build/ now: an input that is not there makes
# its figure unmet ("missing"), it is not built here (figure-inputs does)
figures:
	@tclsh tcl/figures.tcl run $(FIG_ARGS) "$(FIG_STAGES)"

# release.res is written by the list itself (after the last stage)
$(R)/release.res: figures ;

# tcl/figures.tcl on fake inputs in build/figures_selftest (a scratch git
# repository with and without a tag, edges of every goal, missing inputs)
$(R)/figures_selftest.res: tests/figures_selftest.sh $(FIG_SRC)
	@mkdir -p $(B)
	$(call verdict,bash tests/figures_selftest.sh $(ROOT) $(B)/figures_selftest "$(KIT_PAIRS)" "$(KIT_SEQ_PAIRS)" >$(B)/figures_selftest.log 2>&1,figures self-test: release check and unmet list on fake inputs,$$(grep -m1 '^BAD' $(B)/figures_selftest.log) (build/figures_selftest.log))
