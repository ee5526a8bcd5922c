# bias_sweep.mk -- the dynamic half of the offset sweep (SPEC.md 8.5): per
# corner, one ngspice session (bias/sweep.tcl) holding every flop of ours
# (PEX) and the kit's sdfxtp_1 and edfxtp_1 (their layouts extracted by our
# flow, and their SPICE read in place), clock-to-Q and energy per cycle at
# every offset of bias.sweep_offsets.  Part of `make bias-sweep`, not of
# `make test` (the top Makefile includes this file only for these goals).
#
#   make bias-sweep-tran       build/bias/sweep_<corner>.txt (the numbers) and
#                              .md (ratios ours / kit) for every corner
#   make bias-sweep-selftest   the unit test of the table's worst/least values
#
# corners: the library's (SPEC.md 4.1) and the bench corners (4.3), whatever
# CORNER= says (it narrows the library's corners only)
SWEEP_CORNERS := $(patsubst corner.%,%,$(shell tclsh tcl/spec.tcl ids 'corner.*')) \
                 $(patsubst bcorner.%,%,$(shell tclsh tcl/spec.tcl ids 'bcorner.*'))
ifeq ($(strip $(SWEEP_CORNERS)),)
  $(error no corner read from spec/limits.txt (tclsh tcl/spec.tcl ids 'corner.*', 'bcorner.*'))
endif
# every flop of ours: the cells whose Verilog model has an `always @`
SWEEP_FLOPS := $(sort $(foreach v,$(shell grep -l 'always *@' $(foreach c,$(CELLS),cells/$(c)/$(c).v)),$(basename $(notdir $(v)))))
ifeq ($(strip $(SWEEP_FLOPS)),)
  $(error no flop found among the cells' Verilog models (always @))
endif
# the kit's flops of SPEC.md 8.5
SWEEP_KIT := sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__edfxtp_1
# DUTs as bias/sweep.tcl takes them, <model>:<subckt>:<netlist>
SWEEP_DUTS := $(foreach c,$(SWEEP_FLOPS),oxb_pex:$(c):$(B)/ext/$(c)/pex.spice) \
              $(foreach k,$(SWEEP_KIT),kit_pex:$(k):$(B)/kitext/$(k)/pex.spice kit_spice:$(k):$(KIT_SPICE))
SWEEP_NETLISTS := $(SWEEP_FLOPS:%=$(B)/ext/%/pex.spice) $(SWEEP_KIT:%=$(B)/kitext/%/pex.spice) $(KIT_SPICE)
# every file the session reads (char/compare_seq.tcl: its hold table;
# char/liberty_seq.tcl: the ngspice text procs)
SWEEP_SRC := bias/sweep.tcl char/ngrun.tcl char/corners.tcl char/cellinfo.tcl char/spice.tcl char/liberty_seq.tcl \
             char/compare_seq.tcl $(SPEC_SRC)
SWEEP_TXT := $(SWEEP_CORNERS:%=$(B)/bias/sweep_%.txt)

$(SWEEP_TXT): $(B)/bias/sweep_%.txt: $(SWEEP_NETLISTS) $(SWEEP_SRC)
	@mkdir -p $(@D)
	@echo "bias sweep $*: one ngspice session, $(words $(SWEEP_DUTS)) DUTs (bias/sweep.tcl; log build/bias/sweep_$*.log)"
	@tclsh bias/sweep.tcl run $(ROOT) $* $@ $(SWEEP_DUTS) >$(@D)/sweep_$*.log 2>&1 || { cat $(@D)/sweep_$*.log; exit 1; }
	@cat $(@D)/sweep_$*.log

# the table: written only when the unit test of its worst/least values passed
$(SWEEP_TXT:.txt=.md): $(B)/bias/sweep_%.md: $(B)/bias/sweep_%.txt $(B)/bias/sweep_selftest.ok bias/sweep.tcl char/ngrun.tcl char/corners.tcl char/cellinfo.tcl char/spice.tcl char/liberty_seq.tcl $(SPEC_SRC)
	tclsh bias/sweep.tcl table $< $@

$(B)/bias/sweep_selftest.ok: tests/bias_sweep_selftest.tcl bias/sweep.tcl char/ngrun.tcl char/corners.tcl char/cellinfo.tcl char/spice.tcl char/liberty_seq.tcl char/compare_seq.tcl $(SPEC_SRC)
	@mkdir -p $(@D)
	tclsh tests/bias_sweep_selftest.tcl $(ROOT) $(B)/bias/sweep_selftest >$(B)/bias/sweep_selftest.log 2>&1 || { cat $(B)/bias/sweep_selftest.log; exit 1; }
	@tail -1 $(B)/bias/sweep_selftest.log
	@touch $@

bias-sweep-tran: $(SWEEP_TXT) $(SWEEP_TXT:.txt=.md)
bias-sweep-selftest: $(B)/bias/sweep_selftest.ok
.PHONY: bias-sweep-tran bias-sweep-selftest
