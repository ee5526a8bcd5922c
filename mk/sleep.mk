# sleep.mk -- sleep mode at a reduced supply (SPEC.md 8.7, 8.8).
#
#   make retention      the retention voltage of every sample of every flop of
#                       ours and the kit's sdfxtp_1 at every sleep corner, zero
#                       and sleep bias (bias/retention.tcl drv; ~5 CPU minutes
#                       a flop and corner, ~3 CPU hours in all: outside `make
#                       test`) -> reports/retention.txt
#   make sleep          the checks below alone
#   make sleep-report   reports/sleep.md from the checks' results
#
# Checks (in `make test`):
#   retention_<corner>   every sample (retention.samples, mismatch) of every
#                        flop of ours and of the kit's sdfxtp_1, each state,
#                        holds at its sleep supply less retention.margin, zero
#                        and sleep bias (one run per flop; ~15 CPU s each)
#   retention_report     reports/retention.txt is the one the current sources
#                        give (make retention)
#   sleep_point_<corner> the sleep point is the one the rules give: supply from
#                        reports/retention.txt, bias the grid's lowest (its
#                        plane, build/sleep/plane_<corner>.txt: ~60 CPU s)
#   sleep_energy_<corner> energy to enter and leave sleep (one transient, ~12 CPU s)
#   bank_sleep           the bank's sleep power at every corner, the figures
#   sleep_unit           tests/sleep_unit.tcl: worst/lowest/rounding procs on
#                        made-up data, both orders; the kit's delvto linear in
#                        the draw
# Include after mk/bias_leak.mk (LEAK_FLOPS).

SLEEP_CORNERS := $(patsubst sleep.%,%,$(shell tclsh tcl/spec.tcl ids 'sleep.*'))
ifeq ($(strip $(SLEEP_CORNERS)),)
  $(error no sleep corner read from spec/limits.txt (tclsh tcl/spec.tcl ids 'sleep.*'))
endif
SB := $(B)/sleep
SLEEP_KIT := sky130_fd_sc_hd__sdfxtp_1
RET_DUTS := $(LEAK_FLOPS) $(SLEEP_KIT)
# the spec lines the sleep benches read (a stamp: another limit changing
# re-runs nothing here)
SLEEP_SPEC := $(B)/spec/sleep.txt
$(SLEEP_SPEC): spec/limits.txt tcl/spec.tcl
	@mkdir -p $(dir $@)
	@grep -E '^(corner|bcorner|scorner|sleep|ksleep|retention|seq|plane|func)\.' spec/limits.txt >$@.tmp; \
	  if cmp -s $@.tmp $@; then rm $@.tmp; else mv $@.tmp $@; fi
# what the retention voltages of a corner depend on: its corner line, the
# retention limits, the read-back levels and its sleep points' bias (VNB,
# VPB - VPWR), not their supply (the supply is chosen from them): a stamp per
# corner, rewritten only when it changes
RET_SPEC = $(B)/spec/retention_$(1).txt
define ret_spec_rule
$(call RET_SPEC,$(1)): spec/limits.txt
	@mkdir -p $$(dir $$@)
	@awk '/^(sleep|ksleep)\.$(1) /{split($$$$3,a,","); printf "%s bias %s %.4f\n",$$$$1,a[2],a[3]-a[1]; next} \
	  /^(corner|bcorner|scorner)\.$(1) /||/^(retention|func)\./{print}' spec/limits.txt >$$@.tmp; \
	  if cmp -s $$@.tmp $$@; then rm $$@.tmp; else mv $$@.tmp $$@; fi
endef
$(foreach k,$(SLEEP_CORNERS),$(eval $(call ret_spec_rule,$(k))))
RET_SRC := bias/retention.tcl bias/leak.tcl char/ngrun.tcl bias/wells.tcl char/spice.tcl char/corners.tcl char/compare_seq.tcl \
           tcl/spec.tcl $(SLEEP_SPEC)
# a DUT's netlist and the layout its well diodes come from
ret_net = $(if $(filter sky130_%,$(1)),$(B)/kitext/$(1)/pex.spice,$(B)/ext/$(1)/pex.spice $(B)/mag/$(1).mag)

# ---- the retention gate: one run per flop and corner (its file is written
# only when the run ended; the judge names a missing one)
define ret_rules
$(SB)/ret/$(1)/$(2).txt: $(call ret_net,$(2)) $(RET_SRC)
	@mkdir -p $$(dir $$@) && rm -f $$@
	@tclsh bias/retention.tcl gate $(ROOT) $(1) $(2) $$@ >$(SB)/ret/$(1)/$(2).log 2>&1 || true
endef
$(foreach k,$(SLEEP_CORNERS),$(foreach d,$(RET_DUTS),$(eval $(call ret_rules,$(k),$(d)))))
define ret_judge
$(R)/retention_$(1).res: $(RET_DUTS:%=$(SB)/ret/$(1)/%.txt) $(RET_SRC)
	$$(call verdict,tclsh bias/retention.tcl judge $(ROOT) $(1) $(SB)/ret/$(1) >$(SB)/ret/$(1).judge.log 2>&1,every mismatch sample of every flop holds at the sleep supply less the margin at $(1) (SPEC.md 8.7),$$$$(tail -1 $(SB)/ret/$(1).judge.log | cut -c1-500) (build/sleep/ret/$(1).judge.log))
endef
$(foreach k,$(SLEEP_CORNERS),$(eval $(call ret_judge,$(k))))

# ---- the retention voltages (make retention) and their report
define drv_rules
$(SB)/drv/$(1)/$(2).txt: $(call ret_net,$(2)) $(filter-out $(SLEEP_SPEC),$(RET_SRC)) $(call RET_SPEC,$(1))
	@mkdir -p $$(dir $$@)
	tclsh bias/retention.tcl drv $(ROOT) $(1) $(2) $$@ >$(SB)/drv/$(1)/$(2).log 2>&1 || { tail -3 $(SB)/drv/$(1)/$(2).log; exit 1; }
endef
$(foreach k,$(SLEEP_CORNERS),$(foreach d,$(RET_DUTS),$(eval $(call drv_rules,$(k),$(d)))))
DRV_FILES := $(foreach k,$(SLEEP_CORNERS),$(RET_DUTS:%=$(SB)/drv/$(k)/%.txt))
# what the report is made from: its benches, the spec lines they read, the
# layouts and netlists' sources (as reports/bias.md's)
RET_REPORT_SRC := bias/retention.tcl bias/leak.tcl char/ngrun.tcl bias/wells.tcl char/spice.tcl char/corners.tcl char/compare_seq.tcl \
                  tcl/spec.tcl tcl/srchash.tcl $(SLEEP_CORNERS:%=build/spec/retention_%.txt) tcl/oxb_template.tcl tcl/magic/common.tcl \
                  tcl/magic/layout.tcl tcl/magic/extract.tcl tcl/spice_sort.tcl $(sort $(wildcard cells/*/*.tcl))
.PHONY: retention
retention: $(DRV_FILES) $(foreach k,$(SLEEP_CORNERS),$(call RET_SPEC,$(k)))
	tclsh bias/retention.tcl report $(ROOT) - reports/retention.txt $(DRV_FILES) -- $(RET_REPORT_SRC)
# (the stamps as make names them; the hash names them relative to the root)
$(R)/retention_report.res: reports/retention.txt $(filter-out build/spec/%,$(RET_REPORT_SRC)) \
                           $(foreach k,$(SLEEP_CORNERS),$(call RET_SPEC,$(k)))
	$(call verdict,tclsh tcl/srchash.tcl check $(ROOT) reports/retention.txt retention $(RET_REPORT_SRC) >$(SB)/retention_report.log 2>&1,reports/retention.txt is the one the current sources give (make retention),$$(tail -1 $(SB)/retention_report.log))

# ---- the sleep point, the energy, the bank
SLEEP_SRC := bias/sleep.tcl char/ngrun.tcl $(RET_SRC)
SLEEP_NETS := $(MB)/pex/oxb_cfg_tile.pex.spice $(MB)/mag/oxb_cfg_tile.mag $(MB)/mag/oxb_cfg8x8.mag \
              $(MACRO_CELLS:%=$(B)/mag/%.mag) $(foreach c,oxb__clkbuf_16 oxb__buf_8 oxb__decap_8 oxb__decap_4,$(B)/ext/$(c)/pex.spice) \
              $(B)/kitext/$(SLEEP_KIT)/pex.spice macro/oxb_cfg8x8.spice
# the plane (~60 CPU s a corner) apart from its judge, which reads it, the
# spec and the retention report
$(SB)/plane_%.txt: $(SLEEP_SRC) $(SLEEP_NETS)
	@mkdir -p $(SB) && rm -f $@
	@tclsh bias/sleep.tcl plane $(ROOT) $* $@ >$(SB)/plane_$*.log 2>&1 || true
$(R)/sleep_point_%.res: $(SB)/plane_%.txt bias/sleep.tcl $(SLEEP_SPEC) reports/retention.txt
	@mkdir -p $(SB)
	$(call verdict,tclsh bias/sleep.tcl point $(ROOT) $* $(SB)/plane_$*.txt $(SB)/point_$*.txt >$(SB)/point_$*.log 2>&1,the sleep point at $* is the one the rules give (SPEC.md 8.8),$$(tail -1 $(SB)/point_$*.log | cut -c1-500) (build/sleep/point_$*.log))
$(R)/sleep_energy_%.res: $(SLEEP_SRC) $(SLEEP_NETS)
	@mkdir -p $(SB)
	$(call verdict,tclsh bias/sleep.tcl energy $(ROOT) $* $(SB)/energy_$*.txt >$(SB)/energy_$*.log 2>&1,energy to enter and leave sleep at $* (SPEC.md 8.8),$$(tail -1 $(SB)/energy_$*.log | cut -c1-300) (build/sleep/energy_$*.log))
$(R)/bank_sleep.res: $(SLEEP_CORNERS:%=$(R)/sleep_point_%.res) $(SLEEP_CORNERS:%=$(R)/sleep_energy_%.res) bias/sleep.tcl $(SLEEP_SPEC)
	$(call verdict,tclsh bias/sleep.tcl bank $(ROOT) $(B) $(SB)/sleep.md $(SLEEP_CORNERS) >$(SB)/bank.log 2>&1,the bank's sleep power at every sleep corner (SPEC.md 8.8),$$(tail -1 $(SB)/bank.log | cut -c1-400) (build/sleep/bank.log))
# bank.txt (the figures' input) is written by its check
$(SB)/bank.txt: $(R)/bank_sleep.res ;

$(R)/sleep_unit.res: tests/sleep_unit.tcl bias/sleep.tcl bias/retention.tcl bias/wells.tcl char/corners.tcl char/spice.tcl char/ngrun.tcl $(SPEC_SRC)
	@mkdir -p $(SB)
	$(call verdict,tclsh tests/sleep_unit.tcl $(ROOT) $(SB)/unit >$(SB)/unit.log 2>&1,sleep and retention procs on made-up data (both orders); the kit's delvto linear in the draw,$$(grep -m2 '^BAD' $(SB)/unit.log | tr '\n' ' ') (build/sleep/unit.log))

SLEEP_CHECKS := $(SLEEP_CORNERS:%=retention_%) retention_report $(SLEEP_CORNERS:%=sleep_point_%) \
                $(SLEEP_CORNERS:%=sleep_energy_%) bank_sleep sleep_unit

.PHONY: sleep sleep-report
sleep:
	$(call run,checks,RUN=sleep,$(SLEEP_CHECKS))
sleep-report: $(R)/bank_sleep.res
	@grep -q '^PASS' $< || { cat $<; echo "reports/sleep.md not written: bank_sleep failed"; exit 1; }
	cp $(SB)/sleep.md reports/sleep.md
