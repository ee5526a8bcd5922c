# sleep_seq.mk -- the sleep entry/exit sequence gate of SPEC.md 8.8
# (bias/sleepseq.tcl): on the extracted 4-bit slice with its well diodes, a
# pattern loaded at VDD (Q0..Q3 = 0101 and 1010), inputs to their isolation
# levels, VPWR ramped to VPWR_sleep, the bodies to the sleep bias, a dwell,
# the bodies back, VPWR back; Q never crosses hold.mid_rail x VPWR, Q reads
# the pattern at wake, then four scan shifts and a parallel write read right.
#
#   make sleep-seq       every sleep corner (the ids sleep.<corner>: tt 25 C,
#                        tt 100 C, ss 100 C, ff 25 C) and the unit test
#   make sleep-seq-svg   reports/sleep_sequence.svg, the timing diagram of the
#                        tt run (pattern 0101, Q1 held 1), written only when
#                        sleep_seq_tt_025C_1v80 passed
#
# Checks: sleep_seq_<corner> for the sleep corners that are corners of SPEC.md
# 4.1 (tt_025C_1v80, ss_100C_1v60: in `make test`); sleep_seq_unit, the
# judge on made-up results.  One ngspice transient per pattern and corner, in
# a folder of its own (build/bias/sleepseq/<corner>/<pattern>/: seq.spice,
# seq.log, seq.txt, seq.wave, run.log): 4.68 us simulated, largest step
# 10 ns, one thread, the lean models (oxb::model_lines: half the time of the
# full section, the same values).  CPU time measured (make -j1, both
# patterns and the judge): sleep_seq_tt_025C_1v80 16.3 s, sleep_seq_ss_100C_1v60
# 14.0 s (30 s in `make test`); tt_100C_1v80 14.2 s, ff_n40C_1v95 19.2 s;
# sleep_seq_unit 0.4 s.  A run that dies leaves its error in its result
# file (or no file, and its run log names why), and the corner's judge fails
# naming it.
# Include after mk/macro.mk (MB, MACRO_CELLS).

# the sleep corners: the corners with a sleep point (spec ids sleep.<corner>)
SEQ_ALL_CORNERS := $(patsubst sleep.%,%,$(shell tclsh tcl/spec.tcl ids 'sleep.*'))
ifeq ($(strip $(SEQ_ALL_CORNERS)),)
  $(error no sleep point read from spec/limits.txt (tclsh tcl/spec.tcl ids 'sleep.*'))
endif
SEQ_TEST_CORNERS := $(filter $(CORNERS),$(SEQ_ALL_CORNERS))
SEQ_PATTERNS := $(shell tclsh bias/sleepseq.tcl patterns)
ifeq ($(strip $(SEQ_PATTERNS)),)
  $(error bias/sleepseq.tcl lists no pattern)
endif
SEQ_CHECKS := $(SEQ_TEST_CORNERS:%=sleep_seq_%) sleep_seq_unit
SS := $(B)/bias/sleepseq
SEQ_SRC := bias/sleepseq.tcl bias/hold.tcl bias/wells.tcl char/spice.tcl char/corners.tcl char/cellinfo.tcl $(SPEC_SRC)
# the netlist and the layouts its well diodes are sized from (the slice's
# and its cells')
SEQ_DEPS := $(MB)/pex/oxb_cfg_tile.pex.spice $(MB)/mag/oxb_cfg_tile.mag $(B)/mag/oxb__sedfxtp_1.mag $(B)/mag/oxb__tapvb_1.mag

define seq_rules
$(SS)/$(1)/%/seq.txt: $(SEQ_DEPS) $(SEQ_SRC)
	@mkdir -p $$(@D) && rm -f $$@; \
	  tclsh bias/sleepseq.tcl run $(ROOT) $(1) $$* $(MB)/pex/oxb_cfg_tile.pex.spice $$(@D) >$$(@D)/run.log 2>&1 || true
# the judge: its last line is the verdict; a judge that did not finish fails
$(R)/sleep_seq_$(1).res: $(SEQ_PATTERNS:%=$(SS)/$(1)/%/seq.txt) $(SEQ_SRC)
	@mkdir -p $(R) && rm -f $$@
	@tclsh bias/sleepseq.tcl judge $(ROOT) $(1) $(SS) $(SEQ_PATTERNS) >$(SS)/$(1).judge.log 2>&1 || true; \
	  l=$$$$(tail -1 $(SS)/$(1).judge.log); \
	  case "$$$$l" in "PASS "*|"FAIL "*) ;; *) l="FAIL sleep entry and exit at $(1): the judge did not finish: $$$$l (build/bias/sleepseq/$(1).judge.log)";; esac; \
	  echo "$$$$l" >$$@.tmp; mv $$@.tmp $$@; cat $$@
endef
$(foreach k,$(SEQ_ALL_CORNERS),$(eval $(call seq_rules,$(k))))

# the judge on made-up results: the extreme toward the wrong rail (max for a
# held 0, min for a held 1) in both orders, the worst item, every way a run
# can end
$(R)/sleep_seq_unit.res: bias/sleepseq.tcl bias/hold.tcl
	@mkdir -p $(SS)
	$(call verdict,TMPDIR=$(SS) tclsh bias/sleepseq.tcl unit >$(SS)/unit.log 2>&1,sleep sequence judge (bias/sleepseq.tcl) on made-up results: extremes toward the wrong rail; worst item; the sleep point; dead/cut/empty runs,$$(grep -m2 '^BAD' $(SS)/unit.log | tr '\n' ' ') (build/bias/sleepseq/unit.log))

.PHONY: sleep-seq sleep-seq-svg
SEQ_ALL_CHECKS := $(SEQ_ALL_CORNERS:%=sleep_seq_%) sleep_seq_unit
sleep-seq:
	@mkdir -p $(R) && rm -f $(call res,$(SEQ_ALL_CHECKS))
	@$(MAKE) --no-print-directory -k $(call res,$(SEQ_ALL_CHECKS)) >/dev/null 2>&1 || true
	@st=0; for c in $(SEQ_ALL_CHECKS); do f=$(R)/$$c.res; if [ -f $$f ]; then cat $$f; grep -q '^PASS' $$f || st=1; \
	  else echo "FAIL $$c: not run"; st=1; fi; done; \
	  for k in $(SEQ_ALL_CORNERS); do [ -f $(SS)/$$k.txt ] && head -n -1 $(SS)/$$k.txt; done; exit $$st

# the diagram from the tt run's waveforms; reports/ gets it only from a
# passing check
SEQ_SVG_CORNER := tt_025C_1v80
sleep-seq-svg: $(R)/sleep_seq_$(SEQ_SVG_CORNER).res
	@grep -q '^PASS' $< || { cat $<; echo "FAILED: sleep_seq_$(SEQ_SVG_CORNER) did not pass: reports/sleep_sequence.svg not written"; exit 1; }
	@tclsh bias/sleepseq.tcl svg $(ROOT) $(SS)/$(SEQ_SVG_CORNER)/0101/seq.wave $(SS)/$(SEQ_SVG_CORNER)/0101/seq.txt $(SS)/sleep_sequence.svg
	@cp $(SS)/sleep_sequence.svg reports/sleep_sequence.svg && echo "written: reports/sleep_sequence.svg"
