# device.mk -- the device bench of SPEC.md 8.4 (bias/device.tcl): the VTMOS
# shift-register paper's Ids-Vgs family (its section 2.1) for nfet_01v8 in the
# template's isolated pwell, on a Magic-extracted test structure
# (bias/oxb_nfet_test.tcl, schematic bias/oxb_nfet_test.spice).
#
#   make device-bench   check the structure (DRC, LVS), run the bench at every
#                       corner and, when the structure is clean and the bench
#                       whole, write reports/device.md and
#                       reports/device_ids_vgs.svg
#   check device_bench  (stage checks of make test) the same run, its tables
#                       compared number by number with reports/device.md
#
# Everything under build/device/.  The structure's DRC and LVS reports are
# made by the rules below and judged by the check (bias/device.tcl layout
# writes layout_checks.txt; a rule fails only when its tool did not finish);
# the bench runs inside the check, so a dead ngspice is that check's FAIL.
DEV      := $(B)/device
DEV_CELL := oxb_nfet_test
DEVICE_CHECKS := device_bench
DEVICE_BENCH_SRC := bias/device.tcl char/spice.tcl char/corners.tcl bias/wells.tcl $(SPEC_SRC)

# the structure: .mag, GDS and the DRC step's cell (one instance of it)
$(DEV)/$(DEV_CELL).mag: bias/$(DEV_CELL).tcl tcl/oxb_template.tcl tcl/magic/common.tcl $(SPEC_SRC)
	@rm -rf $(DEV)/layout.tmp && mkdir -p $(DEV)/layout.tmp
	@cd $(DEV)/layout.tmp && OXB_ROOT=$(ROOT) OXB_OUT=$(DEV)/layout.tmp $(MAGIC) $(ROOT)/bias/$(DEV_CELL).tcl </dev/null >$(DEV)/layout.log 2>&1 \
	  && ! grep -q '^ERROR' $(DEV)/layout.log || { grep '^ERROR' $(DEV)/layout.log; echo "FAILED: magic bias/$(DEV_CELL).tcl, see $(DEV)/layout.log"; exit 1; }
	@mv $(DEV)/layout.tmp/$(DEV_CELL).gds $(DEV)/layout.tmp/$(DEV_CELL)_drc.mag $(DEV)/ && mv $(DEV)/layout.tmp/$(DEV_CELL).mag $@ && rm -rf $(DEV)/layout.tmp
$(DEV)/$(DEV_CELL).gds: $(DEV)/$(DEV_CELL).mag ;

# Magic drc(full) on the flattened structure (tcl/magic/drc.tcl)
$(DEV)/magic_drc.rpt: $(DEV)/$(DEV_CELL).mag tcl/magic/drc.tcl tcl/magic/common.tcl
	@rm -f $@
	@OXB_TOP=$(DEV_CELL)_drc OXB_PATH="$(DEV)" OXB_REPORT=$@.tmp $(call magic_step,drc.tcl,$(DEV)/magic_drc.log)
	@mv $@.tmp $@
# the kit's two KLayout decks, as the cells' checks run them (exit status in
# <report>.rc, read by tcl/lyrdb_count.tcl).  A run that exited non-zero or
# wrote no report leaves nothing behind (the next make runs it again).
# $(call klayout_done,report,deck,log)
klayout_done = if [ "$$(cat $(1).tmp.rc)" = 0 ] && [ -f $(1).tmp ]; then mv $(1).tmp.rc $(1).rc && mv $(1).tmp $(1); \
  else echo "FAILED: KLayout $(2) exited with status $$(cat $(1).tmp.rc) or wrote no report, see $(3)"; rm -f $(1).tmp $(1).tmp.rc $(1) $(1).rc; exit 1; fi
$(DEV)/mr.lyrdb: $(DEV)/$(DEV_CELL).gds
	@$(call klayout_run,$(MR_DECK),$<,$@.tmp,$(DEV)/mr.log,-rd topcell=$(DEV_CELL) -rd feol=true -rd beol=true -rd thr=1)
	@$(call klayout_done,$@,sky130A_mr.drc,$(DEV)/mr.log)
$(DEV)/feol.lyrdb: $(DEV)/$(DEV_CELL).gds $(B)/tech/sky130A_feol.drc
	@$(call klayout_run,$(B)/tech/sky130A_feol.drc,$<,$@.tmp,$(DEV)/feol.log)
	@$(call klayout_done,$@,sky130A.lydrc,$(DEV)/feol.log)

# extraction by the cells' script: LVS netlist and PEX (R and C) netlist
$(DEV)/ext/pex.spice: $(DEV)/$(DEV_CELL).mag tcl/magic/extract.tcl tcl/spice_sort.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	@OXB_CELL=$(DEV_CELL) OXB_MAG=$(DEV) OXB_OUT=$(@D) $(call magic_step,extract.tcl,$(@D)/extract.log)
	@mv $(@D)/$(DEV_CELL).lvs.spice $(@D)/lvs.spice
	@tclsh tcl/spice_sort.tcl $(@D)/$(DEV_CELL).pex.spice $@.tmp && mv $@.tmp $@
$(DEV)/ext/lvs.spice: $(DEV)/ext/pex.spice ;

# netgen against the hand-written schematic, the project's setup
$(DEV)/lvs.rpt: $(DEV)/ext/lvs.spice bias/$(DEV_CELL).spice $(NETGEN_SETUP) $(SPEC_SRC)
	@rm -f $@
	@$(NETGEN) lvs "$< $(DEV_CELL)" "bias/$(DEV_CELL).spice $(DEV_CELL)" $(NETGEN_SETUP) $@.tmp >$(DEV)/lvs.log 2>&1 \
	  || { echo "FAILED: netgen on $(DEV_CELL), see $(DEV)/lvs.log"; exit 1; }
	@mv $@.tmp $@

# the four verdicts in one file (fails only when a tool did not finish)
$(DEV)/layout_checks.txt: $(DEV)/magic_drc.rpt $(DEV)/mr.lyrdb $(DEV)/feol.lyrdb $(DEV)/lvs.rpt bias/device.tcl tcl/lyrdb_count.tcl tcl/lvs_ok.tcl $(SPEC_SRC)
	@tclsh bias/device.tcl layout $(ROOT) $(DEV) >$(DEV)/layout_checks.log 2>&1 || { cat $(DEV)/layout_checks.log; rm -f $@; exit 1; }

DEVICE_INPUTS := $(DEV)/layout_checks.txt $(DEV)/ext/pex.spice $(DEV)/ext/lvs.spice $(DEV)/$(DEV_CELL).mag $(DEVICE_BENCH_SRC)

# the check: the structure clean, the bench whole at every corner, its tables
# equal to the committed report's (bias/device.tcl says within what)
$(R)/device_bench.res: $(DEVICE_INPUTS) reports/device.md
	@rm -f $(DEV)/check.log
	$(call verdict,tclsh bias/device.tcl check $(ROOT) $(DEV) reports/device.md >$(DEV)/check.log 2>&1,device bench (SPEC.md 8.4): nfet_01v8 test structure clean$(,) Ids-Vgs families at every corner equal to reports/device.md,$$(tail -1 $(DEV)/check.log) (build/device/check.log))

# the report and plot, rewritten only from a clean structure and a whole bench
.PHONY: device-bench
device-bench: $(DEVICE_INPUTS)
	@tclsh bias/device.tcl regen $(ROOT) $(DEV) $(ROOT)/reports >$(DEV)/regen.log 2>&1 || { cat $(DEV)/regen.log; echo "FAILED: device bench, reports/device.md not written"; exit 1; }
	@cat $(DEV)/regen.log
