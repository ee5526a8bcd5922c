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
