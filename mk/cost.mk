# cost.mk -- where `make test`'s CPU goes (SPEC.md 10.1).
#
#   make cost-report   reports/cost.md from the last `make test`'s build:
#                      CPU per stage beside the baseline run of
#                      tests/cases/cost_baseline.txt, the characterization's
#                      sessions and transients per cell, corner and kind, the
#                      projection for the open issues' cells (tcl/cost.tcl)
.PHONY: cost-report
cost-report:
	tclsh tcl/cost.tcl $(ROOT) $(B) reports/cost.md tests/cases/cost_baseline.txt
