# checks.mk -- every check writes build/results/<name>.res holding one line:
# "PASS <what>", "FAIL <what>: <why>" or "N/A <what>: <why>" (the check cannot
# fail on this cell; counted neither passed nor failed).  A check runs its
# tool inside the verdict, so a tool that crashes, is killed or writes no
# report is a FAIL of that check; a check whose inputs could not be built
# leaves no .res, and tcl/summarize.tcl counts it failed.  Every rule lists
# every file its check reads, committed views included, and removes the
# reports of an earlier run before it starts.
R := $(B)/results
# the per-cell checks; sim/lib_equal per corner.  arc and lib_equal compare the
# cell's own regenerated Liberty group, so one cell is checked alone
CELL_CHECKS := drc_magic drc_mr drc_feol lvs lef_pins bodies xor_kit $(CORNERS:%=sim_%) lef_equal arc \
               $(CORNERS:%=lib_equal_%)
LIB_CHECKS  := $(CORNERS:%=lib_equal_%) sta_read
# the per-cell check names, one line (the damage harness's "alone" term)
.PHONY: cell-checks
cell-checks:
	@echo $(CELL_CHECKS)
# the checks that compare a regenerated view with the committed one: `make`
# runs every other check and then updates the committed views
EQUAL_CHECKS := %.lef_equal $(CORNERS:%=%.lib_equal_%) $(CORNERS:%=lib_equal_%) macro.lef_equal

# $(call verdict,condition-command,what,why): the condition's exit status
# decides (it runs in a subshell): 0 PASS, 77 N/A, anything else FAIL.  The
# why text is an echo argument (in an assignment, a failing $(...) in it
# would end the recipe under -e).
define verdict
@mkdir -p $(R); st=0; ( $(1) ) >/dev/null 2>&1 || st=$$?; \
  case $$st in 0) echo "PASS $(2)";; 77) echo "N/A $(2): $(3)";; *) echo "FAIL $(2): $(3)";; esac >$@.tmp; \
  mv $@.tmp $@; cat $@
endef

# a Magic batch step as a condition: exit status 0 and no ERROR line
magic_ok = OXB_ROOT=$(ROOT) $(MAGIC) $(ROOT)/tcl/magic/$(1) </dev/null >$(2) 2>&1 && ! grep -q '^ERROR' $(2)

# a KLayout deck: $(call klayout_run,deck,gds,report,log,more options); its exit
# status goes to <report>.rc, read by tcl/lyrdb_count.tcl
klayout_run = rm -f $(3) $(3).rc; st=0; $(KLAYOUT) -r $(1) -rd input=$(2) -rd report=$(3) $(5) >$(4) 2>&1 || st=$$?; echo $$st >$(3).rc

# Magic drc(full) on the flattened context
$(R)/%.drc_magic.res: $(B)/ctx/%/ctx.gds tcl/magic/drc.tcl tcl/magic/common.tcl
	@rm -f $(B)/ctx/$*/magic_drc.rpt
	$(call verdict,OXB_TOP=ctx__$* OXB_PATH="$(B)/ctx/$* $(B)/mag" OXB_REPORT=$(B)/ctx/$*/magic_drc.rpt $(call magic_ok,drc.tcl,$(B)/ctx/$*/magic_drc.log) && grep -qx 'magic_drc_errors 0' $(B)/ctx/$*/magic_drc.rpt,$* Magic drc(full) in context,$$(head -1 $(B)/ctx/$*/magic_drc.rpt 2>/dev/null || echo 'Magic did not finish: see build/ctx/$*/magic_drc.log') $$(sed -n '1d;s/ : .*//p' $(B)/ctx/$*/magic_drc.rpt 2>/dev/null | sort | uniq -c | sed 's/^ *\([0-9]*\) \(.*\)/[\2 x\1]/' | tr '\n' ' ')(build/ctx/$*/magic_drc.rpt))

# the kit's KLayout mr deck, front- and back-end
$(R)/%.drc_mr.res: $(B)/ctx/%/ctx.gds tcl/lyrdb_count.tcl
	@$(call klayout_run,$(MR_DECK),$<,$(B)/ctx/$*/mr.lyrdb,$(B)/ctx/$*/mr.log,-rd topcell=ctx__$* -rd feol=true -rd beol=true -rd thr=1)
	$(call verdict,tclsh tcl/lyrdb_count.tcl $(B)/ctx/$*/mr.lyrdb mr,$* KLayout sky130A_mr.drc in context,$$(tclsh tcl/lyrdb_count.tcl $(B)/ctx/$*/mr.lyrdb mr 2>&1) (build/ctx/$*/mr.lyrdb))

# the kit's sky130A.lydrc with FEOL on (nwell.5/.7)
$(R)/%.drc_feol.res: $(B)/ctx/%/ctx.gds $(B)/tech/sky130A_feol.drc tcl/lyrdb_count.tcl
	@$(call klayout_run,$(B)/tech/sky130A_feol.drc,$<,$(B)/ctx/$*/feol.lyrdb,$(B)/ctx/$*/feol.log)
	$(call verdict,tclsh tcl/lyrdb_count.tcl $(B)/ctx/$*/feol.lyrdb feol,$* KLayout sky130A.lydrc (FEOL on) in context,$$(tclsh tcl/lyrdb_count.tcl $(B)/ctx/$*/feol.lyrdb feol 2>&1) (build/ctx/$*/feol.lyrdb))

# netgen LVS against the hand-written schematic in the cell's folder, and the
# port order: the layout's .subckt line (port indices) equals the
# schematic's (SPEC.md 5.2; netgen matches pins by name only)
$(R)/%.lvs.res: $(B)/ext/%/lvs.spice cells/$$*/$$*.spice tcl/lvs_ok.tcl tcl/port_order.tcl $(NETGEN_SETUP) $(SPEC_SRC)
	@rm -f $(B)/ext/$*/lvs.rpt $(B)/ext/$*/ports.txt
	$(call verdict,{ $(NETGEN) lvs "$< $*" "cells/$*/$*.spice $*" $(NETGEN_SETUP) $(B)/ext/$*/lvs.rpt >$(B)/ext/$*/lvs.log 2>&1 && tclsh tcl/lvs_ok.tcl $(B)/ext/$*/lvs.rpt; }; st=$$?; tclsh tcl/port_order.tcl cell $* $< cells/$*/$*.spice >$(B)/ext/$*/ports.txt 2>&1 && exit $$st,$* netgen LVS vs cells/$*/$*.spice$(,) port order,$$(tclsh tcl/lvs_ok.tcl $(B)/ext/$*/lvs.rpt 2>&1 | tail -1); $$(tail -1 $(B)/ext/$*/ports.txt 2>/dev/null || echo 'port order not compared') (build/ext/$*/lvs.rpt$(,) lvs.log$(,) ports.txt))

# every cell's port order is one order in every view listing pins: the
# layout's (extracted .subckt line) = the schematic's .subckt line = the
# Verilog model's module header = the regenerated LEF's PIN order (SPEC.md
# 5.2).  The regenerated LEF, not the committed one: lef_equal holds them
# equal, and `make` may then update the committed LEF with a new order.
LIB_CHECKS += lvs_port_order
$(R)/lvs_port_order.res: $(CELLS:%=$(B)/ext/%/lvs.spice) $(CELLS:%=$(B)/lef/%.lef) $(foreach c,$(CELLS),cells/$(c)/$(c).spice cells/$(c)/$(c).v) tcl/port_order.tcl
	@mkdir -p $(B)/ports
	$(call verdict,tclsh tcl/port_order.tcl lib $(ROOT) $(B) $(CELLS) >$(B)/ports/port_order.txt 2>&1,every cell's port order: layout = schematic .subckt = Verilog module = LEF PIN order,$$(tail -1 $(B)/ports/port_order.txt) (build/ports/port_order.txt))

# every LEF pin lies on a labelled shape of the same net and layer in the layout
$(R)/%.lef_pins.res: $(B)/lef/%.lef $(B)/mag/%.mag tcl/lef_pins.tcl
	$(call verdict,tclsh tcl/lef_pins.tcl $(B)/lef/$*.lef $(B)/mag/$*.mag >$(B)/lef/$*.pins.log 2>&1,$* LEF pins on layout shapes,$$(tail -1 $(B)/lef/$*.pins.log) (build/lef/$*.pins.log))

# every device body reaches the context's VNB/VPB through a drawn tap, strap
# and vias (names from the context's top level only)
$(R)/%.bodies.res: $(B)/ctxb/%/bodies.spice tcl/bodies_ok.tcl
	$(call verdict,tclsh tcl/bodies_ok.tcl $< >$(B)/ctxb/$*/bodies.txt 2>&1,$* bodies reach VNB/VPB straps through taps,$$(tail -1 $(B)/ctxb/$*/bodies.txt) (build/ctxb/$*/bodies.txt))

# function bench on the PEX netlist, per corner
define sim_rule
$(R)/%.sim_$(1).res: $(B)/ext/%/pex.spice cells/$$$$*/$$$$*.v char/functest.tcl char/spice.tcl char/ngrun.tcl char/cellinfo.tcl char/corners.tcl $$$$(wildcard tests/cases/$$$$*.vec) $(SPEC_SRC)
	@rm -f $(B)/sim/$$*/func_$(1).txt
	$$(call verdict,tclsh char/functest.tcl $(ROOT) $$* $(1) $$< $(B)/sim/$$* >$(B)/ext/$$*/sim_$(1).log 2>&1,$$* function at $(1) on PEX netlist,$$$$(tail -1 $(B)/ext/$$*/sim_$(1).log) (build/sim/$$*/func_$(1).txt))
endef
$(foreach k,$(CORNERS),$(eval $(call sim_rule,$(k))))

# regenerated LEF equals the committed one (tcl/viewcmp.tcl defines equality)
$(R)/%.lef_equal.res: $(B)/lef/%.lef cells/$$*/$$*.lef tcl/viewcmp.tcl $(SPEC_SRC)
	$(call verdict,tclsh tcl/viewcmp.tcl $< cells/$*/$*.lef >$(B)/lef/$*.cmp.log 2>&1,$* regenerated LEF equals cells/$*/$*.lef,$$(cat $(B)/lef/$*.cmp.log))

# the cell's regenerated Liberty group equals its group in the committed
# library, per corner; and the whole library (header, templates, every cell)
define lib_equal_rule
$(R)/%.lib_equal_$(1).res: $(B)/char/%/$(1).lib lib/oxbiasscan__$(1).lib tcl/viewcmp.tcl $(SPEC_SRC)
	$$(call verdict,tclsh tcl/viewcmp.tcl -cell $$* $$< lib/oxbiasscan__$(1).lib >$(B)/char/$$*/$(1).cmp.log 2>&1,$$* regenerated Liberty group equals its group in lib/oxbiasscan__$(1).lib,$$$$(cat $(B)/char/$$*/$(1).cmp.log))
$(R)/lib_equal_$(1).res: $(B)/lib/oxbiasscan__$(1).lib lib/oxbiasscan__$(1).lib tcl/viewcmp.tcl $(SPEC_SRC)
	$$(call verdict,tclsh tcl/viewcmp.tcl $$< lib/oxbiasscan__$(1).lib >$(B)/lib/$(1).cmp.log 2>&1,regenerated Liberty equals lib/oxbiasscan__$(1).lib,$$$$(cat $(B)/lib/$(1).cmp.log))
endef
$(foreach k,$(CORNERS),$(eval $(call lib_equal_rule,$(k))))

# one arc per cell re-simulated between table points against the cell's
# regenerated tt Liberty group (10%); N/A for a cell with no timing arc
$(R)/%.arc.res: $(B)/ext/%/pex.spice $(B)/char/%/tt_025C_1v80.lib char/arccheck.tcl char/libread.tcl $(CHAR_SRC) $(SPEC_SRC)
	@mkdir -p $(B)/sim/$*
	$(call verdict,tclsh char/arccheck.tcl $(ROOT) $* tt_025C_1v80 $< $(B)/char/$*/tt_025C_1v80.lib $(B)/sim/$* >$(B)/sim/$*.arc.txt 2>&1,$* arc re-simulated within 10% of its tt Liberty table,$$(tail -1 $(B)/sim/$*.arc.txt) (build/sim/$*.arc.txt))

# OpenSTA reads the Liberty files and sees every cell: the committed ones,
# or in `make` (RUN=all) the regenerated ones it is about to commit
STA_LIBS := $(if $(filter all,$(RUN)),$(CORNERS:%=$(B)/lib/oxbiasscan__%.lib),$(CORNERS:%=lib/oxbiasscan__%.lib))
$(R)/sta_read.res: $(STA_LIBS) tcl/sta_read.tcl tcl/sta_ok.tcl
	@mkdir -p $(B)/sta && rm -f $(B)/sta/read.log
	$(call verdict,OXB_LIBS="$(STA_LIBS)" $(STA) tcl/sta_read.tcl >$(B)/sta/read.log 2>&1 && tclsh tcl/sta_ok.tcl $(B)/sta/read.log $(CELLS),OpenSTA reads $(notdir $(STA_LIBS)) with every cell,$$(tclsh tcl/sta_ok.tcl $(B)/sta/read.log $(CELLS) 2>&1 | tail -1) (build/sta/read.log))

# no kit look-alike: diff/poly/met1 of the Magic GDS XORed against every kit
# sky130_fd_sc_hd cell of the same width (kit GDS read in place) at each
# placement; fails (LOOKALIKE) when in some kit cell's window the XOR is below
# 0.40 of our area there (klayout/xor_kit.py says why 0.40; the damage cases
# in tests/cases/damage/xor.tcl pin it); N/A when the kit has no cell of this
# width (nothing to compare).  Report: build/xor/<cell>.txt
$(R)/%.xor_kit.res: $(B)/gds/%.gds klayout/xor_kit.py $(SPEC_SRC)
	@mkdir -p $(B)/xor && rm -f $(B)/xor/$*.txt
	$(call verdict,$(KLAYOUT) -r klayout/xor_kit.py -rd gds=$< -rd cell=$* -rd kit=$(KIT_SC) -rd report=$(B)/xor/$*.txt >$(B)/xor/$*.log 2>&1 && { grep -q '^result DISTINCT ' $(B)/xor/$*.txt || { grep -q '^result NO_SAME_WIDTH' $(B)/xor/$*.txt && exit 77; }; },$* no kit look-alike (diff/poly/met1 XOR in each same-width sky130_fd_sc_hd cell's window >= 0.40 of ours),$$(sed -n 's/^result //p' $(B)/xor/$*.txt | grep . || echo 'no report; see build/xor/$*.log') (build/xor/$*.txt))

# closest kit cell per cell, one table: build/xor/closest.md
.PHONY: xor-table
xor-table: $(CELLS:%=$(R)/%.xor_kit.res)
	tclsh tcl/xor_table.tcl $(B)/xor/closest.md $(CELLS:%=$(B)/xor/%.txt)
	@cat $(B)/xor/closest.md

# the verdict scripts themselves: KLayout killed part-way, reports cut short,
# missing results, an empty run, an empty view: each must fail, the whole
# run must pass (tests/checkers_selftest.sh, on oxb__inv_1's context)
LIB_CHECKS += checkers_selftest
$(R)/checkers_selftest.res: tests/checkers_selftest.sh $(B)/ctx/oxb__inv_1/ctx.gds $(B)/tech/sky130A_feol.drc tcl/lyrdb_count.tcl tcl/summarize.tcl tcl/viewcmp.tcl $(SPEC_SRC)
	$(call verdict,KLAYOUT="$(KLAYOUT)" MR_DECK=$(MR_DECK) FEOL_DECK=$(B)/tech/sky130A_feol.drc bash tests/checkers_selftest.sh $(ROOT) $(B)/checkers_selftest $(B)/ctx/oxb__inv_1/ctx.gds ctx__oxb__inv_1 >$(B)/checkers_selftest.log 2>&1,verdict scripts: a killed or cut-short KLayout run$(,) a missing result$(,) an empty run or view fail; a whole run passes,$$(grep -m2 '^BAD' $(B)/checkers_selftest.log | tr '\n' ' ') (build/checkers_selftest.log))
