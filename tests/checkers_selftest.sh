#!/usr/bin/env bash
# checkers_selftest.sh -- the verdict scripts give no stale, partial or vacuous PASS.
# usage: bash tests/checkers_selftest.sh <root> <scratch dir> <a context GDS> <its top cell>
#   (KLAYOUT, MR_DECK and FEOL_DECK in the environment: the make rule's)
# Cases (each prints ok/BAD; exit 1 when any misbehaves):
#   KLayout killed part-way through the FEOL deck on a real context (its input a
#   FIFO left half written): FAIL;
#   sky130A_mr.drc run to its end: PASS; a report cut short, one missing a rule
#   category, a non-zero exit status, no exit status: FAIL (tcl/lyrdb_count.tcl);
#   an expected check with no result, an empty expected list, a failed stage:
#   the summary fails; an N/A result is not counted as passed (tcl/summarize.tcl);
#   an empty view compared with itself: FAIL (tcl/viewcmp.tcl).
set -u
root=$1; dir=$2; gds=$3; top=$4
rm -rf "$dir" && mkdir -p "$dir" || exit 1
bad=0
ok()  { echo "ok   $*"; }
no()  { echo "BAD  $*"; bad=1; }
expect() {  # expect <0|1> <what> <command...>: exit status 0 or non-zero
    local want=$1 what=$2; shift 2
    "$@" >"$dir/last.out" 2>&1; local rc=$?
    if { [ "$want" = 0 ] && [ $rc -eq 0 ]; } || { [ "$want" = 1 ] && [ $rc -ne 0 ]; }; then
        ok "$what: $(tail -1 "$dir/last.out")"
    else no "$what: exit $rc, want $([ "$want" = 0 ] && echo 0 || echo non-zero): $(tail -1 "$dir/last.out")"; fi
}
count() { tclsh "$root/tcl/lyrdb_count.tcl" "$@"; }
# ---- KLayout: a whole run, then one killed part-way
run_mr() {  # run_mr <report>; the rule's own command (mk/checks.mk klayout_run)
    local r=$1; rm -f "$r" "$r.rc"; st=0
    $KLAYOUT -r "$MR_DECK" -rd input="$gds" -rd report="$r" -rd topcell="$top" -rd feol=true -rd beol=true -rd thr=1 \
        >"$r.log" 2>&1 || st=$?; echo $st >"$r.rc"
}
run_mr "$dir/whole.lyrdb"
expect 0 "KLayout mr deck run to its end" count "$dir/whole.lyrdb" mr
# the FEOL deck killed part-way, at a point fixed by data, not by time: its
# input is a FIFO holding the first half of the context, kept open, so
# KLayout is still reading the layout (it cannot finish) when SIGKILL comes
# (KLayout's Ruby may take a TERM as an exception and run on)
r=$dir/killed.lyrdb; rm -f "$r" "$r.rc" "$dir/half.gds"
mkfifo "$dir/half.gds"
$KLAYOUT -r "$FEOL_DECK" -rd input="$dir/half.gds" -rd report="$r" >"$r.log" 2>&1 & kp=$!
exec 3>"$dir/half.gds"      # returns once KLayout has opened its input
head -c $(( $(wc -c <"$gds") / 2 )) "$gds" >&3 2>/dev/null
kill -KILL $kp 2>/dev/null; st=0; wait $kp || st=$?; exec 3>&-
echo $st >"$r.rc"
if grep -q 'Total elapsed' "$r.log"; then no "KLayout finished a half layout: case not run"
else expect 1 "KLayout killed while reading half its input (exit $st)" count "$r" feol; fi
# ---- reports damaged by hand from the whole one
w=$dir/whole.lyrdb
head -c $(( $(wc -c <"$w") / 2 )) "$w" >"$dir/cut.lyrdb"; echo 0 >"$dir/cut.lyrdb.rc"
expect 1 "report cut in half" count "$dir/cut.lyrdb" mr
awk 'BEGIN{n=0} /<category>/ && n==0 {n=1; skip=1} skip && /<\/category>/ {skip=0; next} !skip' "$w" >"$dir/short.lyrdb"
echo 0 >"$dir/short.lyrdb.rc"
expect 1 "report one rule category short" count "$dir/short.lyrdb" mr
cp "$w" "$dir/rc1.lyrdb"; echo 1 >"$dir/rc1.lyrdb.rc"
expect 1 "whole report, KLayout exit status 1" count "$dir/rc1.lyrdb" mr
cp "$w" "$dir/norc.lyrdb"
expect 1 "whole report, no exit status" count "$dir/norc.lyrdb" mr
expect 1 "whole report checked against the other deck's rule count" count "$w" feol
# ---- summarize
s=$dir/sum; mkdir -p "$s"
printf 'a\nb\n' >"$s/exp.txt"; echo "PASS a" >"$s/a.res"; echo "PASS b" >"$s/b.res"
expect 0 "two expected checks, both PASS" tclsh "$root/tcl/summarize.tcl" "$s" "$s/exp.txt"
rm "$s/b.res"
expect 1 "an expected check with no result" tclsh "$root/tcl/summarize.tcl" "$s" "$s/exp.txt"
echo "N/A b: cannot fail" >"$s/b.res"
expect 0 "an N/A result" tclsh "$root/tcl/summarize.tcl" "$s" "$s/exp.txt"
grep -qx "1 passed, 0 failed" "$dir/last.out" && ok "N/A not counted as passed" || { no "N/A counted: $(tail -1 "$dir/last.out")"; }
: >"$s/empty.txt"
expect 1 "an empty list of checks" tclsh "$root/tcl/summarize.tcl" "$s" "$s/empty.txt"
echo views >"$s/stages.failed"
expect 1 "all checks PASS but a stage failed" tclsh "$root/tcl/summarize.tcl" "$s" "$s/exp.txt"
rm "$s/stages.failed"; : >"$s/a.res"
expect 1 "an empty result file" tclsh "$root/tcl/summarize.tcl" "$s" "$s/exp.txt"
# ---- viewcmp
: >"$dir/empty.lef"
expect 1 "empty view compared with itself" tclsh "$root/tcl/viewcmp.tcl" "$dir/empty.lef" "$dir/empty.lef"
expect 1 "a committed view that is missing" tclsh "$root/tcl/viewcmp.tcl" "$w" "$dir/none.lef"
echo "checkers self-test: $([ $bad = 0 ] && echo all cases behave || echo SOME CASES MISBEHAVE)"
exit $bad
