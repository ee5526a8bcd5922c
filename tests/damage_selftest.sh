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
# usage: bash damage_selftest.sh <root> <scratch dir>
# Prints "ok ..." per case, "BAD ..." per failure; exit 1 on any BAD.
set -uo pipefail
root=$1; s=$2
rm -rf "$s" && mkdir -p "$s/proj/tests/cases/damage" || exit 1
p=$s/proj
cp "$root/tests/damage.tcl" "$root/tests/damage_cases.tcl" "$p/tests/"
# the fake check: src.txt says what it gives (pass, fail, crash, nobuild)
cat >"$p/Makefile" <<'EOF'
R := $(CURDIR)/build/results
$(R)/chk.res: src.txt
	@mkdir -p $(R); case $$(cat src.txt) in \
	  pass) echo "PASS chk";; fail) echo "FAIL chk: rule x.1 broken (2)";; crash) echo "FAIL chk: tool exited with status 139";; \
	  *) exit 1;; esac >$@.tmp && mv $@.tmp $@
EOF
echo pass >"$p/src.txt"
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
EOF
git -C "$p" init -q || { echo "BAD cannot make a scratch git repository"; exit 1; }
bad=0
for g in g g2; do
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
# every case ran in a copy: the project's own source never changed
[ "$(cat "$p/src.txt")" = pass ] && echo "ok   the project's src.txt untouched" || { echo "BAD  src.txt changed"; bad=1; }
[ $bad = 0 ] && echo "damage harness self-test: all cases ok" || echo "damage harness self-test: failed"
exit $bad
