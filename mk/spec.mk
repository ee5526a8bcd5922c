# spec.mk -- SPEC.md and its machine-readable part agree: every limit row of
# SPEC.md equals its line of spec/limits.txt, every item row of SPEC.md 11 its
# line of spec/items.txt, every goal of FIGURES.md its figure.<id> limit
# (tests/spec_tables.tcl).  Stage checks of `make test`.
SPEC_CHECKS := spec_tables
$(R)/spec_tables.res: tests/spec_tables.tcl tcl/spec.tcl SPEC.md FIGURES.md spec/limits.txt spec/items.txt
	@mkdir -p $(B)
	$(call verdict,tclsh tests/spec_tables.tcl $(ROOT) >$(B)/spec_tables.log 2>&1,SPEC.md tables = spec/limits.txt and spec/items.txt$(,) FIGURES.md goals = figure limits,$$(grep -m3 '^FAIL' $(B)/spec_tables.log | tr '\n' ' ') (build/spec_tables.log))
