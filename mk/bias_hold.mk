# bias_hold.mk -- the held-bit gate of SPEC.md 8.6 (bias/hold.tcl): a bit held
# with the clock stopped low and the inputs at their sleep levels survives
# the bodies' ramp from zero to hold.offset and back (hold.ramp_fast and
# hold.ramp_slow), Q = 0 and Q = 1, on every flop's PEX netlist and on the
# slice's; the flop then captures and shifts.
#
#   make bias-hold     these checks alone (results in build/results)
#
# One ngspice session per netlist and corner, in a folder of its own
# (build/bias/hold/<corner>/<dut>/: hold.spice, hold.log, hold.txt, run.log);
# a session that dies leaves its error in its result file (or no file, and
# its run log names why), and the corner's judge fails naming it.

# the flops: every cell whose Verilog model is clocked; and the 4-bit slice
HOLD_FLOPS := $(sort $(patsubst cells/%/,%,$(dir $(shell grep -lE 'always[[:space:]]*@' $(foreach c,$(CELLS),cells/$(c)/$(c).v)))))
HOLD_DUTS  := $(HOLD_FLOPS) oxb_cfg_tile
HOLD_CHECKS := $(CORNERS:%=bias_hold_%) bias_hold_unit
HB := $(B)/bias/hold
HOLD_SRC := bias/hold.tcl char/ngrun.tcl char/spice.tcl char/corners.tcl char/cellinfo.tcl $(SPEC_SRC)

# $(call hold_run,dut,netlist,corner): the session's recipe (it always ends
# well: the judge reads what it left)
hold_run = @mkdir -p $(HB)/$(3)/$(1) && rm -f $(HB)/$(3)/$(1)/hold.txt; \
  tclsh bias/hold.tcl run $(ROOT) $(1) $(3) $(2) $(HB)/$(3)/$(1) >$(HB)/$(3)/$(1)/run.log 2>&1 || true

define hold_rules
$(HB)/$(1)/%/hold.txt: $(B)/ext/%/pex.spice cells/$$$$*/$$$$*.v $(HOLD_SRC)
	$$(call hold_run,$$*,$$<,$(1))
$(HB)/$(1)/oxb_cfg_tile/hold.txt: $(B)/macro/pex/oxb_cfg_tile.pex.spice $(HOLD_SRC)
	$$(call hold_run,oxb_cfg_tile,$$<,$(1))
# the judge: its last line is the verdict; a judge that did not finish fails
$(R)/bias_hold_$(1).res: $(HOLD_DUTS:%=$(HB)/$(1)/%/hold.txt) $(HOLD_SRC)
	@mkdir -p $(R) && rm -f $$@
	@tclsh bias/hold.tcl judge $(ROOT) $(1) $(HB) $(HOLD_DUTS) >$(HB)/$(1).judge.log 2>&1 || true; \
	  l=$$$$(tail -1 $(HB)/$(1).judge.log); \
	  case "$$$$l" in "PASS "*|"FAIL "*) ;; *) l="FAIL held bit through the bias transition at $(1): the judge did not finish: $$$$l (build/bias/hold/$(1).judge.log)";; esac; \
	  echo "$$$$l" >$$@.tmp; mv $$@.tmp $$@; cat $$@
endef
$(foreach k,$(CORNERS),$(eval $(call hold_rules,$(k))))

# the judge on made-up results: the extreme toward the wrong rail (max for a
# held 0, min for a held 1), the worst item, every way a run can end
$(R)/bias_hold_unit.res: bias/hold.tcl
	@mkdir -p $(HB)
	$(call verdict,TMPDIR=$(HB) tclsh bias/hold.tcl unit >$(HB)/unit.log 2>&1,held-bit judge (bias/hold.tcl) on made-up results: extremes toward the wrong rail; worst item; dead/cut/empty runs,$$(grep -m2 '^BAD' $(HB)/unit.log | tr '\n' ' ') (build/bias/hold/unit.log))

.PHONY: bias-hold
bias-hold:
	@mkdir -p $(R) && rm -f $(call res,$(HOLD_CHECKS))
	@$(MAKE) --no-print-directory -k $(call res,$(HOLD_CHECKS)) >/dev/null 2>&1 || true
	@st=0; for c in $(HOLD_CHECKS); do f=$(R)/$$c.res; if [ -f $$f ]; then cat $$f; grep -q '^PASS' $$f || st=1; \
	  else echo "FAIL $$c: not run"; st=1; fi; done; \
	  for k in $(CORNERS); do [ -f $(HB)/$$k.txt ] && head -n -1 $(HB)/$$k.txt; done; exit $$st
