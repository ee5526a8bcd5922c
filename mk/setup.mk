# setup.mk -- the process kit and tools, checked by name before anything runs.

# `make help` and `make clean` need neither kit nor tools
ifneq ($(filter-out help clean,$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
  $(error PDK_ROOT is not set: export PDK_ROOT=/path/holding/sky130A (e.g. /opt/pdk))
endif
PDK ?= sky130A
ifneq ($(PDK),sky130A)
  $(error PDK '$(PDK)' is not supported: oxbiasscan is drawn for sky130A (unset PDK or set PDK=sky130A))
endif
TECH := $(PDK_ROOT)/$(PDK)
ifeq ($(wildcard $(TECH)/libs.tech/magic/sky130A.magicrc),)
  $(error no sky130A kit at $(TECH): $(TECH)/libs.tech/magic/sky130A.magicrc is missing)
endif

TOOLS := magic netgen klayout ngspice iverilog vvp sta openroad tclsh
$(foreach t,$(TOOLS),$(if $(shell command -v $(t)),,$(error required tool '$(t)' is not on PATH (expected versions: tcl/versions.tcl))))
endif
PDK ?= sky130A
TECH := $(PDK_ROOT)/$(PDK)

MAGICRC   := $(TECH)/libs.tech/magic/sky130A.magicrc

# ---- sealed tools: no run reads the user's rc files (tests/sealed.sh runs a
# cell's views under a hostile HOME and compares; findings by experiment):
# Magic 8.3.629: with -rcfile it reads neither ~/.magicrc nor ./.magicrc
#   (without -rcfile it reads both); the kit's magicrc takes $MAGTYPE (mag or
#   maglef views of the kit libraries) from the environment: unset here.
MAGIC     := env -u MAGTYPE magic -dnull -noconsole -rcfile $(MAGICRC)
# netgen 1.5.321 -batch reads no rc file (~/.netgenrc, ~/.tclshrc, ./.netgenrc
#   tried); every LVS here names its setup file (else it reads ./setup.tcl).
# OXB_ROOT: tech/netgen_setup.tcl reads its tolerances from spec/limits.txt
NETGEN    := env OXB_ROOT=$(ROOT) netgen -batch
# KLayout 0.30.8: -b (= -zz -nc -rx) reads no klayoutrc and runs no autorun
#   macro, but its Python still puts ~/.klayout/python and the user site
#   ~/.local/lib/python3.*/site-packages on sys.path and runs that site's .pth
#   files, and it honours KLAYOUT_HOME, KLAYOUT_PATH, RUBYOPT and RUBYLIB.
#   HOME is a directory under build/ that nothing creates.
SEALED_HOME := $(B)/no-home
KLAYOUT   := env -u KLAYOUT_HOME -u KLAYOUT_PATH -u RUBYOPT -u RUBYLIB HOME=$(SEALED_HOME) klayout -b
# OpenSTA 3.1.0 sources ~/.sta unless -no_init (OpenROAD ~/.openroad likewise:
#   mk/pnr.mk runs it with -no_init).
STA       := sta -no_init -no_splash -exit
# ngspice-45 reads .spiceinit beside the deck, ./.spiceinit, ./spice.rc or
#   ~/.spiceinit unless -n: its one call site is oxb::ngspice in char/spice.tcl
#   (`ngspice -n -b`).  tclsh reads ~/.tclshrc only when interactive; Icarus
#   (iverilog, vvp) reads no rc file.
# the kit setup with exact W/L (tech/netgen_setup.tcl)
NETGEN_SETUP := $(ROOT)/tech/netgen_setup.tcl
# the machine-readable specification: every rule whose scripts read a limit
# (tcl/spec.tcl, which loads both tables) lists these
SPEC_SRC := tcl/spec.tcl spec/limits.txt spec/items.txt
# the characterizer and the kit comparisons read only the corners and bias
# points (char/corners.tcl): they list this stamp, whose text is those lines
# of spec/limits.txt and which is rewritten only when they change, so a new
# limit elsewhere does not characterize the library again
SPEC_CORNERS := $(B)/spec/corners.txt
$(SPEC_CORNERS): spec/limits.txt tcl/spec.tcl
	@mkdir -p $(@D)
	@grep -E '^(corner|bcorner|bias)\.' spec/limits.txt >$@.tmp || true
	@if cmp -s $@.tmp $@; then rm $@.tmp; else mv $@.tmp $@; fi
# kit cells extracted for the like-for-like comparison: the kit's own setup
KIT_NETGEN_SETUP := $(TECH)/libs.tech/netgen/sky130A_setup.tcl
MR_DECK   := $(TECH)/libs.tech/klayout/drc/sky130A_mr.drc
LY_DECK   := $(TECH)/libs.tech/klayout/drc/sky130A.lydrc
SPICE_LIB := $(TECH)/libs.tech/combined/sky130.lib.spice
KIT_SC    := $(TECH)/libs.ref/sky130_fd_sc_hd
export PDK_ROOT PDK

# run a Magic batch step: $(call magic_step,script,log) with OXB_* in the env.
# Magic may exit 0 on a script error, so the log is also scanned for ERROR.
define magic_step
OXB_ROOT=$(ROOT) $(MAGIC) $(ROOT)/tcl/magic/$(1) </dev/null >$(2) 2>&1 || { echo "FAILED: magic $(1), see $(2)"; exit 1; }; \
! grep -q '^ERROR' $(2) || { grep '^ERROR' $(2); echo "FAILED: magic $(1), see $(2)"; exit 1; }
endef
