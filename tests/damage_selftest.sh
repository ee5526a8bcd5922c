#!/usr/bin/env bash
# damage_selftest.sh -- the damage harness (tests/damage.tcl) on a fake
# project in a scratch folder: one check (chk) whose verdict a source file
# sets, so every way a case can end is forced and the harness's verdict on it
# compared with the rule (tests/damage_cases.tcl):
#   a past case caught for its reason: PASS; caught for another reason (a
#   crashed tool): FAIL; a copy that does not build, an edit that does not
#   apply, a seed that is missing, a measured value away from where the case
#   sits: FAIL (harness error); not caught: FAIL; a just-inside twin that
#   passes: PASS, that fails: FAIL; an edit restored between cases.
#   The "alone" term: a cell c1 with two checks (c1.chk, c1.chk2, `make
#   cell-checks`); a case caught by c1.chk with c1.chk2 passing: PASS, naming
#   the count; with c1.chk2 failing too: FAIL (not alone); the group given
#   this run's build of c1 reruns c1.chk2 only when the edit reaches it.
# usage: bash damage_selftest.sh <root> <scratch dir>
# Prints "ok ..." per case, "BAD ..." per failure; exit 1 on any BAD.
set -uo pipefail
root=$1; s=$2
rm -rf "$s" && mkdir -p "$s/proj/tests/cases/damage" || exit 1
p=$s/proj
cp "$root/tests/damage.tcl" "$root/tests/damage_cases.tcl" "$p/tests/"
# the fake check: src.txt says what it gives (pass, fail, crash, nobuild);
# cell c1's checks: c1.chk as chk, c1.chk2 from src2.txt (each run of it
# counted in build/log/c1.chk2.runs)
cat >"$p/Makefile" <<'EOF'
R := $(CURDIR)/build/results
verdict = case $$(cat $(1)) in \
	  pass) echo "PASS $(2)";; fail) echo "FAIL $(2): rule x.1 broken (2)";; crash) echo "FAIL $(2): tool exited with status 139";; \
	  *) exit 1;; esac >$@.tmp && mv $@.tmp $@
$(R)/chk.res $(R)/c1.chk.res: src.txt
	@mkdir -p $(R); $(call verdict,src.txt,chk)
$(R)/c1.chk2.res: src2.txt
	@mkdir -p $(R) build/log; echo ran >>build/log/c1.chk2.runs; $(call verdict,src2.txt,chk2)
.PHONY: cell-checks
cell-checks:
	@echo chk chk2
EOF
echo pass >"$p/src.txt"; echo pass >"$p/src2.txt"; echo build/ >"$p/.gitignore"
cat >"$p/tests/cases/damage/fake.tcl" <<'EOF'
damage::group g { what "fake" }
set c {group g gate fake kind k limit l value v}
damage::case caught         [dict merge $c {side past   edit {damage::replace src.txt pass fail}    expect {chk {x\.1 broken}}}]
damage::case other_reason   [dict merge $c {side past   edit {damage::replace src.txt pass crash}   expect {chk {x\.1 broken}}}]
damage::case not_caught     [dict merge $c {side past   edit {}                                     expect {chk {x\.1 broken}}}]
damage::case no_build       [dict merge $c {side past   edit {damage::replace src.txt pass nobuild} expect {chk {.}}}]
damage::case no_edit        [dict merge $c {side past   edit {damage::replace src.txt absent fail}  expect {chk {.}}}]
damage::case inside_passes  [dict merge $c {side inside edit {}                                     expect {chk {}}}]
damage::case inside_fails   [dict merge $c {side inside edit {damage::replace src.txt pass fail}    expect {chk {}}}]
damage::case measured_far   [dict merge $c {side past   edit {damage::replace src.txt pass fail}    expect {chk {x\.1}} measure {build/results/chk.res {broken \((\d+)\)}} near {5 1}}]
damage::case measured_near  [dict merge $c {side past   edit {damage::replace src.txt pass fail}    expect {chk {x\.1}} measure {build/results/chk.res {broken \((\d+)\)}} near {2 0.5}}]
damage::group g2 { what "a seed that was never built" seed {build/never.txt} }
damage::case seed_missing   [dict merge $c {group g2 side past edit {damage::replace src.txt pass fail} expect {chk {x\.1}}}]
damage::group g3 { what "alone, with this run's build of c1" build {c1} }
set a [dict merge $c {group g3 alone c1}]
damage::case alone_inside   [dict merge $a {side inside edit {}                                  expect {c1.chk {}}}]
damage::case alone_caught   [dict merge $a {side past   edit {damage::replace src.txt pass fail} expect {c1.chk {x\.1 broken}}}]
damage::case alone_not      [dict merge $a {side past   edit {damage::replace src.txt pass fail; damage::replace src2.txt pass fail} expect {c1.chk {x\.1 broken}}}]
damage::group g4 { what "alone, the build of a cell never built" build {c9} }
damage::case alone_no_build [dict merge $c {group g4 side past alone c9 edit {damage::replace src.txt pass fail} expect {chk {x\.1}}}]
EOF
git -C "$p" init -q || { echo "BAD cannot make a scratch git repository"; exit 1; }
# this run's build of c1: both checks made once in the project
make -s -C "$p" "$p/build/results/c1.chk.res" "$p/build/results/c1.chk2.res" >/dev/null || { echo "BAD the fake project does not build"; exit 1; }
bad=0
for g in g g2 g3 g4; do
    tclsh "$p/tests/damage.tcl" "$p" $g "$p/build/damage/$g" "$p/build/results" >"$s/$g.out" 2>&1 \
      || { echo "BAD harness exited non-zero on group $g"; cat "$s/$g.out"; bad=1; }
done
want() {  # want <case> <PASS|FAIL> <text in the result line>
    local r; r=$(cat "$p/build/results/damage_$1.res" 2>/dev/null || echo "no result")
    if [[ $r == "$2 "* && $r == *"$3"* ]]; then echo "ok   $1: $2 (${r:0:150})"; else echo "BAD  $1: want $2 with '$3', got: $r"; bad=1; fi
}
want caught        PASS "caught by chk for its reason"
want other_reason  FAIL "not for its reason"
want not_caught    FAIL "NOT caught by chk"
want no_build      FAIL "harness error: chk left no result"
want no_edit       FAIL "harness error: the edit did not apply"
want inside_passes PASS "chk passed"
want inside_fails  FAIL "the just-inside twin fails chk"
want measured_far  FAIL "harness error: measured 2, the case should sit within 1 of 5"
want measured_near PASS "measured 2"
want seed_missing  FAIL "harness error: seed build/never.txt is not built"
want alone_inside  PASS "alone: 1 other checks passed"
want alone_caught  PASS "alone: 1 other checks passed"
want alone_not     FAIL "BAD: not alone: c1.chk2 gave: FAIL chk2"
want alone_no_build FAIL "harness error: the build of c9"
# the copy took this run's build of c1: c1.chk2 ran there only for alone_not
# (the project's run, copied, is the first line)
runs=$(wc -l <"$p/build/damage/g3/build/log/c1.chk2.runs" 2>/dev/null || echo 0)
[ "$runs" = 2 ] && echo "ok   c1.chk2 rerun in the copy only when its source was edited (runs: $runs)" \
  || { echo "BAD  c1.chk2 ran $runs times in the copy's log, want 2 (1 copied + alone_not)"; bad=1; }
# every case ran in a copy: the project's own source never changed
[ "$(cat "$p/src.txt")" = pass ] && echo "ok   the project's src.txt untouched" || { echo "BAD  src.txt changed"; bad=1; }
[ $bad = 0 ] && echo "damage harness self-test: all cases ok" || echo "damage harness self-test: failed"
exit $bad
