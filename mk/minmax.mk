# minmax.mk -- min and max in both orders, and ngspice runs judged by name
# (include after mk/checks.mk: it uses $(R) and the verdict macro).
#
#   minmax_unit      every worst/least/greatest value a check judges, a report
#                    prints or the Liberty holds (outside the sleep and leakage
#                    procs: sleep_unit, leak_unit) on made-up unequal inputs in
#                    both orders (tests/minmax_unit.tcl; ~0.2 s)
#   minmax_selftest  each min/max swap of tests/cases/minmax/swaps.tcl, applied
#                    to a scratch copy of the sources, fails minmax_unit by its
#                    own tag; the copy as it is passes (tests/minmax_selftest.tcl;
#                    ~2 s, no build)
#   ngrun_unit       oxb::ngrun (char/ngrun.tcl), the judge of the benches'
#                    ngspice runs: killed, non-zero exit, an error line, nothing
#                    printed, the rerun oxb::tran recovers from, a measure that
#                    found nothing; the slice benches' netlist guard
#                    (tests/ngrun_unit.tcl; ~0.2 s)
MINMAX_CHECKS := minmax_unit minmax_selftest ngrun_unit

# the sources minmax_unit reads (its swaps are in these files too)
MINMAX_SRC := char/libfmt.tcl char/arcs.tcl char/liberty_seq.tcl char/parasitics.tcl char/spice.tcl char/cellinfo.tcl char/corners.tcl \
              tcl/figures.tcl tcl/report.tcl tcl/viewcmp.tcl bias/device.tcl $(SPEC_SRC)

$(R)/minmax_unit.res: tests/minmax_unit.tcl $(MINMAX_SRC)
	@mkdir -p $(B)/minmax
	$(call verdict,tclsh tests/minmax_unit.tcl $(ROOT) $(B)/minmax/unit >$(B)/minmax/unit.log 2>&1,min and max in both orders: table ends$(,) input capacitance$(,) min pulse width$(,) bisection$(,) constraint window$(,) figures' worst$(,) lowest standby$(,) viewcmp's base$(,) device bench's largest difference$(,) parasitics' largest (tests/minmax_unit.tcl),$$(grep -m2 '^BAD' $(B)/minmax/unit.log | tr '\n' ' ') (build/minmax/unit.log))

$(R)/minmax_selftest.res: tests/minmax_selftest.tcl tests/minmax_unit.tcl tests/cases/minmax/swaps.tcl $(MINMAX_SRC)
	@mkdir -p $(B)/minmax
	$(call verdict,tclsh tests/minmax_selftest.tcl $(ROOT) $(B)/minmax/selftest >$(B)/minmax/selftest.log 2>&1,every min/max swap of tests/cases/minmax/swaps.tcl fails minmax_unit by its tag (scratch copy),$$(grep -m2 '^BAD' $(B)/minmax/selftest.log | tr '\n' ' ') (build/minmax/selftest.log))

$(R)/ngrun_unit.res: tests/ngrun_unit.tcl char/ngrun.tcl char/compare_seq.tcl char/arcs.tcl char/spice.tcl char/cellinfo.tcl char/corners.tcl macro/bench.tcl $(SPEC_SRC)
	@mkdir -p $(B)/minmax
	$(call verdict,tclsh tests/ngrun_unit.tcl $(ROOT) $(B)/minmax/ngrun >$(B)/minmax/ngrun.log 2>&1,ngspice runs judged by name: killed / non-zero / error line / nothing printed fail$(,) the tran rerun and a missed measure do not (tests/ngrun_unit.tcl),$$(grep -m2 '^BAD' $(B)/minmax/ngrun.log | tr '\n' ' ') (build/minmax/ngrun.log))
