# damage.mk -- the damage cases: for every gate, a case just past its limit
# that the check named for the gate must fail for the reason named, and a twin
# just inside that must pass it (tests/cases/damage/*.tcl; tests/damage.tcl
# runs them, one scratch copy of the sources per group, build/damage/<group>).
#
#   make damage-test   the damage cases alone (stage `damage` of make test)
#
# A group's cases are made together (grouped targets): they share the copy
# and what it built.  Seeds are views of this run's build copied into a
# group's copy and not rebuilt there; they are prerequisites here.
DAMAGE_LIST := $(shell tclsh tests/damage.tcl $(ROOT) -list 2>&1)
ifneq ($(.SHELLSTATUS),0)
  $(error the damage cases do not load: $(DAMAGE_LIST))
endif
DAMAGE_FILES := tests/damage.tcl tests/damage_cases.tcl $(wildcard tests/cases/damage/*.tcl)
# a copy holds every source file, so each result depends on them all
# (reports/ are outputs: as prerequisites, make would run their rules)
SOURCES := $(filter-out reports/%,$(shell git ls-files -co --exclude-standard 2>/dev/null))
DAMAGE_CHECKS :=
, := ,
# $(call damage_group,group,cases,seeds,cells): a group given the build of
# cells (key build) needs every check of each cell made first
define damage_group
DAMAGE_CHECKS += $(2:%=damage_%)
$(2:%=$(R)/damage_%.res) &: $(DAMAGE_FILES) $(SOURCES) $(3:%=$(ROOT)/%) $(foreach c,$(4),$(CELL_CHECKS:%=$(R)/$(c).%.res))
	@mkdir -p $(B)/damage $(R) && rm -f $(2:%=$(R)/damage_%.res)
	@KLAYOUT="$(KLAYOUT)" tclsh tests/damage.tcl $(ROOT) $(1) $(B)/damage/$(1) $(R) >/dev/null \
	  || { echo "FAILED: damage group $(1) (tests/damage.tcl), see build/damage/$(1).log"; exit 1; }
endef
damage_field = $(subst $(,), ,$(word $(2),$(subst |, ,$(subst ||,| - |,$(subst ||,| - |,$(1))))))
$(foreach l,$(DAMAGE_LIST),$(eval $(call damage_group,$(word 1,$(subst |, ,$(l))),$(call damage_field,$(l),2),$(filter-out -,$(call damage_field,$(l),3)),$(filter-out -,$(call damage_field,$(l),4)))))

.PHONY: damage-test
damage-test:
	$(call run,damage,RUN=damage,$(DAMAGE_CHECKS))

# the harness itself on a fake project: every way a case can end gets the
# verdict the rules give it (tests/damage_selftest.sh)
DAMAGE_CHECKS += damage_selftest
$(R)/damage_selftest.res: tests/damage_selftest.sh tests/damage.tcl tests/damage_cases.tcl
	$(call verdict,bash tests/damage_selftest.sh $(ROOT) $(B)/damage_selftest >$(B)/damage_selftest.log 2>&1,damage harness self-test: caught / other reason / not built / edit not applied / seed missing / off its value / twins / alone (a second check of the cell failing),$$(grep -m2 '^BAD' $(B)/damage_selftest.log | tr '\n' ' ') (build/damage_selftest.log))
