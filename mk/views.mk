# views.mk -- one rule per view.  Every step writes into a scratch name and
# moves the result in place only when the tool succeeded.
.SECONDEXPANSION:

# layout: the cell's Magic Tcl script is the source; the .mag is rebuilt
$(B)/mag/%.mag: cells/$$*/$$*.tcl tcl/oxb_template.tcl tcl/magic/layout.tcl
	@rm -f $(R)/$*.*.res && mkdir -p $(B)/mag/tmp.$*
	@OXB_CELL=$* OXB_OUT=$(B)/mag/tmp.$* $(call magic_step,layout.tcl,$(B)/mag/$*.layout.log)
	@mv $(B)/mag/tmp.$*/$*.mag $@ && rmdir $(B)/mag/tmp.$*

# GDS of the cell alone, written by Magic (for XOR and the merged block GDS)
$(B)/gds/%.gds: $(B)/mag/%.mag tcl/magic/gds.tcl
	@mkdir -p $(@D)
	@OXB_CELL=$* OXB_MAG=$(B)/mag OXB_OUT=$@.tmp $(call magic_step,gds.tcl,$(B)/gds/$*.log)
	@mv $@.tmp $@

# DRC context: the cell between taps, beside itself and every other cell,
# three rows with the middle one flipped
# (context.tcl draws the block-edge wells with oxb::edge_wells of the template)
$(B)/ctx/%/ctx.gds: $(MAGS) tcl/oxb_context.tcl tcl/magic/context.tcl tcl/oxb_template.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	@OXB_CELL=$* OXB_CELLS="$(CELLS)" OXB_MAG=$(B)/mag OXB_OUT=$(@D) \
	  $(call magic_step,context.tcl,$(@D)/context.log)
	@mv $(@D)/ctx__$*.gds $@

# extraction: LVS netlist (devices with junction areas), C-only netlist and
# PEX netlist (R and C)
$(B)/ext/%/pex.spice: $(B)/mag/%.mag tcl/magic/extract.tcl tcl/spice_sort.tcl
	@rm -rf $(@D) $(B)/mag/$*.ext && mkdir -p $(@D)
	@OXB_CELL=$* OXB_MAG=$(B)/mag OXB_OUT=$(@D) $(call magic_step,extract.tcl,$(@D)/extract.log)
	@mv $(@D)/$*.lvs.spice $(@D)/lvs.spice && tclsh tcl/spice_sort.tcl $(@D)/$*.c.spice $(@D)/c.spice
	@tclsh tcl/spice_sort.tcl $(@D)/$*.pex.spice $@.tmp && mv $@.tmp $@
$(B)/ext/%/lvs.spice: $(B)/ext/%/pex.spice ;
$(B)/ext/%/c.spice: $(B)/ext/%/pex.spice ;

# the kit's own layout (its .mag, read in place from $(KIT_SC)/mag), extracted
# by the same script as ours into build/kitext/<kit cell>/ only; it is only
# simulated beside ours.  The PEX netlist is kept only when the extraction
# is the kit's circuit (tcl/kitext_ok.tcl: netgen vs the kit's SPICE subckt,
# equal device counts); the verdict is in kitext.txt.
$(B)/kitext/%/pex.spice: $(KIT_SC)/mag/%.mag tcl/magic/extract.tcl tcl/spice_sort.tcl tcl/kitext_ok.tcl tcl/lvs_ok.tcl $(SPEC_SRC)
	@rm -rf $(@D) && mkdir -p $(@D)
	@OXB_CELL=$* OXB_MAG=$(KIT_SC)/mag OXB_OUT=$(@D) $(call magic_step,extract.tcl,$(@D)/extract.log)
	@mv $(@D)/$*.lvs.spice $(@D)/lvs.spice && tclsh tcl/spice_sort.tcl $(@D)/$*.c.spice $(@D)/c.spice
	@tclsh tcl/spice_sort.tcl $(@D)/$*.pex.spice $(@D)/pex.sorted.spice
	@$(NETGEN) lvs "$(@D)/lvs.spice $*" "$(KIT_SC)/spice/sky130_fd_sc_hd.spice $*" $(KIT_NETGEN_SETUP) $(@D)/lvs.rpt >$(@D)/lvs.log 2>&1 \
	  || { echo "FAILED: netgen on the kit's $*, see $(@D)/lvs.log"; exit 1; }
	@tclsh tcl/kitext_ok.tcl $(@D)/lvs.spice $(@D)/pex.sorted.spice $(KIT_SC)/spice/sky130_fd_sc_hd.spice $* $(@D)/lvs.rpt >$(@D)/kitext.txt || { cat $(@D)/kitext.txt; echo "FAILED: kit layout extraction of $*, see $(@D)"; exit 1; }
	@mv $(@D)/pex.sorted.spice $@
$(B)/kitext/%/lvs.spice: $(B)/kitext/%/pex.spice ;
$(B)/kitext/%/c.spice: $(B)/kitext/%/pex.spice ;

# LEF abstract, by Magic
$(B)/lef/%.lef: $(B)/mag/%.mag tcl/magic/lef.tcl
	@mkdir -p $(@D)
	@OXB_CELL=$* OXB_MAG=$(B)/mag OXB_OUT=$@.tmp $(call magic_step,lef.tcl,$(B)/lef/$*.log)
	@mv $@.tmp $@

# the kit's KLayout deck with its front-end checks switched on (a run-time
# copy under build/, never in the repository)
$(B)/tech/sky130A_feol.drc: $(LY_DECK) tcl/lydrc_feol.tcl
	@mkdir -p $(@D)
	tclsh tcl/lydrc_feol.tcl $< $@.tmp && mv $@.tmp $@

# the body check's context: the DRC context from the same layouts, each row's
# VNB/VPB straps joined by drawn metal to two labelled columns
# (oxb::bias_columns), extracted flat with its own labels only
$(B)/ctxb/%/bodies.spice: $(MAGS) tcl/oxb_context.tcl tcl/magic/context.tcl tcl/oxb_template.tcl tcl/magic/extract_flat.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	@OXB_BIAS_PINS=1 OXB_CELL=$* OXB_CELLS="$(CELLS)" OXB_MAG=$(B)/mag OXB_OUT=$(@D) \
	  $(call magic_step,context.tcl,$(@D)/context.log)
	@OXB_TOP=ctx__$* OXB_PATH="$(@D) $(B)/mag" OXB_OUT=$@.tmp $(call magic_step,extract_flat.tcl,$(@D)/bodies.log)
	@mv $@.tmp $@

# Liberty group of one cell at one corner, from its PEX netlist
CHAR_SRC := char/liberty.tcl char/liberty_seq.tcl char/arcs.tcl char/libfmt.tcl char/spice.tcl char/ngrun.tcl \
            char/cellinfo.tcl char/corners.tcl tcl/spec.tcl $(SPEC_CORNERS)
define char_rule
$(B)/char/%/$(1).lib: $(B)/ext/%/pex.spice $(B)/mag/%.mag cells/$$$$*/$$$$*.v $(CHAR_SRC)
	@mkdir -p $$(@D)
	@tclsh char/liberty.tcl $(ROOT) $$* $(1) $$< $$@ $$(@D) >$$(@D)/liberty_$(1).log 2>&1 || { cat $$(@D)/liberty_$(1).log; echo "FAILED: Liberty of $$* at $(1), see $$(@D)"; exit 1; }
$(B)/lib/oxbiasscan__$(1).lib: $(CELLS:%=$(B)/char/%/$(1).lib) char/libmerge.tcl
	@mkdir -p $$(@D)
	tclsh char/libmerge.tcl $(ROOT) $(1) $$@ $(CELLS:%=$(B)/char/%/$(1).lib)
endef
$(foreach k,$(CORNERS),$(eval $(call char_rule,$(k))))
lib: $(CORNERS:%=$(B)/lib/oxbiasscan__%.lib)

# side-by-side bench: our cell (PEX) and its kit counterpart (kit SPICE in
# place), same code, models, slews and loads; cell:kit pairs
KIT_PAIRS := oxb__inv_1:inv_1 oxb__inv_4:inv_4 oxb__inv_12:inv_12 oxb__buf_8:buf_8 \
             oxb__buf_16:buf_16 oxb__clkbuf_8:clkbuf_8 oxb__clkbuf_16:clkbuf_16 oxb__mux2_1:mux2_1
KIT_SPICE := $(KIT_SC)/spice/sky130_fd_sc_hd.spice
kit_of = sky130_fd_sc_hd__$(lastword $(subst :, ,$(filter $(1):%,$(KIT_PAIRS))))
COMPARE_CELLS := $(foreach p,$(KIT_PAIRS),$(firstword $(subst :, ,$(p))))
define compare_rule
$(B)/compare/%/$(1).oxb.txt: $(B)/ext/%/pex.spice char/compare.tcl char/arcs.tcl char/spice.tcl char/ngrun.tcl char/cellinfo.tcl char/corners.tcl $(SPEC_CORNERS)
	@mkdir -p $$(@D)
	tclsh char/compare.tcl $(ROOT) $$* $$* $$< $(1) $$@ >$$@.log 2>&1 || { cat $$@.log; exit 1; }
$(B)/compare/%/$(1).kit.txt: char/compare.tcl char/arcs.tcl char/spice.tcl char/ngrun.tcl char/cellinfo.tcl char/corners.tcl $(SPEC_CORNERS)
	@mkdir -p $$(@D)
	tclsh char/compare.tcl $(ROOT) $$* $$(call kit_of,$$*) $(KIT_SPICE) $(1) $$@ >$$@.log 2>&1 || { cat $$@.log; exit 1; }
$(B)/compare/%/$(1).kpex.txt: $$$$(B)/kitext/$$$$(call kit_of,$$$$*)/pex.spice char/compare.tcl char/arcs.tcl char/spice.tcl char/ngrun.tcl char/cellinfo.tcl char/corners.tcl $(SPEC_CORNERS)
	@mkdir -p $$(@D)
	tclsh char/compare.tcl $(ROOT) $$* $$(call kit_of,$$*) $$< $(1) $$@ >$$@.log 2>&1 || { cat $$@.log; exit 1; }
endef
$(foreach k,$(CORNERS),$(eval $(call compare_rule,$(k))))
compare-comb: $(foreach c,$(COMPARE_CELLS),$(foreach k,$(CORNERS),$(B)/compare/$(c)/$(k).oxb.txt $(B)/compare/$(c)/$(k).kit.txt $(B)/compare/$(c)/$(k).kpex.txt))

# flops beside the kit (char/compare_seq.tcl), cell:kit pairs.  A pair whose
# cell folder does not exist yet is skipped.  oxb__edfxtp_2 is compared with
# edfxtp_1: the kit has no edfxtp_2.  Pins other than CLK and D are held at a
# level under which Q <= D (table in char/compare_seq.tcl: RESET_B = 1 ...).
# Four netlists per pair: ours from PEX (.oxb), the kit's own layout
# extracted by the same flow (.kpex: the like-for-like row with parasitics),
# ours from the hand-written schematic (.sch) and the kit's SPICE (.kit): the
# last two have no parasitics and no source/drain junction areas.
KIT_SEQ_PAIRS_ALL := oxb__sdfxtp_1:sdfxtp_1 oxb__sdfxtp_2:sdfxtp_2 oxb__sdfxtp_4:sdfxtp_4 \
             oxb__edfxtp_1:edfxtp_1 oxb__edfxtp_2:edfxtp_1 oxb__sedfxtp_1:sedfxtp_1 \
             oxb__sdfrtp_1:sdfrtp_1 oxb__sdfrtp_2:sdfrtp_2
KIT_SEQ_PAIRS := $(foreach p,$(KIT_SEQ_PAIRS_ALL),$(if $(filter $(firstword $(subst :, ,$(p))),$(CELLS)),$(p)))
kit_seq_of = sky130_fd_sc_hd__$(lastword $(subst :, ,$(filter $(1):%,$(KIT_SEQ_PAIRS))))
COMPARE_SEQ_CELLS := $(foreach p,$(KIT_SEQ_PAIRS),$(firstword $(subst :, ,$(p))))
SEQ_DEPS := char/compare_seq.tcl char/ngrun.tcl char/spice.tcl char/arcs.tcl char/cellinfo.tcl char/corners.tcl tcl/spec.tcl $(SPEC_CORNERS)
define compare_seq_rule
$(B)/compare/$(1)/$(2).oxb.txt: $(B)/ext/$(1)/pex.spice $(SEQ_DEPS)
	@mkdir -p $$(@D)
	tclsh char/compare_seq.tcl $(ROOT) $(1) $(1) $$< $(2) $$@ >$$@.log 2>&1 || { cat $$@.log; exit 1; }
$(B)/compare/$(1)/$(2).sch.txt: cells/$(1)/$(1).spice $(SEQ_DEPS)
	@mkdir -p $$(@D)
	tclsh char/compare_seq.tcl $(ROOT) $(1) $(1) $(ROOT)/$$< $(2) $$@ >$$@.log 2>&1 || { cat $$@.log; exit 1; }
$(B)/compare/$(1)/$(2).kit.txt: $(SEQ_DEPS)
	@mkdir -p $$(@D)
	tclsh char/compare_seq.tcl $(ROOT) $(1) $$(call kit_seq_of,$(1)) $(KIT_SPICE) $(2) $$@ >$$@.log 2>&1 || { cat $$@.log; exit 1; }
$(B)/compare/$(1)/$(2).kpex.txt: $(B)/kitext/$(call kit_seq_of,$(1))/pex.spice $(SEQ_DEPS)
	@mkdir -p $$(@D)
	tclsh char/compare_seq.tcl $(ROOT) $(1) $(call kit_seq_of,$(1)) $$< $(2) $$@ >$$@.log 2>&1 || { cat $$@.log; exit 1; }
endef
$(foreach c,$(COMPARE_SEQ_CELLS),$(foreach k,$(CORNERS),$(eval $(call compare_seq_rule,$(c),$(k)))))
compare-seq: $(foreach c,$(COMPARE_SEQ_CELLS),$(foreach k,$(CORNERS),$(foreach w,oxb kpex sch kit,$(B)/compare/$(c)/$(k).$(w).txt)))
compare: compare-comb compare-seq
.PHONY: compare-comb compare-seq

# where a flop's parasitics come from (char/parasitics.tcl -> reports/parasitics.md):
# the same bench on the extraction steps between schematic and PEX, ours and
# the kit's: .jx = extracted devices with junction areas (AD/AS/PD/PS), no R
# or C; .cx = plus every capacitance, no resistance; .oxb/.kpex = R and C.
PARA_PAIR   := oxb__sdfxtp_1:sdfxtp_1
PARA_CELL   := $(firstword $(subst :, ,$(PARA_PAIR)))
PARA_KIT    := sky130_fd_sc_hd__$(lastword $(subst :, ,$(PARA_PAIR)))
PARA_CORNER := tt_025C_1v80
PARA_C := $(B)/compare/$(PARA_CELL)/$(PARA_CORNER)
$(PARA_C).jx.txt: $(B)/ext/$(PARA_CELL)/lvs.spice $(SEQ_DEPS)
	@mkdir -p $(@D)
	tclsh char/compare_seq.tcl $(ROOT) $(PARA_CELL) $(PARA_CELL) $< $(PARA_CORNER) $@ >$@.log 2>&1 || { cat $@.log; exit 1; }
$(PARA_C).cx.txt: $(B)/ext/$(PARA_CELL)/c.spice $(SEQ_DEPS)
	@mkdir -p $(@D)
	tclsh char/compare_seq.tcl $(ROOT) $(PARA_CELL) $(PARA_CELL) $< $(PARA_CORNER) $@ >$@.log 2>&1 || { cat $@.log; exit 1; }
$(PARA_C).kjx.txt: $(B)/kitext/$(PARA_KIT)/lvs.spice $(SEQ_DEPS)
	@mkdir -p $(@D)
	tclsh char/compare_seq.tcl $(ROOT) $(PARA_CELL) $(PARA_KIT) $< $(PARA_CORNER) $@ >$@.log 2>&1 || { cat $@.log; exit 1; }
$(PARA_C).kcx.txt: $(B)/kitext/$(PARA_KIT)/c.spice $(SEQ_DEPS)
	@mkdir -p $(@D)
	tclsh char/compare_seq.tcl $(ROOT) $(PARA_CELL) $(PARA_KIT) $< $(PARA_CORNER) $@ >$@.log 2>&1 || { cat $@.log; exit 1; }
PARA_RUNS := $(foreach w,sch jx cx oxb kit kjx kcx kpex,$(PARA_C).$(w).txt)
reports/parasitics.md: $(PARA_RUNS) $(B)/ext/$(PARA_CELL)/pex.spice $(B)/kitext/$(PARA_KIT)/pex.spice char/parasitics.tcl
	tclsh char/parasitics.tcl $(ROOT) $(B) $(PARA_CELL) $(PARA_KIT) $(PARA_CORNER) $@.tmp && mv $@.tmp $@
parasitics: reports/parasitics.md
.PHONY: parasitics
