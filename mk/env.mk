# env.mk -- checks of the environment itself (include after mk/checks.mk:
# it uses $(R) and the verdict macro).
#
#   sealed        no tool run reads the user's rc files: oxb__inv_1's views and
#                 checks built in a scratch copy under a clean and a hostile
#                 HOME give the same bytes (tests/sealed.sh; ~25 s)
#   env_selftest  a missing kit, PDK=nokit, a tool missing from PATH or of
#                 another version stop make / tcl/versions.tcl by name
#                 (tests/env_selftest.sh; ~3 s)
#   versions      every tool and the kit at the versions of tcl/versions.tcl's
#                 table (run every time: a tool can change under an unchanged
#                 tree); its table goes to build/versions.md
#
# `make versions` writes reports/versions.md (committed).

ENV_CHECKS := sealed env_selftest versions

# everything the sealed run reads: the copy is made of every source, but the
# one cell's views and checks read these (the make files, the cell, the
# layout/extraction/LEF scripts, the benches, the checks and the committed
# Liberty that OpenSTA reads)
SEALED_CELL := oxb__inv_1
SEALED_IN := tests/sealed.sh Makefile .gitignore $(wildcard mk/*.mk) $(wildcard cells/$(SEALED_CELL)/*) \
             tcl/oxb_template.tcl $(wildcard tcl/magic/*.tcl) tcl/spice_sort.tcl tcl/lvs_ok.tcl \
             tcl/lef_pins.tcl tcl/sta_read.tcl tcl/sta_ok.tcl $(wildcard char/*.tcl) klayout/xor_kit.py \
             $(CORNERS:%=lib/oxbiasscan__%.lib) $(wildcard tests/cases/$(SEALED_CELL).vec) $(MAGICRC)
$(R)/sealed.res: $(SEALED_IN)
	@mkdir -p $(B)
	$(call verdict,bash tests/sealed.sh $(ROOT) $(B)/sealed >$(B)/sealed.log 2>&1,tools sealed: $(SEALED_CELL) under a clean and a hostile HOME (rc files in HOME and in the work dirs) gives identical results and no rc file is read,$$(grep -m3 '^BAD' $(B)/sealed.log | tr '\n' ' ') (build/sealed.log))

ENV_SELFTEST_IN := tests/env_selftest.sh tcl/versions.tcl Makefile $(wildcard mk/*.mk) \
                   $(wildcard $(TECH)/.config/nodeinfo.json)
$(R)/env_selftest.res: $(ENV_SELFTEST_IN)
	@mkdir -p $(B)
	$(call verdict,bash tests/env_selftest.sh $(ROOT) $(B)/env_selftest >$(B)/env_selftest.log 2>&1,environment self-test: no kit / PDK=nokit / a tool missing or of another version stops make and tcl/versions.tcl by name,$$(grep -m3 '^BAD' $(B)/env_selftest.log | tr '\n' ' ') (build/env_selftest.log))

$(R)/versions.res: tcl/versions.tcl oxb-env-always
	@mkdir -p $(B)
	$(call verdict,tclsh tcl/versions.tcl $(B)/versions.md >$(B)/versions.log 2>&1,tools and kit at the versions of tcl/versions.tcl,$$(grep '^versions: ' $(B)/versions.log | head -3 | tr '\n' ' ') (build/versions.log))

.PHONY: versions env-checks oxb-env-always
oxb-env-always: ;
versions:
	tclsh tcl/versions.tcl reports/versions.md
env-checks: $(ENV_CHECKS:%=$(R)/%.res)
