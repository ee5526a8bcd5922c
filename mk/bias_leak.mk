# bias_leak.mk -- the static half of the offset sweep (SPEC.md 8.5) and the
# leakage gates (SPEC.md 8.6): standby by DC operating point, the stored state
# confirmed at every point (bias/leak.tcl), and the (VNB, VPB) pair of lowest
# standby per flop (bias/plane.tcl).  The leak checks are in stage checks of
# `make test`; the plane's are not.
#
#   make bias-leak    bias_leak_<corner> at the corners of SPEC.md 4.1 and 4.3,
#                     leak_monotonic_<corner> at those of 4.1, the unit test
#                     -> build/bias/leak_<corner>.txt and .md
#   make bias-plane   bias_plane_<corner>, bias_plane -> build/bias/plane_<corner>.txt
#
# Checks:
#   bias_leak_<corner>       every DUT/state/offset solved, its state held
#   leak_monotonic_<corner>  I(VPWR) falls at every step of bias.gate_offsets,
#                            every flop of ours and the slice, each state
#                            (limit leak.rises)
#   bias_plane_<corner>      the plane at the corner, every state held at
#                            every point; bias_plane: all corners passed
#   leak_unit                tests/leak_unit.tcl
# Include after mk/macro.mk and mk/views.mk (MB, MACRO_CELLS, KIT_SPICE).

# corners: the leakage gates judge SPEC.md 4.1's; the runs add 4.3's
LEAK_BCORNERS := $(patsubst bcorner.%,%,$(shell tclsh tcl/spec.tcl ids 'bcorner.*'))
LEAK_CORNERS  := $(CORNERS) $(LEAK_BCORNERS)
# every flop of ours (the cells whose Verilog has an always block)
LEAK_FLOPS := $(shell tclsh bias/leak.tcl -flops $(ROOT))
ifeq ($(strip $(LEAK_FLOPS)),)
  $(error bias/leak.tcl -flops lists no flop)
endif
LEAK_KIT := sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__edfxtp_1
# what the runs read: the scripts, the hold levels (char/compare_seq.tcl), the
# corners and limits, every cell's Verilog (the flop list), the netlists, the
# layouts the well diodes are sized from (the flops', the slice's and its
# cells'), the kit's SPICE
LEAK_SRC  := bias/leak.tcl char/ngrun.tcl bias/wells.tcl char/corners.tcl char/spice.tcl char/compare_seq.tcl \
             $(SPEC_SRC) $(wildcard cells/oxb__*/oxb__*.v)
LEAK_PEX  := $(LEAK_FLOPS:%=$(B)/ext/%/pex.spice) $(LEAK_KIT:%=$(B)/kitext/%/pex.spice)
LEAK_MAGS := $(LEAK_FLOPS:%=$(B)/mag/%.mag)
LEAK_DEPS := $(LEAK_SRC) $(LEAK_PEX) $(LEAK_MAGS) $(MB)/pex/oxb_cfg_tile.pex.spice \
             $(MB)/mag/oxb_cfg_tile.mag $(MACRO_CELLS:%=$(B)/mag/%.mag) $(KIT_SPICE)
PLANE_DEPS := bias/plane.tcl $(LEAK_SRC) $(LEAK_PEX) $(LEAK_MAGS)

# in make test (stage checks): the leak runs and gates and the unit test
# (CPU time on this machine, 2 cores: the leak runs ~60 s a corner).  The plane
# (~75 CPU s a corner) is not: `make bias-plane`, and `make bias-sweep` through
# its files (mk/bias.mk; SPEC.md 8.5)
LEAK_RUN_CHECKS  := $(LEAK_CORNERS:%=bias_leak_%) $(CORNERS:%=leak_monotonic_%) leak_unit
PLANE_CHECKS     := $(LEAK_CORNERS:%=bias_plane_%) bias_plane
BIAS_LEAK_CHECKS := $(LEAK_RUN_CHECKS)

# one ngspice session per corner; the leak file is written only when every
# point was solved with its state held (the earlier one removed first)
$(R)/bias_leak_%.res: $(LEAK_DEPS)
	@mkdir -p $(B)/bias && rm -f $(B)/bias/leak_$*.txt $(B)/bias/leak_$*.md
	$(call verdict,tclsh bias/leak.tcl $(ROOT) $* $(B)/bias/leak_$*.txt >$(B)/bias/leak_$*.log 2>&1 && test -s $(B)/bias/leak_$*.txt,standby of every flop of ours$(,) the slice and the kit's flops at $* by operating point$(,) every stored state held at every offset (SPEC.md 8.5$(,) 8.6),$$(tail -1 $(B)/bias/leak_$*.log | cut -c1-600) (build/bias/leak_$*.log))
# the leak file is written by its check (figures read it through this rule)
$(B)/bias/leak_%.txt: $(R)/bias_leak_%.res ;

# the gate: I(VPWR) falls with every step of bias.gate_offsets
$(R)/leak_monotonic_%.res: $(R)/bias_leak_%.res $(B)/bias/leak_%.txt bias/leak.tcl $(SPEC_SRC) $(wildcard cells/oxb__*/oxb__*.v)
	$(call verdict,tclsh bias/leak.tcl -monotonic $(ROOT) $* $(B)/bias/leak_$*.txt >$(B)/bias/monotonic_$*.log 2>&1,VPWR leakage falls at every step of bias.gate_offsets at $*$(,) every flop of ours and the slice$(,) each state (SPEC.md 8.6 leak.rises),$$(tail -1 $(B)/bias/monotonic_$*.log | sed 's/^FAIL //' | cut -c1-900) (build/bias/monotonic_$*.log))

# the arithmetic and the gate on hand-made inputs
$(R)/leak_unit.res: tests/leak_unit.tcl bias/leak.tcl char/ngrun.tcl bias/plane.tcl $(SPEC_SRC)
	@mkdir -p $(B)/bias
	$(call verdict,TMPDIR=$(B)/bias tclsh tests/leak_unit.tcl $(ROOT) >$(B)/bias/leak_unit.log 2>&1,rise counter$(,) smallest fall$(,) lowest pair$(,) switch-level latch and the leak gate on hand-made inputs (tests/leak_unit.tcl),$$(grep -m2 '^BAD' $(B)/bias/leak_unit.log | tr '\n' ' ') (build/bias/leak_unit.log))

# the plane, one session per corner, then one verdict over the corners
$(R)/bias_plane_%.res: $(PLANE_DEPS)
	@mkdir -p $(B)/bias && rm -f $(B)/bias/plane_$*.txt
	$(call verdict,tclsh bias/plane.tcl $(ROOT) $* $(B)/bias/plane_$*.txt >$(B)/bias/plane_$*.log 2>&1 && test -s $(B)/bias/plane_$*.txt,lowest-standby (VNB$(,) VPB) pair of every flop of ours and the kit's at $*$(,) every state held at every point (SPEC.md 8.5 plane.step),$$(tail -1 $(B)/bias/plane_$*.log | cut -c1-600) (build/bias/plane_$*.log))
$(R)/bias_plane.res: $(LEAK_CORNERS:%=$(R)/bias_plane_%.res)
	$(call verdict,for r in $^; do grep -q '^PASS ' $$r || exit 1; done,the (VNB$(,) VPB) plane at every corner ($(LEAK_CORNERS)): every flop's best pair$(,) every state held (SPEC.md 8.5),$$(grep -h -v '^PASS ' $^ | cut -c1-300 | tr '\n' ' '))

# one group of checks alone: their results, then each line and the counts
# $(call leak_run,checks)
define leak_run
@mkdir -p $(R) && rm -f $(call res,$(1))
@$(MAKE) --no-print-directory -k $(call res,$(1)) >$(B)/bias/run.log 2>&1 || true
@n=0; f=0; for c in $(1); do if [ -f $(R)/$$c.res ]; then cat $(R)/$$c.res; grep -q '^PASS ' $(R)/$$c.res || f=$$((f+1)); \
  else echo "FAIL $$c: not run (see build/bias/run.log)"; f=$$((f+1)); fi; n=$$((n+1)); done; \
  echo "$$((n-f)) passed, $$f failed"; [ $$f = 0 ]
endef
.PHONY: bias-leak bias-plane
bias-leak:
	@mkdir -p $(B)/bias
	$(call leak_run,$(LEAK_RUN_CHECKS))
bias-plane:
	@mkdir -p $(B)/bias
	$(call leak_run,$(PLANE_CHECKS))
