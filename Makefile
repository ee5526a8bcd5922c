# oxbiasscan -- body-biased SKY130 standard cells.  The whole flow starts here;
# `make help` lists every target.
#
#   make            build every view of every cell, run every check; only when
#                   every check passed, copy the LEF and Liberty over the
#                   committed ones and compare them (else say so, exit 1);
#                   write reports/
#   make test       rebuild from source and run every check, the committed
#                   views compared too; prints "N passed, N failed"
#   make cell CELL=oxb__inv_1     every check of one cell
#   make test CELL=oxb__inv_1     the same, in the stages of `make test`
#   make <view>-<cell>            one view: mag gds pex (built), drc lvs lef sim
#                                 char xor (built and checked)
#
# Every entry point prints its failures and exits non-zero when a check fails
# or did not run.  Views are written under build/ (never committed).

SHELL        := bash
.SHELLFLAGS  := -eo pipefail -c
.DELETE_ON_ERROR:
.SECONDARY:
MAKEFLAGS    += --no-builtin-rules

.DEFAULT_GOAL := all
ROOT   := $(CURDIR)
B      := $(ROOT)/build

include mk/setup.mk

# ---------------------------------------------------------------- cells, corners
CELLS   := $(sort $(notdir $(wildcard cells/oxb__*)))
# the corners of SPEC.md 4.1 (spec/limits.txt corner.<name>)
CORNERS := $(patsubst corner.%,%,$(shell tclsh tcl/spec.tcl ids 'corner.*'))
ifeq ($(strip $(CORNERS)),)
  $(error no corner read from spec/limits.txt (tclsh tcl/spec.tcl ids 'corner.*'))
endif
# cells with no logic get a stated DC/transient test instead of vectors
ENDCAPS := oxb__endcapl_4 oxb__endcapr_4

ifdef CELL
  ifeq ($(filter $(CELL),$(CELLS)),)
    $(error unknown cell '$(CELL)'; cells are: $(CELLS))
  endif
endif
ifdef CORNER
  ifeq ($(filter $(CORNER),$(CORNERS)),)
    $(error unknown corner '$(CORNER)'; corners are: $(CORNERS))
  endif
  CORNERS := $(CORNER)
endif

MAGS := $(CELLS:%=$(B)/mag/%.mag)
# in a run's sub-makes (mk/run.sh), RUN, VIEW and CELL say which run it is
# (given on their command line; not exported to the tools' environment)
RUN ?= test
unexport RUN VIEW

# ---------------------------------------------------------------- views, checks
include mk/views.mk
include mk/checks.mk
include mk/pnr.mk
include mk/macro.mk
include mk/env.mk
include mk/figures.mk
include mk/damage.mk
include mk/spec.mk
include mk/bias.mk
include mk/device.mk
include mk/bias_hold.mk
include mk/sleep_seq.mk
# the offset sweep's dynamic half (SPEC.md 8.5): its rules run for `make
# bias-sweep` only; its unit test is check bias_sweep_selftest (mk/bias.mk)
include mk/bias_sweep.mk
include mk/bias_leak.mk
# sleep mode (SPEC.md 8.7, 8.8): retention, sleep point, bank sleep power
include mk/sleep.mk
# the Liberty at the tt sleep point (SPEC.md 8.8): make lib-sleep
include mk/lib_sleep.mk
# min and max in both orders; ngspice runs judged by name (minmax_unit,
# minmax_selftest, ngrun_unit; stage checks)
include mk/minmax.mk
include mk/lean.mk
include mk/cost.mk

# ---------------------------------------------------------------- runs
# every check of the library; a run takes a subset:
#   $(call run_checks,run,view,cell): test (all), all (all but the comparisons
#   with the committed views, which `make` then updates), cell, view, pnr, macro
ALL_CHECKS := $(foreach c,$(CELLS),$(CELL_CHECKS:%=$(c).%)) $(LIB_CHECKS) $(MACRO_CHECKS) $(PNR_CHECKS) \
              $(ENV_CHECKS) $(FIGURE_CHECKS) $(DAMAGE_CHECKS) $(SPEC_CHECKS) \
              $(BIAS_CHECKS) $(BIAS_LEAK_CHECKS) \
              $(DEVICE_CHECKS) $(HOLD_CHECKS) $(SLEEP_CHECKS) $(SEQ_CHECKS) $(LIB_SLEEP_CHECKS) $(MINMAX_CHECKS) $(LEAN_CHECKS)
CHECKS_pnr   := $(PNR_CHECKS)
CHECKS_sleep := $(SLEEP_CHECKS) $(SEQ_CHECKS) $(LIB_SLEEP_CHECKS)
CHECKS_macro := $(MACRO_CHECKS)
CHECKS_damage := $(DAMAGE_CHECKS)
CHECKS_spec  := $(SPEC_CHECKS)
VIEW_CHECKS_drc  := drc_magic drc_mr drc_feol
VIEW_CHECKS_lvs  := lvs bodies
VIEW_CHECKS_lef  := lef_pins lef_equal
VIEW_CHECKS_sim  := $(CORNERS:%=sim_%)
VIEW_CHECKS_char := arc $(CORNERS:%=lib_equal_%)
VIEW_CHECKS_xor  := xor_kit
run_checks = $(strip \
  $(if $(filter view,$(1)),$(addprefix $(3).,$(VIEW_CHECKS_$(2))),\
  $(if $(filter pnr macro damage spec sleep,$(1)),$(CHECKS_$(1)),\
  $(if $(3),$(addprefix $(3).,$(CELL_CHECKS)),\
  $(if $(filter all,$(1)),$(filter-out $(EQUAL_CHECKS),$(ALL_CHECKS)),$(ALL_CHECKS))))))
RUN_CHECKS = $(call run_checks,$(RUN),$(VIEW),$(CELL))
RUN_CELLS  = $(if $(CELL),$(CELL),$(CELLS))
res = $(patsubst %,$(R)/%.res,$(1))
pick = $(call res,$(filter $(foreach k,$(1),$(RUN_CELLS:%=%.$(k))),$(RUN_CHECKS)))

# one run: $(call run,stages,variables for the sub-makes,checks).  Earlier
# results of these checks are removed first (none can be read stale), the
# stages run one sub-make each (mk/run.sh: times, signals), then
# tcl/summarize.tcl prints failures, unmet figures and the counts.
define run_stages
@mkdir -p $(R) && rm -f $(call res,$(3)) $(R)/figures.txt $(R)/figures_unmet.txt $(R)/counts.txt $(R)/stages.failed $(R)/stage-*.log $(R)/stage-*.time
@printf '%s\n' $(3) >$(R)/expected.txt
@exec mk/run.sh $(R) "$(1)" $(MAKE) --no-print-directory -k $(2)
endef
define run
$(call run_stages,$(1),$(2),$(3))
@tclsh tcl/summarize.tcl $(R) $(R)/expected.txt
endef
# the unmet figures (FIGURES.md), measured after the last stage so that every
# stage's time is known; $(1): the stages whose CPU time is the CI time, or -
define measure_figures
@$(MAKE) --no-print-directory figures FIG_STAGES="$(1)" >$(R)/figures-list.log 2>&1 || { cat $(R)/figures-list.log; echo figures-list >>$(R)/stages.failed; }
endef

# `make test` and `make` run in stages so that CI prints each stage's time
STAGES := env layout drc lvs sim views pnr macro checks damage figures
stage-env:     $(call res,$(filter $(ENV_CHECKS),$(RUN_CHECKS)))
stage-layout:  $(RUN_CELLS:%=$(B)/mag/%.mag) $(RUN_CELLS:%=$(B)/gds/%.gds)
stage-drc:     $(call pick,drc_magic drc_mr drc_feol bodies xor_kit)
stage-lvs:     $(call pick,lvs lef_pins)
stage-sim:     $(call pick,$(CORNERS:%=sim_%))
stage-views:   $(RUN_CELLS:%=$(B)/lef/%.lef) $(foreach k,$(CORNERS),$(RUN_CELLS:%=$(B)/char/%/$(k).lib)) \
               $(if $(CELL),,lib $(MB)/oxb_cfg8x8.lef)
stage-pnr:     $(call res,$(filter $(PNR_CHECKS),$(RUN_CHECKS)))
stage-macro:   $(call res,$(filter $(MACRO_CHECKS),$(RUN_CHECKS)))
stage-checks:  $(call res,$(filter-out $(FIGURE_CHECKS) $(DAMAGE_CHECKS),$(RUN_CHECKS)))
stage-damage:  $(call res,$(filter $(DAMAGE_CHECKS),$(RUN_CHECKS)))
stage-compare: compare
stage-figures: $(if $(CELL),,figure-inputs) $(call res,$(filter figures_selftest,$(RUN_CHECKS)))
.PHONY: $(addprefix stage-,$(STAGES) compare)

# ---------------------------------------------------------------- top targets
.PHONY: all test cell help clean lib compare spec
# (the copy block names make as $(EQUAL_MAKE), never by the text $(MAKE):
# GNU make runs a recipe line whose text holds $(MAKE) even under -n, and
# this one writes the committed views; $(firstword $(MAKE)) holds that text)
EQUAL_MAKE = $(MAKE)
all:
	$(if $(CELL),$(error `make` builds the whole library; one cell: make cell CELL=$(CELL)))
	@rm -f $(R)/*.res
	$(call run_stages,$(filter-out figures,$(STAGES)) compare figures,RUN=all,$(call run_checks,all,,))
	$(call measure_figures,-)
	@if tclsh tcl/summarize.tcl $(R) $(R)/expected.txt >$(R)/summary.txt; then \
	  for c in $(CELLS); do cp $(B)/lef/$$c.lef cells/$$c/$$c.lef; done; \
	  for k in $(CORNERS); do cp $(B)/lib/oxbiasscan__$$k.lib lib/; done; \
	  cp $(B)/lib/$(SLEEP_LIB).lib lib/; \
	  cp $(MB)/oxb_cfg8x8.lef macro/oxb_cfg8x8.lef; \
	  echo "every check passed: committed LEF (cells/, macro/) and Liberty (lib/) updated, then compared"; \
	  printf '%s\n' $(call run_checks,test,,) >$(R)/expected.txt; \
	  $(EQUAL_MAKE) --no-print-directory -k $(call res,$(filter $(EQUAL_CHECKS),$(call run_checks,test,,))) >$(R)/equal.log 2>&1 \
	    || echo equal >>$(R)/stages.failed; \
	else echo "committed LEF and Liberty NOT updated: a check failed"; fi
	@tclsh tcl/report.tcl $(ROOT) $(B) "$(CELLS)" "$(KIT_PAIRS)" "$(KIT_SEQ_PAIRS)" >$(R)/report.log 2>&1 || echo report >>$(R)/stages.failed
	@tclsh tcl/summarize.tcl $(R) $(R)/expected.txt

test:
	$(if $(CELL),,@rm -f $(R)/*.res)
	$(call run_stages,$(STAGES),RUN=test,$(call run_checks,test,,$(CELL)))
	$(if $(CELL),,$(call measure_figures,$(STAGES)))
	$(if $(CELL),,@$(SHIFT_TABLES))
	$(if $(CELL),,@$(STA_TABLES))
	@tclsh tcl/summarize.tcl $(R) $(R)/expected.txt

cell:
	$(if $(CELL),,$(error make cell needs CELL=<cell>; cells are: $(CELLS)))
	$(call run,checks,RUN=cell,$(call run_checks,cell,,$(CELL)))

# one view of one cell: built (mag gds pex) or built and checked
need_cell = $(if $(filter $(1),$(CELLS)),$(2),$(error unknown cell '$(1)'; cells are: $(CELLS)))
mag-%: $$(call need_cell,$$*,$(B)/mag/$$*.mag) ;
gds-%: $$(call need_cell,$$*,$(B)/gds/$$*.gds) ;
pex-%: $$(call need_cell,$$*,$(B)/ext/$$*/pex.spice) ;
define view_target
$(1)-%:
	$$(call need_cell,$$*,)
	$$(call run,checks,RUN=view VIEW=$(1) CELL=$$*,$$(call run_checks,view,$(1),$$*))
endef
$(foreach v,drc lvs lef sim char xor,$(eval $(call view_target,$(v))))

clean:
	rm -rf $(B)

spec:
	$(call run,checks,RUN=spec,$(SPEC_CHECKS))

help:
	@echo 'oxbiasscan -- make targets (views under build/, never committed)'
	@echo '  make                  every view and check; reports/; committed LEF/Liberty updated only if all pass'
	@echo '  make test             rebuild and run every check, committed views compared: "N passed, N failed"'
	@echo '  make test CELL=<c>    the checks of one cell, in the stages of make test'
	@echo '  make cell CELL=<c>    every check of one cell'
	@echo '  make mag-<c> gds-<c> pex-<c>          one view, built'
	@echo '  make drc-<c>          Magic drc(full), KLayout mr and lydrc (FEOL) in the context'
	@echo '  make lvs-<c>          netgen LVS vs cells/<c>/<c>.spice; bodies on their straps'
	@echo '  make lef-<c>          LEF, its pins on the layout, equal to the committed one'
	@echo '  make sim-<c>          function on the PEX netlist vs the Verilog model, per corner'
	@echo '  make char-<c>         Liberty groups; one arc re-simulated; equal to lib/*.lib'
	@echo '  make xor-<c>          no kit look-alike (XOR vs same-width kit cells)'
	@echo '  make lib              the Liberty files (build/lib)'
	@echo '  make lib-sleep        the Liberty at the tt sleep point (SPEC.md 8.8); committed only if its checks pass'
	@echo '  make compare          every cell beside its kit cell (build/compare)'
	@echo '  make figures          the unmet list: figures of FIGURES.md not met, items of SPEC.md 11 not built'
	@echo '  make spec             SPEC.md tables = spec/limits.txt, spec/items.txt; FIGURES.md goals = limits'
	@echo '  make pnr / pnr-test   the P&R block (pnr/) and its checks (DRC, LVS, bodies, STA per corner, STA vs SPEC.md)'
	@echo '  make macro / macro-test / macro-leak  the scan bank (macro/) and its checks'
	@echo '  make damage-test      every gate: a case just past its limit must fail, its twin just inside pass'
	@echo '  make deps-trace       what each step of the block'"'"'s and bank'"'"'s checks reads, traced (strace): tests/cases/deps_inputs.txt'
	@echo '  make bias-hold        held bit through the body-bias ramps (SPEC.md 8.6), every flop and the slice, per corner'
	@echo '  make sleep-seq        sleep entry/exit on the slice with well diodes (SPEC.md 8.8), every sleep corner'
	@echo '  make sleep-seq-svg    reports/sleep_sequence.svg: the timing diagram of the tt sleep sequence'
	@echo '  make bias-leak        standby by operating point at every corner (build/bias/leak_*.txt, .md); VPWR leakage gates'
	@echo '  make bias-plane       lowest-standby (VNB, VPB) pair per flop and corner (build/bias/plane_*.txt)'
	@echo '  make cost-report      where make test'"'"'s CPU goes, beside a baseline run (SPEC.md 10.1): reports/cost.md'
	@echo '  make retention        retention voltage of every mismatch sample, every flop, sleep corner and bias (SPEC.md 8.7; ~3 CPU h): reports/retention.txt'
	@echo '  make sleep            the sleep checks (SPEC.md 8.7, 8.8): retention gate, sleep points, energy, the bank'
	@echo '  make sleep-report     reports/sleep.md from the sleep checks'
	@echo '  make parasitics       reports/parasitics.md (one-off study)'
	@echo '  make device-bench     nfet_01v8 Ids-Vgs families in the isolated pwell (SPEC.md 8.4): reports/device.md, device_ids_vgs.svg'
	@echo '  make xor-table        closest kit cell per cell'
	@echo '  make clean            remove build/'
	@echo 'Variables: CELL=<cell>, CORNER=<corner> ($(CORNERS)), PDK_ROOT, PDK=sky130A.'
	@echo 'Cells: $(CELLS)'
