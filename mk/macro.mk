# macro.mk -- oxb_cfg8x8, the library's macro (macro/): an 8-word x 8-bit
# scan configuration register tiled from oxb_cfg_tile (4 bits).
#
#   make macro       layouts (.mag), GDS and the Magic LEF of the macro
#   make macro-test  every check of the slice and the macro: PASS/FAIL lines
#   make macro-leak  standby leakage of the slice at 0/0.1/0.2/0.3 V offsets
#
# Everything is written under build/macro (never committed); the check
# results go to build/results with the cells' (stage `macro` of `make test`).

MB := $(B)/macro
MACRO_CELLS := oxb__sedfxtp_1 oxb__tapvb_1 oxb__endcapl_4 oxb__endcapr_4 oxb__decap_4 \
               oxb__decap_8 oxb__fill_2 oxb__clkbuf_16 oxb__buf_8
MACRO_SRC   := macro/oxb_macro.tcl macro/magic_build.tcl tcl/oxb_template.tcl tcl/magic/common.tcl
# the cells' layouts: every Magic step over the slice or the bank reads them
# through the uses (mag/ on its search path)
MACRO_MAGS  := $(MACRO_CELLS:%=$(B)/mag/%.mag)
MACRO_SPICE := $(foreach c,$(MACRO_CELLS),cells/$(c)/$(c).spice)
MACRO_V     := $(foreach c,oxb__sedfxtp_1 oxb__tapvb_1 oxb__clkbuf_16 oxb__buf_8,cells/$(c)/$(c).v)
MR          := $(R)
MACRO_CHECKS := tile.drc_magic tile.drc_mr tile.drc_feol tile.lvs tile.bodies tile.sim_tt_025C_1v80 \
                $(CORNERS:%=tile.shift_%) \
                macro.drc_magic macro.drc_mr macro.drc_feol macro.lvs macro.bodies macro.ties ties_unit macro.func macro.lef_pins \
                macro.lef_equal

.PHONY: macro macro-test macro-leak
macro: $(MB)/mag/oxb_cfg8x8.gds $(MB)/oxb_cfg8x8.lef
macro-test:
	$(call run,checks,RUN=macro,$(MACRO_CHECKS))
macro-leak: $(MB)/sim/leak_tt_025C_1v80.txt $(MB)/sim/leak_ss_100C_1v60.txt
	@cat $^

# a macro layout script run in Magic: $(call mbuild,script,cells' .mag dir,out dir)
define mbuild
@mkdir -p $(3)
@OXB_SCRIPT=$(ROOT)/macro/$(1).tcl OXB_MAG=$(2) OXB_OUT=$(3) $(call mstep,magic_build.tcl,$(3)/$(1).log)
endef
# the same Magic steps, from macro/: $(call mstep,script,log) with OXB_* set
define mstep
OXB_ROOT=$(ROOT) $(MAGIC) $(ROOT)/macro/$(1) </dev/null >$(2) 2>&1 || { echo "FAILED: magic $(1), see $(2)"; exit 1; }; \
! grep -q '^ERROR' $(2) || { grep '^ERROR' $(2); echo "FAILED: magic $(1), see $(2)"; exit 1; }
endef

# ---- layouts over the cells' .mag (build/mag)
$(MB)/mag/oxb_cfg_tile.mag: macro/oxb_cfg_tile.tcl $(MACRO_SRC) $(MACRO_MAGS)
	$(call mbuild,oxb_cfg_tile,$(B)/mag,$(MB)/mag)
$(MB)/mag/oxb_cfg_tile_ctx.gds: $(MB)/mag/oxb_cfg_tile.mag macro/oxb_cfg_tile_ctx.tcl $(MACRO_SRC) $(MACRO_MAGS)
	$(call mbuild,oxb_cfg_tile_ctx,$(B)/mag,$(MB)/mag)
$(MB)/mag/oxb_cfg8x8.mag: $(MB)/mag/oxb_cfg_tile.mag macro/oxb_cfg8x8.tcl $(MACRO_SRC) $(MACRO_MAGS)
	$(call mbuild,oxb_cfg8x8,$(B)/mag,$(MB)/mag)
$(MB)/mag/oxb_cfg8x8.gds: $(MB)/mag/oxb_cfg8x8.mag $(MB)/mag/oxb_cfg_tile.mag $(MACRO_MAGS) macro/gds.tcl tcl/magic/common.tcl
	@OXB_TOP=oxb_cfg8x8 OXB_PATH="$(MB)/mag $(B)/mag" OXB_OUT=$@.tmp $(call mstep,gds.tcl,$(MB)/mag/gds.log)
	@mv $@.tmp $@

# ---- LEF (Magic) and its pins against the layout
$(MB)/oxb_cfg8x8.lef: $(MB)/mag/oxb_cfg8x8.mag $(MB)/mag/oxb_cfg_tile.mag $(MACRO_MAGS) macro/lef.tcl tcl/magic/common.tcl
	@OXB_TOP=oxb_cfg8x8 OXB_PATH="$(MB)/mag $(B)/mag" OXB_OUT=$@.tmp $(call mstep,lef.tcl,$(MB)/lef.log)
	@mv $@.tmp $@
$(MR)/macro.lef_pins.res: $(MB)/oxb_cfg8x8.lef $(MB)/mag/oxb_cfg8x8.mag tcl/lef_pins.tcl
	$(call verdict,tclsh tcl/lef_pins.tcl $< $(MB)/mag/oxb_cfg8x8.mag >$(MB)/lef_pins.log 2>&1,oxb_cfg8x8 Magic LEF pins on layout shapes,$$(tail -1 $(MB)/lef_pins.log) ($(MB)/lef_pins.log))

# the committed LEF (macro/oxb_cfg8x8.lef, copied by `make`) equals the regenerated one
$(MR)/macro.lef_equal.res: $(MB)/oxb_cfg8x8.lef macro/oxb_cfg8x8.lef tcl/viewcmp.tcl $(SPEC_SRC)
	$(call verdict,tclsh tcl/viewcmp.tcl $< macro/oxb_cfg8x8.lef >$(MB)/lef_cmp.log 2>&1,oxb_cfg8x8 regenerated LEF equals macro/oxb_cfg8x8.lef,$$(cat $(MB)/lef_cmp.log))

# ---- DRC: Magic drc(full) flat, KLayout mr deck (feol+beol), lydrc FEOL on.
# The slice is checked in its context (3 rows, middle flipped, end caps).
# Magic reads the layouts (.mag: the top's, $(5), and the cells'), not the GDS.
# $(call mdrc,name,top,gds,dir,layouts)
define mdrc
$(MR)/$(1).drc_magic.res: $(3) $(5) $(MACRO_MAGS) tcl/magic/drc.tcl tcl/magic/common.tcl
	@mkdir -p $(4) && rm -f $(4)/$(1)_magic_drc.rpt
	$$(call verdict,OXB_TOP=$(2) OXB_PATH="$$(dir $(3)) $(B)/mag" OXB_REPORT=$(4)/$(1)_magic_drc.rpt $$(call magic_ok,drc.tcl,$(4)/$(1)_magic_drc.log) && grep -qx 'magic_drc_errors 0' $(4)/$(1)_magic_drc.rpt,$(2) Magic drc(full),$$$$(head -1 $(4)/$(1)_magic_drc.rpt 2>/dev/null || echo 'Magic did not finish: see $(4)/$(1)_magic_drc.log') $$$$(sed -n '1d;s/ : .*//p' $(4)/$(1)_magic_drc.rpt 2>/dev/null | sort | uniq -c | sed 's/^ *\([0-9]*\) \(.*\)/[\2 x\1]/' | tr '\n' ' ')($(4)/$(1)_magic_drc.rpt))
$(MR)/$(1).drc_mr.res: $(3) $(MR_DECK) tcl/lyrdb_count.tcl
	@mkdir -p $(4)
	@$$(call klayout_run,$(MR_DECK),$$(call rootrel,$(3)),$(4)/$(1)_mr.lyrdb,$(4)/$(1)_mr.log,-rd topcell=$(2) -rd feol=true -rd beol=true -rd thr=2)
	$$(call verdict,tclsh tcl/lyrdb_count.tcl $(4)/$(1)_mr.lyrdb mr,$(2) KLayout sky130A_mr.drc (feol+beol),$$$$(tclsh tcl/lyrdb_count.tcl $(4)/$(1)_mr.lyrdb mr 2>&1) ($(4)/$(1)_mr.lyrdb))
$(MR)/$(1).drc_feol.res: $(3) $(B)/tech/sky130A_feol.drc tcl/lyrdb_count.tcl
	@mkdir -p $(4)
	@$$(call klayout_run,$$(call rootrel,$(B)/tech/sky130A_feol.drc),$$(call rootrel,$(3)),$(4)/$(1)_feol.lyrdb,$(4)/$(1)_feol.log)
	$$(call verdict,tclsh tcl/lyrdb_count.tcl $(4)/$(1)_feol.lyrdb feol,$(2) KLayout sky130A.lydrc (FEOL on),$$$$(tclsh tcl/lyrdb_count.tcl $(4)/$(1)_feol.lyrdb feol 2>&1) ($(4)/$(1)_feol.lyrdb))
endef
$(eval $(call mdrc,tile,oxb_cfg_tile_ctx,$(MB)/mag/oxb_cfg_tile_ctx.gds,$(MB)/drc,$(MB)/mag/oxb_cfg_tile.mag))
$(eval $(call mdrc,macro,oxb_cfg8x8,$(MB)/mag/oxb_cfg8x8.gds,$(MB)/drc,$(MB)/mag/oxb_cfg8x8.mag $(MB)/mag/oxb_cfg_tile.mag))

# ---- LVS and bodies on one netlist, extracted flat with the top level's own
# labels only (tcl/magic/extract_flat.tcl): a body joins VNB/VPB only through
# drawn taps, straps and vias, so a missing tap via, a cut strap, a stray
# label on a floating island or a pwell on the substrate is a netgen
# mismatch.  The cells' hand-written schematics are flattened by netgen.
# $(call mflat,name,top,mag,schematics); the extraction reads the slice's
# layout too (the bank's uses) and the cells'
define mflat
$(MB)/flat/$(1).spice: $(3) $(MB)/mag/oxb_cfg_tile.mag $(MACRO_MAGS) tcl/magic/extract_flat.tcl tcl/magic/common.tcl
	@mkdir -p $$(@D) && rm -f $$@
	@OXB_TOP=$(2) OXB_PATH="$$(dir $(3)) $(B)/mag" OXB_OUT=$$@.tmp $$(call magic_step,extract_flat.tcl,$$(@D)/$(1).log)
	@mv $$@.tmp $$@
$(MR)/$(1).lvs.res: $(MB)/flat/$(1).spice $(4) $(MACRO_SPICE) macro/lvs.tcl tcl/lvs_ok.tcl $(NETGEN_SETUP) $(SPEC_SRC)
	@rm -f $(MB)/flat/$(1).lvs.rpt
	$$(call verdict,cd $(MB)/flat && OXB_ROOT=$(ROOT) OXB_LAYOUT=$$< OXB_SCHEM="$(addprefix $(ROOT)/,$(4))" OXB_TOP=$(2) OXB_SETUP=$(NETGEN_SETUP) OXB_REPORT=$(1).lvs.rpt OXB_CELLS="$(MACRO_CELLS)" $(NETGEN) source $(ROOT)/macro/lvs.tcl >$(1).lvs.log 2>&1 && cd $(ROOT) && tclsh tcl/lvs_ok.tcl $(MB)/flat/$(1).lvs.rpt,$(2) netgen LVS (flat$(,) top-level labels only) vs $(lastword $(4)),$$$$(tclsh tcl/lvs_ok.tcl $(MB)/flat/$(1).lvs.rpt 2>&1 | tail -1) ($(MB)/flat/$(1).lvs.rpt))
$(MR)/$(1).bodies.res: $(MB)/flat/$(1).spice tcl/bodies_ok.tcl
	$$(call verdict,tclsh tcl/bodies_ok.tcl $$< >$(MB)/flat/$(1).bodies.txt 2>&1,$(2) bodies reach its VNB/VPB through drawn taps and straps (flat$(,) top-level labels only),$$$$(tail -1 $(MB)/flat/$(1).bodies.txt) ($(MB)/flat/$(1).bodies.txt))
endef
$(eval $(call mflat,tile,oxb_cfg_tile,$(MB)/mag/oxb_cfg_tile.mag,macro/oxb_cfg_tile.spice))
$(eval $(call mflat,macro,oxb_cfg8x8,$(MB)/mag/oxb_cfg8x8.mag,macro/oxb_cfg_tile.spice macro/oxb_cfg8x8.spice))

# ---- body ties through drawn metal only (SPEC.md 5.3; ties_check, mk/pnr.mk):
# the end caps' n-taps reach every tap's nwell, so a tap cut from its strap
# still joins VPB through the well in the flat LVS; here it does not
$(MR)/macro.ties.res: $(MB)/mag/oxb_cfg8x8.gds klayout/ties.py $(TIES_DECK) $(SPEC_SRC)
	$(call ties_check,ties,$<,oxb_cfg8x8,$(MB)/ties,oxb_cfg8x8 body ties through drawn metal only: every n-tap on VPB and p-tap on VNB by tap/licon/li1/metal (no well)$(,) every diffusion within latchup.tap_distance of such a tap in its own well)

# the ties check itself on layouts drawn by tests/ties_unit.py: the latch-up
# distance 5 nm either side (along x and a diagonal, within the well), min and
# max in both orders, a tap tied by no metal, an empty layout
$(MR)/ties_unit.res: tests/ties_unit.py klayout/ties.py $(TIES_DECK) $(SPEC_SRC)
	@mkdir -p $(MB)/ties_unit && rm -f $(MB)/ties_unit/ties_unit.txt
	$(call verdict,d=$$(tclsh tcl/spec.tcl value latchup.tap_distance) && $(KLAYOUT) -r tests/ties_unit.py -rd root=$(ROOT) -rd deck=$(TIES_DECK) -rd distance=$$d -rd out=$(MB)/ties_unit >$(MB)/ties_unit/ties_unit.log 2>&1 && grep -q '^result PASS' $(MB)/ties_unit/ties_unit.txt,ties check on drawn layouts: latch-up distance 5 nm inside and past (along x and a diagonal$(,) in its own well beside a nearer tap of another)$(,) a diffusion in no one well$(,) min and max in both orders$(,) a tap tied by no metal$(,) nothing to compare,$$(sed -n 's/^result FAIL //p' $(MB)/ties_unit/ties_unit.txt 2>/dev/null | grep . || echo 'no verdict: see $(MB)/ties_unit/ties_unit.log') ($(MB)/ties_unit/ties_unit.txt))

# ---- function: Icarus on the macro's structural Verilog
$(MR)/macro.func.res: macro/oxb_cfg8x8.v tests/cases/oxb_cfg8x8_tb.v $(MACRO_V)
	@mkdir -p $(MB)/func
	$(call verdict,iverilog -o $(MB)/func/tb.vvp tests/cases/oxb_cfg8x8_tb.v macro/oxb_cfg8x8.v $(MACRO_V) && vvp -n $(MB)/func/tb.vvp >$(MB)/func/tb.log 2>&1 && grep -q '^PASS' $(MB)/func/tb.log && ! grep -q '^FAIL' $(MB)/func/tb.log,oxb_cfg8x8 structural Verilog: 64-bit scan shift in/out$(,) word writes$(,) hold (Icarus),$$(grep -m1 'FAIL' $(MB)/func/tb.log) ($(MB)/func/tb.log))

# ---- the slice's extracted netlist with R and C, simulated (ngspice) against
# its structural Verilog, and its standby leakage
$(MB)/pex/oxb_cfg_tile.pex.spice: $(MB)/mag/oxb_cfg_tile.mag $(MACRO_MAGS) macro/pex.tcl tcl/magic/common.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	@OXB_TOP=oxb_cfg_tile OXB_PATH="$(MB)/mag $(B)/mag" OXB_OUT=$(@D) $(call mstep,pex.tcl,$(@D)/extract.log)
	@test -f $@ || { echo "FAILED: PEX of oxb_cfg_tile, see $(@D)/extract.log"; exit 1; }
$(MR)/tile.sim_%.res: $(MB)/pex/oxb_cfg_tile.pex.spice macro/tile_func.tcl macro/bench.tcl char/ngrun.tcl macro/oxb_cfg8x8.v tests/cases/oxb_cfg_tile.vec char/spice.tcl char/corners.tcl char/cellinfo.tcl $(MACRO_V) $(SPEC_SRC)
	$(call verdict,tclsh macro/tile_func.tcl $(ROOT) $* $< $(MB)/sim >$(MB)/sim_$*.log 2>&1,oxb_cfg_tile shift/write/hold at $* on PEX netlist vs Verilog (0 and 0.3 V reverse bias),$$(tail -1 $(MB)/sim_$*.log) ($(MB)/sim/tile_$*.txt))
# the 101101 shift bench (SPEC.md 6.3): 101101 through SI, every stage at every clock
# against values written by hand (no Verilog), zero and deepest reverse bias;
# its table (expected/measured per stage, clock and bias) is printed by
# `make test` before the counts (SHIFT_TABLES)
$(MR)/tile.shift_%.res: $(MB)/pex/oxb_cfg_tile.pex.spice macro/tile_shift.tcl macro/bench.tcl char/ngrun.tcl tests/cases/oxb_cfg_tile_101101.vec char/spice.tcl char/corners.tcl char/cellinfo.tcl $(SPEC_SRC)
	@mkdir -p $(MB)/sim && rm -f $(MB)/sim/shift_$*.txt
	$(call verdict,tclsh macro/tile_shift.tcl $(ROOT) $* $< $(MB)/sim >$(MB)/shift_$*.log 2>&1,oxb_cfg_tile shifts 101101: Q0..Q3 at every clock as written in tests/cases/oxb_cfg_tile_101101.vec at $* (PEX; zero and deepest reverse bias),$$(tail -1 $(MB)/shift_$*.log) ($(MB)/sim/shift_$*.txt))
SHIFT_TABLES = for c in $(CORNERS); do t=$(MB)/sim/shift_$$c.txt; [ -f $$t ] && cat $$t || echo "oxb_cfg_tile 101101 shift at $$c: no table ($$t)"; done

$(MB)/sim/leak_%.txt: $(MB)/pex/oxb_cfg_tile.pex.spice macro/leakage.tcl macro/bench.tcl char/ngrun.tcl char/spice.tcl char/cellinfo.tcl char/corners.tcl
	@mkdir -p $(@D)
	tclsh macro/leakage.tcl $(ROOT) $* $< $(@D) >$(@D)/leak_$*.out 2>&1 || { cat $(@D)/leak_$*.out; exit 1; }
