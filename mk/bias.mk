# bias.mk -- the body-bias benches of SPEC.md 8.4-8.6 that are not a cell's:
# the well diodes the extraction lacks (bias/wells.tcl), the leakage sweep and
# its gates, the offset sweep's report.  (mk/device.mk: the device bench;
# mk/bias_hold.mk: the held-bit gate; mk/bias_sweep.mk: the sweep's
# transients.)
BIAS_CHECKS := wells_unit

# bias/wells.tcl on hand-made layouts: union area, perimeter, abutment edges,
# subcell transforms (tests/wells_unit.tcl)
$(R)/wells_unit.res: tests/wells_unit.tcl bias/wells.tcl
	@mkdir -p $(B)/bias
	$(call verdict,TMPDIR=$(B)/bias tclsh tests/wells_unit.tcl >$(B)/bias/wells_unit.log 2>&1,well diode geometry (bias/wells.tcl) on hand-made layouts,$$(grep -m2 '^BAD' $(B)/bias/wells_unit.log | tr '\n' ' ') (build/bias/wells_unit.log))

# what the kit's models leave out, read from the files the benches load
# (SPEC.md 4.5, tests/kit_models.tcl; ~1 CPU s): nfet_01v8 (and the
# special_nfet_01v8 of the kit flops) agidl = 0 in every bin of every section used,
# pfet_01v8_hvt agidl != 0 somewhere, the well diodes ps2dn/pw2dn/ps2nw
# N = 1.0791 and no NS.  Its self-test (~15 CPU s): the kit as installed
# passes, PDK=nokit fails, and copies of kit files with one planted fault
# each (tests/cases/kit_models/edits.tcl) fail by the finding named, their
# inside twins pass.  Prerequisites: every kit file the check reads (the
# files each section includes, the kit's ps2nw card).
KIT_MODEL_FILES := $(shell tclsh tests/kit_models.tcl files $(ROOT))
BIAS_CHECKS += kit_models kit_models_selftest
$(R)/kit_models.res: tests/kit_models.tcl $(KIT_MODEL_FILES) $(SPEC_SRC)
	@mkdir -p $(B)/bias
	$(call verdict,tclsh tests/kit_models.tcl check $(ROOT) $(B)/bias/kit_models.txt >$(B)/bias/kit_models.log 2>&1,the kit's models: nfet_01v8 GIDL absent$(,) well diodes without NS (SPEC.md 4.5),$$(tail -1 $(B)/bias/kit_models.log | cut -c1-400) (build/bias/kit_models.txt))
$(R)/kit_models_selftest.res: tests/kit_models.tcl tests/cases/kit_models/edits.tcl $(KIT_MODEL_FILES) $(SPEC_SRC)
	@mkdir -p $(B)/bias
	$(call verdict,tclsh tests/kit_models.tcl selftest $(ROOT) $(B)/bias/kit_models_selftest >$(B)/bias/kit_models_selftest.log 2>&1,kit_models fails on a missing kit and on each planted fault by its finding$(,) passes their twins (tests/kit_models.tcl selftest),$$(grep -m2 '^BAD' $(B)/bias/kit_models_selftest.log | cut -c1-300 | tr '\n' ' ') (build/bias/kit_models_selftest.log))

# the sweep's table procs (worst/least ratios in both orders) and its
# failing runs (tests/bias_sweep_selftest.tcl)
BIAS_CHECKS += bias_sweep_selftest
$(R)/bias_sweep_selftest.res: tests/bias_sweep_selftest.tcl bias/sweep.tcl char/ngrun.tcl char/corners.tcl char/cellinfo.tcl char/spice.tcl char/liberty_seq.tcl char/compare_seq.tcl $(SPEC_SRC)
	@mkdir -p $(B)/bias
	$(call verdict,tclsh tests/bias_sweep_selftest.tcl $(ROOT) $(B)/bias/sweep_selftest >$(B)/bias/sweep_selftest.log 2>&1,offset sweep tables and failing runs (tests/bias_sweep_selftest.tcl),$$(grep -m2 '^FAIL' $(B)/bias/sweep_selftest.log | tr '\n' ' ') (build/bias/sweep_selftest.log))

# ---- the offset sweep's report (SPEC.md 8.5): reports/bias.md joins the
# static half (bias/leak.tcl, build/bias/leak_<corner>.txt, and the (VNB, VPB)
# search, plane_<corner>.txt; mk/bias_leak.mk) and the dynamic half
# (bias/sweep.tcl, sweep_<corner>.txt; mk/bias_sweep.mk).  The dynamic half
# takes ~6 CPU minutes a corner, so the report is made by `make bias-sweep`,
# outside `make test`; check bias_report (in `make test`) fails when the
# committed report was made from other sources than the current ones: every
# file the sweep's netlists, benches and report come from.
BIAS_REPORT_SRC := bias/report.tcl bias/leak.tcl char/ngrun.tcl bias/plane.tcl bias/sweep.tcl bias/wells.tcl \
                   char/corners.tcl char/cellinfo.tcl char/spice.tcl char/liberty_seq.tcl char/compare_seq.tcl \
                   tcl/spec.tcl spec/limits.txt tcl/oxb_template.tcl tcl/magic/common.tcl tcl/magic/layout.tcl \
                   tcl/magic/extract.tcl tcl/spice_sort.tcl macro/oxb_cfg_tile.tcl macro/oxb_macro.tcl macro/pex.tcl \
                   $(sort $(wildcard cells/*/*.tcl))
BIAS_CORNERS := $(patsubst corner.%,%,$(shell tclsh tcl/spec.tcl ids 'corner.*')) \
                $(patsubst bcorner.%,%,$(shell tclsh tcl/spec.tcl ids 'bcorner.*'))
.PHONY: bias-sweep
bias-sweep: $(BIAS_CORNERS:%=$(B)/bias/leak_%.txt) $(BIAS_CORNERS:%=$(B)/bias/plane_%.txt) $(BIAS_CORNERS:%=$(B)/bias/sweep_%.txt) $(BIAS_REPORT_SRC)
	tclsh bias/report.tcl write $(ROOT) $(B) reports/bias.md $(BIAS_REPORT_SRC)

BIAS_CHECKS += bias_report
$(R)/bias_report.res: reports/bias.md $(BIAS_REPORT_SRC)
	@mkdir -p $(B)/bias
	$(call verdict,tclsh bias/report.tcl check $(ROOT) reports/bias.md $(BIAS_REPORT_SRC) >$(B)/bias/report_check.log 2>&1,reports/bias.md is the report the current sources give (make bias-sweep),$$(tail -1 $(B)/bias/report_check.log))
# the plane file is written by its check (mk/bias_leak.mk)
$(B)/bias/plane_%.txt: $(R)/bias_plane_%.res ;
