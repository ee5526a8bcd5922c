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

# the sweep's table procs (worst/least ratios in both orders) and its
# failing runs (tests/bias_sweep_selftest.tcl)
BIAS_CHECKS += bias_sweep_selftest
$(R)/bias_sweep_selftest.res: tests/bias_sweep_selftest.tcl bias/sweep.tcl char/corners.tcl char/cellinfo.tcl char/spice.tcl char/liberty_seq.tcl char/compare_seq.tcl $(SPEC_SRC)
	@mkdir -p $(B)/bias
	$(call verdict,tclsh tests/bias_sweep_selftest.tcl $(ROOT) $(B)/bias/sweep_selftest >$(B)/bias/sweep_selftest.log 2>&1,offset sweep tables and failing runs (tests/bias_sweep_selftest.tcl),$$(grep -m2 '^FAIL' $(B)/bias/sweep_selftest.log | tr '\n' ' ') (build/bias/sweep_selftest.log))
