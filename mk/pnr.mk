# pnr.mk -- oxb_block: a small block placed and routed by OpenROAD from the
# library's own views, merged into one layout by Magic, then checked.
#
#   make pnr        floorplan, PDN, placement, routing, DEF/Verilog, merged GDS
#   make pnr-checks build/results/pnr_drc.res, pnr_lvs.res, pnr_bodies.res, pnr_ties.res,
#                   pnr_sta_<corner>.res (OpenRCX + OpenSTA), pnr_sta_spec.res,
#                   pnr_sta_selftest.res
#   make pnr-test   the checks, run again, with their verdicts and the STA table
#
# Inputs: the cells' LEF (build/lef), Liberty (tt corner; STA: each corner), Magic layouts
# (build/mag), tech/oxbiasscan.lef (SITE oxb_site) and the kit's tech LEF read
# in place.  Everything is written under build/pnr (never committed).

PNR      := $(B)/pnr
PNR_TOP  := oxb_block
PNR_TLEF := $(KIT_SC)/techlef/sky130_fd_sc_hd__nom.tlef
PNR_COMMON := pnr/config.tcl pnr/scripts/common.tcl
PNR_VIEWS  := $(CELLS:%=$(B)/lef/%.lef) $(B)/lib/oxbiasscan__tt_025C_1v80.lib \
              tech/oxbiasscan.lef pnr/oxb_block.v
OPENROAD := openroad -no_init -no_splash -exit
, := ,

# Part of `make test` (stage pnr, after the views: it needs the tt Liberty);
# `make pnr-test` runs the checks alone.

# STA at each corner that pnr/config.tcl pairs with RC rules (sta_corners;
# pnr_sta_<corner>), and what STA used against SPEC.md 7.2/7.3 (pnr_sta_spec:
# a corner of the specification that was not timed fails there)
PNR_STA_CORNERS := $(shell awk '/^set ::oxb\(sta_corners\)/ { gsub(/[{}]/, ""); for (i = 3; i <= NF; i += 2) print $$i }' pnr/config.tcl)
ifeq ($(strip $(PNR_STA_CORNERS)),)
  $(error no STA corner read from pnr/config.tcl (set ::oxb(sta_corners) {corner rc ...}))
endif
PNR_CHECKS := pnr_drc pnr_lvs pnr_bodies pnr_ties $(PNR_STA_CORNERS:%=pnr_sta_%) pnr_sta_spec pnr_sta_selftest
.PHONY: pnr pnr-checks stage-pnr
pnr: $(PNR)/mag/$(PNR_TOP).gds
pnr-checks: $(PNR_CHECKS:%=$(R)/%.res)
stage-pnr: pnr-checks
.PHONY: pnr-test
pnr-test:
	$(call run_stages,checks,RUN=pnr,$(PNR_CHECKS))
	@$(STA_TABLES)
	@tclsh tcl/summarize.tcl $(R) $(R)/expected.txt

# one OpenROAD step: $(call pnr_step,name); the step reads the previous .odb
define pnr_step
@command -v openroad >/dev/null || { echo "required tool 'openroad' is not on PATH"; exit 1; }
@mkdir -p $(PNR)
@s=$$(date +%s); OXB_ROOT=$(ROOT) OXB_BUILD=$(B) $(OPENROAD) pnr/scripts/$(1).tcl >$(PNR)/$(1).log 2>&1 \
  || { grep -E '^\[?ERROR' $(PNR)/$(1).log; echo "FAILED: openroad $(1), see $(PNR)/$(1).log"; exit 1; }; \
  echo "pnr $(1): $$(( $$(date +%s) - s )) s"
endef

$(PNR)/1_floorplan.odb: pnr/scripts/1_floorplan.tcl $(PNR_COMMON) $(PNR_VIEWS)
	$(call pnr_step,1_floorplan)
$(PNR)/2_pdn.odb: $(PNR)/1_floorplan.odb pnr/scripts/2_pdn.tcl pnr/scripts/bias.tcl
	$(call pnr_step,2_pdn)
$(PNR)/3_place.odb: $(PNR)/2_pdn.odb pnr/scripts/3_place.tcl pnr/oxb_block.sdc
	$(call pnr_step,3_place)
$(PNR)/4_route.odb: $(PNR)/3_place.odb pnr/scripts/4_route.tcl
	$(call pnr_step,4_route)
# the last step writes the DEF, both netlists and the database together
# (grouped: none is left behind when one is made again)
$(PNR)/$(PNR_TOP).def $(PNR)/$(PNR_TOP).v $(PNR)/5_finish.odb $(PNR)/$(PNR_TOP).sta.v &: $(PNR)/4_route.odb pnr/scripts/5_finish.tcl
	$(call pnr_step,5_finish)

# a Magic batch step run from pnr/scripts: $(call pnr_magic,script,log)
define pnr_magic
OXB_ROOT=$(ROOT) $(MAGIC) $(ROOT)/pnr/scripts/$(1) </dev/null >$(2) 2>&1 || { echo "FAILED: magic $(1), see $(2)"; exit 1; }; \
! grep -q '^ERROR' $(2) || { grep '^ERROR' $(2); echo "FAILED: magic $(1), see $(2)"; exit 1; }
endef

# merged layout: DEF over the cells' .mag, dnwell repeated in the block; the
# .mag and the GDS are written together (grouped: a reader of the .mag waits
# for the merge, and neither outlives an input of the other)
$(PNR)/mag/$(PNR_TOP).gds $(PNR)/mag/$(PNR_TOP).mag &: $(PNR)/$(PNR_TOP).def $(MAGS) pnr/scripts/magic_merge.tcl tcl/oxb_template.tcl \
    tcl/magic/common.tcl $(PNR_TLEF)
	@rm -rf $(@D) && mkdir -p $(@D)
	@OXB_MAG=$(B)/mag OXB_DEF=$< OXB_TLEF=$(PNR_TLEF) OXB_OUT=$(@D) \
	  $(call pnr_magic,magic_merge.tcl,$(PNR)/merge.log)
	@test -f $(@D)/merge.done || { echo "FAILED: merge, see $(PNR)/merge.log"; exit 1; }
	@grep '^merge:' $(PNR)/merge.log

# Magic drc(full), flat, on the merged block; each error named by instance
# (from the DEF); Magic reads the cells' .mag through the merged layout's uses
$(PNR)/magic_drc.rpt: $(PNR)/mag/$(PNR_TOP).mag $(PNR)/$(PNR_TOP).def $(MAGS) pnr/scripts/magic_drc.tcl tcl/magic/common.tcl
	@OXB_TOP=$(PNR_TOP) OXB_PATH="$(PNR)/mag $(B)/mag" OXB_DEF=$(PNR)/$(PNR_TOP).def OXB_REPORT=$@.tmp \
	  $(call pnr_magic,magic_drc.tcl,$(PNR)/magic_drc.log)
	@mv $@.tmp $@
# the kit's KLayout decks on the merged GDS (exit status in <report>.rc); the
# deck and the layout named from the tree's root, so that the report (which
# records both) holds no path of the tree (the report's own path stays
# absolute: KLayout puts a relative one beside the layout)
rootrel = $(patsubst $(ROOT)/%,%,$(1))
$(PNR)/mr.lyrdb: $(PNR)/mag/$(PNR_TOP).gds $(MR_DECK)
	@$(call klayout_run,$(MR_DECK),$(call rootrel,$<),$@,$(PNR)/mr.log,-rd topcell=$(PNR_TOP) -rd feol=true -rd beol=true -rd thr=2)
$(PNR)/feol.lyrdb: $(PNR)/mag/$(PNR_TOP).gds $(B)/tech/sky130A_feol.drc
	@$(call klayout_run,$(call rootrel,$(B)/tech/sky130A_feol.drc),$(call rootrel,$<),$@,$(PNR)/feol.log)

$(R)/pnr_drc.res: $(PNR)/magic_drc.rpt $(PNR)/mr.lyrdb $(PNR)/feol.lyrdb tcl/lyrdb_count.tcl
	$(call verdict,grep -qx 'magic_drc_errors 0' $(PNR)/magic_drc.rpt && tclsh tcl/lyrdb_count.tcl $(PNR)/mr.lyrdb mr && tclsh tcl/lyrdb_count.tcl $(PNR)/feol.lyrdb feol,$(PNR_TOP) merged layout: Magic drc(full)$(,) KLayout sky130A_mr.drc (feol+beol)$(,) sky130A.lydrc (FEOL on),$$(head -1 $(PNR)/magic_drc.rpt) [$$(grep '^# [0-9]' $(PNR)/magic_drc.rpt | cut -c3- | tr '\n' ';')]; mr $$(tclsh tcl/lyrdb_count.tcl $(PNR)/mr.lyrdb mr); lydrc $$(tclsh tcl/lyrdb_count.tcl $(PNR)/feol.lyrdb feol) (build/pnr))

# LVS and bodies on one netlist, extracted flat with the block's own labels
# (its DEF pins) only (tcl/magic/extract_flat.tcl): every cell's labels are
# dropped, so a body joins VNB/VPB only through drawn taps, straps and vias
# and a pwell on the substrate stays apart from VNB: netgen sees both.
$(PNR)/ext/$(PNR_TOP).spice: $(PNR)/mag/$(PNR_TOP).mag $(MAGS) tcl/magic/extract_flat.tcl tcl/magic/common.tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	@OXB_TOP=$(PNR_TOP) OXB_PATH="$(PNR)/mag $(B)/mag" OXB_OUT=$@.tmp \
	  $(call magic_step,extract_flat.tcl,$(@D)/extract.log)
	@mv $@.tmp $@
$(PNR)/ext/lvs.rpt: $(PNR)/ext/$(PNR_TOP).spice $(PNR)/$(PNR_TOP).v pnr/scripts/netgen_lvs.tcl $(NETGEN_SETUP) $(foreach c,$(CELLS),cells/$(c)/$(c).spice) $(SPEC_SRC)
	@rm -f $@.tmp && cd $(@D) && OXB_ROOT=$(ROOT) OXB_LAYOUT=$< OXB_VERILOG=$(PNR)/$(PNR_TOP).v OXB_TOP=$(PNR_TOP) \
	  OXB_SETUP=$(NETGEN_SETUP) OXB_REPORT=$@.tmp OXB_CELLS="$(CELLS)" \
	  $(NETGEN) source $(ROOT)/pnr/scripts/netgen_lvs.tcl >$(@D)/lvs.log 2>&1 \
	  || { echo "FAILED: netgen LVS of $(PNR_TOP), see $(@D)/lvs.log"; exit 1; }
	@mv $@.tmp $@
$(R)/pnr_lvs.res: $(PNR)/ext/lvs.rpt tcl/lvs_ok.tcl
	$(call verdict,tclsh tcl/lvs_ok.tcl $<,$(PNR_TOP) netgen LVS: flat Magic extraction (top-level labels only) vs OpenROAD Verilog + cells/*/*.spice,$$(tclsh tcl/lvs_ok.tcl $< 2>&1 | tail -1) (build/pnr/ext/lvs.rpt))
$(R)/pnr_bodies.res: $(PNR)/ext/$(PNR_TOP).spice tcl/bodies_ok.tcl
	$(call verdict,tclsh tcl/bodies_ok.tcl $< >$(PNR)/ext/bodies.txt 2>&1,$(PNR_TOP) bodies reach its VNB/VPB through drawn taps and straps (flat$(,) top-level labels only),$$(tail -1 $(PNR)/ext/bodies.txt) (build/pnr/ext/bodies.txt))

# Body ties through drawn metal only (SPEC.md 5.3, klayout/ties.py), on the
# merged GDS: every tap's n-tap on VPB and p-tap on VNB through tap, licon,
# li1 and metal (never a well), every diffusion within latchup.tap_distance
# (read through tcl/spec.tcl) of a tap so tied.  The layer numbers come from
# the kit's KLayout LVS deck.  $(call ties_check,name,gds,top,dir,what)
TIES_DECK := $(TECH)/libs.tech/klayout/lvs/sky130.lvs
define ties_check
@mkdir -p $(4) && rm -f $(4)/$(1).txt $(4)/$(1).txt.tmp
$(call verdict,d=$$(tclsh tcl/spec.tcl value latchup.tap_distance) && $(KLAYOUT) -r klayout/ties.py -rd gds=$(call rootrel,$(2)) -rd top=$(3) -rd deck=$(TIES_DECK) -rd distance=$$d -rd report=$(4)/$(1).txt >$(4)/$(1).log 2>&1 && grep -q '^result PASS' $(4)/$(1).txt,$(5),$$(sed -n 's/^result FAIL //p' $(4)/$(1).txt 2>/dev/null | grep . || echo 'no verdict: see $(4)/$(1).log') ($(4)/$(1).txt))
endef
$(R)/pnr_ties.res: $(PNR)/mag/$(PNR_TOP).gds klayout/ties.py $(TIES_DECK) $(SPEC_SRC)
	$(call ties_check,ties,$<,$(PNR_TOP),$(PNR)/ties,$(PNR_TOP) body ties through drawn metal only: every n-tap on VPB and p-tap on VNB by tap/licon/li1/metal (no well)$(,) every diffusion within latchup.tap_distance of such a tap in its own well)

# ---- static timing, per corner (SPEC.md 7.2-7.4)
# OpenRCX extraction of the routed block with the kit's rules that
# pnr/config.tcl pairs with the corner; the log names the rules per SPEF.
# The SPEF and the log are written together (grouped), one rule per corner.
PNR_RCX_RULES := $(wildcard $(TECH)/libs.tech/openlane/rules.openrcx.$(PDK).*.calibre)
define rcx_rule
$(PNR)/rcx/$(1).spef $(PNR)/rcx/$(1).log &: $(PNR)/5_finish.odb pnr/scripts/6_rcx.tcl $(PNR_COMMON) $(PNR_RCX_RULES)
	@command -v openroad >/dev/null || { echo "required tool 'openroad' is not on PATH"; exit 1; }
	@mkdir -p $(PNR)/rcx && rm -f $(PNR)/rcx/$(1).spef $(PNR)/rcx/$(1).log
	@OXB_ROOT=$(ROOT) OXB_BUILD=$(B) OXB_CORNER=$(1) $(OPENROAD) pnr/scripts/6_rcx.tcl >$(PNR)/rcx/$(1).log 2>&1 \
	  || { grep -E '^\[?ERROR' $(PNR)/rcx/$(1).log; echo "FAILED: openroad 6_rcx at $(1), see $(PNR)/rcx/$(1).log"; rm -f $(PNR)/rcx/$(1).spef; exit 1; }
	@grep '^rcx corner' $(PNR)/rcx/$(1).log
endef
$(foreach c,$(PNR_STA_CORNERS),$(eval $(call rcx_rule,$(c))))

# OpenSTA inside the check: the corner's Liberty, the routed netlist, the SDC,
# the corner's SPEF.  A crash, an incomplete log, no endpoint timed, or any
# setup/hold/transition/capacitance/fanout violation is a FAIL naming each
# kind and count (tcl/sta_block_ok.tcl).  Outputs of an earlier run are
# removed first: pnr_sta_spec reads the log and the SDC written here.
$(PNR_STA_CORNERS:%=$(R)/pnr_sta_%.res): $(R)/pnr_sta_%.res: $(PNR)/rcx/%.spef $(PNR)/rcx/%.log $(B)/lib/oxbiasscan__%.lib \
    $(PNR)/$(PNR_TOP).sta.v pnr/oxb_block.sdc pnr/config.tcl pnr/scripts/sta.tcl tcl/sta_block_ok.tcl
	@mkdir -p $(PNR)/sta && rm -f $(PNR)/sta/$*.log $(PNR)/sta/$*.rc $(PNR)/sta/$*.sdc $(PNR)/sta/$*.txt
	$(call verdict,{ st=0; OXB_ROOT=$(ROOT) OXB_BUILD=$(B) OXB_CORNER=$* $(STA) pnr/scripts/sta.tcl >$(PNR)/sta/$*.log 2>&1 || st=$$?; echo $$st >$(PNR)/sta/$*.rc; }; \
	  tclsh tcl/sta_block_ok.tcl $* $(PNR)/sta/$*.log $(PNR)/sta/$*.rc $(PNR)/rcx/$*.log $(PNR)/sta/$*.txt,$(PNR_TOP) OpenSTA at $* (Liberty oxbiasscan__$*$(,) OpenRCX SPEF$(,) propagated clock): no setup/hold/transition/capacitance/fanout violation; $$(sed -n 1p $(PNR)/sta/$*.txt 2>/dev/null),$$(sed -n 2p $(PNR)/sta/$*.txt 2>/dev/null | grep . || echo 'no verdict: see build/pnr/sta/$*.log') (build/pnr/sta/$*.log))

# what STA used, read back from its logs and written SDC (never from spec/),
# against SPEC.md 7.2/7.3 through tcl/spec.tcl.  The log and SDC are made by
# the pnr_sta_<corner> checks, named here by their results: with .SECONDARY a
# rule for the log alone would let a missing result stay unmade and the log
# of an earlier run be read.
$(R)/pnr_sta_spec.res: $(PNR_STA_CORNERS:%=$(R)/pnr_sta_%.res) $(PNR_STA_CORNERS:%=$(PNR)/rcx/%.log) \
    tcl/sta_spec.tcl $(SPEC_SRC)
	@rm -f $(PNR)/sta/spec.txt
	$(call verdict,tclsh tcl/sta_spec.tcl $(PNR)/sta/spec.txt $(PNR_STA_CORNERS:%=$(PNR)/sta/%.log) -- $(PNR_STA_CORNERS:%=$(PNR)/rcx/%.log),$(PNR_TOP) STA used what SPEC.md 7.2/7.3 give: $$(sed -n 1p $(PNR)/sta/spec.txt 2>/dev/null),$$(sed -n 2p $(PNR)/sta/spec.txt 2>/dev/null | grep . || echo 'no verdict: see build/pnr/sta') (build/pnr/sta/spec.txt))

# the STA verdicts themselves: a killed OpenSTA, a cut or damaged log, a spec
# test that cannot read back, each a FAIL; this run's logs a PASS
# (tests/sta_selftest.sh, on the first corner's run: its killed OpenSTA reads
# that corner's Liberty, SPEF and half the netlist)
$(R)/pnr_sta_selftest.res: $(PNR_STA_CORNERS:%=$(R)/pnr_sta_%.res) $(PNR_STA_CORNERS:%=$(PNR)/rcx/%.log) tests/sta_selftest.sh \
    tcl/sta_block_ok.tcl tcl/sta_spec.tcl $(SPEC_SRC) pnr/scripts/sta.tcl pnr/config.tcl \
    $(B)/lib/oxbiasscan__$(firstword $(PNR_STA_CORNERS)).lib $(PNR)/rcx/$(firstword $(PNR_STA_CORNERS)).spef $(PNR)/$(PNR_TOP).sta.v
	$(call verdict,STA="$(STA)" bash tests/sta_selftest.sh $(ROOT) $(B) $(B)/sta_selftest $(firstword $(PNR_STA_CORNERS)) >$(B)/sta_selftest.log 2>&1,STA verdicts: a killed OpenSTA$(,) a cut log$(,) no exit status$(,) no endpoint timed$(,) an unannotated driver$(,) counts against slacks$(,) a spec test not read back fail; this run passes,$$(grep -m2 '^BAD' $(B)/sta_selftest.log | tr '\n' ' ') (build/sta_selftest.log))

# the STA table printed at the end of `make test` and `make pnr-test`
STA_TABLES = echo "oxb_block OpenSTA (ns; violations setup/hold/transition/capacitance/fanout; build/pnr/sta/)"; \
  printf '%-14s %-4s %9s %8s %8s %11s %10s   %s\n' corner RC endpoints WNS TNS setup-slack hold-slack violations; \
  for c in $(PNR_STA_CORNERS); do t=$(PNR)/sta/$$c.txt; [ -f $$t ] && sed -n 3p $$t || echo "$$c: no STA result ($$t)"; done

# ---- the rules above (and mk/macro.mk's) list what their tools read, and no
# check of the block or the bank depends on where the tree lies.  What each
# step reads is traced, never read from these rules: tests/deps_trace.tcl
# runs each step under strace (make deps-trace, on a built tree; it writes
# tests/cases/deps_inputs.txt, committed).  Both checks run in stage checks.
DEPS_LIST := tests/cases/deps_inputs.txt
# the sources the traced steps read (the check hashes the scripts among them)
DEPS_SRC := $(sort $(filter-out build/%,$(shell sed -n 's/^in //p' $(DEPS_LIST) 2>/dev/null)))
LIB_CHECKS += make_deps tree_moved
# make deps-trace STEPS="<first target>..." traces those steps again only
.PHONY: deps-trace
deps-trace:
	tclsh tests/deps_trace.tcl $(ROOT) $(DEPS_LIST) $(B)/deps_trace $(STEPS)

# every traced input of every step is named by the step's own rule (make -t
# -W in a scratch build of empty files, B=build/make_deps/build: no tool runs)
$(R)/make_deps.res: tests/deps_check.tcl $(DEPS_LIST) tcl/srchash.tcl Makefile $(wildcard mk/*.mk) $(DEPS_SRC)
	@rm -f $(B)/make_deps.txt
	$(call verdict,tclsh tests/deps_check.tcl $(ROOT) $(DEPS_LIST) $(B)/make_deps $(B)/make_deps.txt >$(B)/make_deps.log 2>&1,every rule of the block's and the bank's checks lists what its tool reads (traced: $(DEPS_LIST)): $$(sed -n 1p $(B)/make_deps.txt 2>/dev/null),$$(sed -n 2p $(B)/make_deps.txt 2>/dev/null | grep . || echo 'no verdict: see build/make_deps.log') (build/make_deps.txt))

# the files the checks read hold no path of the tree, and in a copy elsewhere
# with the tree hidden the block's STA checks pass (tests/tree_moved.sh; the
# copy holds every source and this run's build files those checks read)
# (a report or log a step writes besides its targets stands for that step)
DEPS_BUILT := $(sort $(filter build/%,$(shell awk '/^step /{s=$$2} /^out /{m[$$2]=s} /^in /{print ($$2 in m) ? m[$$2] : $$2}' $(DEPS_LIST) 2>/dev/null)))
$(R)/tree_moved.res: tests/tree_moved.sh $(DEPS_LIST) $(DEPS_BUILT:build/%=$(B)/%) \
    $(PNR_STA_CORNERS:%=$(R)/pnr_sta_%.res) $(R)/pnr_sta_spec.res $(R)/pnr_sta_selftest.res $$(SOURCES)
	@rm -f $(B)/tree_moved.txt
	$(call verdict,bash tests/tree_moved.sh $(ROOT) $(DEPS_LIST) $(B)/tree_moved $(B)/tree_moved.txt >$(B)/tree_moved.log 2>&1,no check of the block or the bank depends on where the tree lies: $$(sed -n 1p $(B)/tree_moved.txt 2>/dev/null),$$(sed -n 2p $(B)/tree_moved.txt 2>/dev/null | grep . || echo 'no verdict: see build/tree_moved.log') (build/tree_moved.txt))
