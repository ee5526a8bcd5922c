#!/usr/bin/env bash
# sta_selftest.sh -- the block's STA verdicts (tcl/sta_block_ok.tcl,
# tcl/sta_spec.tcl) give no PASS for a run that crashed, stopped early, timed
# nothing or was not read back.
# usage: bash tests/sta_selftest.sh <root> <build dir> <scratch dir> <corner>
#   (STA in the environment: the make rule's sealed OpenSTA command)
# Cases (each prints ok/BAD; exit 1 when any misbehaves), from this run's
# OpenSTA log of <corner> and its extraction log:
#   OpenSTA killed while it reads the netlist (a FIFO left half written, so
#   the point is fixed by data): FAIL; the whole log: PASS; the log without
#   its last line, with no exit status, with exit status 139, with no
#   endpoint timed, with a driver the SPEF did not annotate, with a setup
#   slack below zero but no violation counted: FAIL.  tcl/sta_spec.tcl: the
#   logs of this run: PASS; no log, a log whose written SDC is gone, a log
#   without its Liberty line: FAIL; no log and no corner: FAIL (nothing
#   compared).
set -u
root=$1; b=$2; dir=$3; corner=$4
rm -rf "$dir" && mkdir -p "$dir" || exit 1
bad=0
ok()  { echo "ok   $*"; }
no()  { echo "BAD  $*"; bad=1; }
expect() {  # expect <0|1> <what> <command...>: exit status 0 or non-zero
    local want=$1 what=$2; shift 2
    "$@" >"$dir/last.out" 2>&1; local rc=$?
    local why; why=$(cat "$dir/out.txt" 2>/dev/null | sed -n 2p)
    if { [ "$want" = 0 ] && [ $rc -eq 0 ]; } || { [ "$want" = 1 ] && [ $rc -ne 0 ]; }; then
        ok "$what: ${why:-passed}"
    else no "$what: exit $rc, want $([ "$want" = 0 ] && echo 0 || echo non-zero): $why $(tail -1 "$dir/last.out")"; fi
}
log=$b/pnr/sta/$corner.log; rcx=$b/pnr/rcx/$corner.log
[ -f "$log" ] && [ -f "$rcx" ] || { no "no OpenSTA or extraction log of $corner in $b/pnr"; exit 1; }
judge() { rm -f "$dir/out.txt"; tclsh "$root/tcl/sta_block_ok.tcl" "$corner" "$1" "$2" "$rcx" "$dir/out.txt"; }

# ---- OpenSTA killed part-way: a scratch build whose netlist is a FIFO
s=$dir/build; mkdir -p "$s/pnr/rcx" "$s/lib"
ln -s "$b/lef" "$s/lef"
ln -s "$b/lib/oxbiasscan__$corner.lib" "$s/lib/"
ln -s "$b/pnr/rcx/$corner.spef" "$s/pnr/rcx/"
mkfifo "$s/pnr/oxb_block.sta.v"
OXB_ROOT=$root OXB_BUILD=$s OXB_CORNER=$corner $STA "$root/pnr/scripts/sta.tcl" >"$dir/killed.log" 2>&1 & kp=$!
# the writer's open returns once OpenSTA has opened the netlist; it holds the
# FIFO open, so OpenSTA cannot reach its end, and kills it.  Should OpenSTA
# stop before it opens the netlist, the writer is stopped instead.
( exec 3>"$s/pnr/oxb_block.sta.v"
  head -c $(( $(wc -c <"$b/pnr/oxb_block.sta.v") / 2 )) "$b/pnr/oxb_block.sta.v" >&3 2>/dev/null
  kill -KILL $kp 2>/dev/null ) & wp=$!
st=0; wait $kp || st=$?
kill -KILL $wp 2>/dev/null; wait $wp 2>/dev/null
echo $st >"$dir/killed.rc"
if grep -q '^sta done' "$dir/killed.log"; then no "OpenSTA finished half a netlist: case not run"
else expect 1 "OpenSTA killed while reading half its netlist (exit $st)" judge "$dir/killed.log" "$dir/killed.rc"; fi

# ---- this run's log, whole and damaged by hand
echo 0 >"$dir/zero.rc"; echo 139 >"$dir/segv.rc"
expect 0 "the whole log of $corner" judge "$log" "$dir/zero.rc"
grep -v '^sta done$' "$log" >"$dir/cut.log"
expect 1 "the log without 'sta done'" judge "$dir/cut.log" "$dir/zero.rc"
expect 1 "no exit status" judge "$log" "$dir/none.rc"
expect 1 "exit status 139" judge "$log" "$dir/segv.rc"
sed 's/^sta endpoints .*/sta endpoints 0 constrained 0/' "$log" >"$dir/none.log"
expect 1 "no endpoint timed" judge "$dir/none.log" "$dir/zero.rc"
sed 's/^sta annotation unannotated 0 /sta annotation unannotated 1 /' "$log" >"$dir/unann.log"
expect 1 "a driver not annotated" judge "$dir/unann.log" "$dir/zero.rc"
sed 's/^sta worst setup \S* /sta worst setup -0.100000 /' "$log" >"$dir/disagree.log"
expect 1 "negative setup slack, no setup violation counted" judge "$dir/disagree.log" "$dir/zero.rc"

# ---- the spec test on this run's logs, and on logs it cannot read back
spec() { rm -f "$dir/out.txt"; tclsh "$root/tcl/sta_spec.tcl" "$dir/out.txt" "$@"; }
logs=$(ls "$b"/pnr/sta/*_*.log); rcxs=$(ls "$b"/pnr/rcx/*.log)
# shellcheck disable=SC2086
expect 0 "the spec test on this run's logs" spec $logs -- $rcxs
mkdir -p "$dir/spec"
for f in $logs; do cp "$f" "$dir/spec/"; done
# shellcheck disable=SC2086
expect 1 "a corner's log missing" spec "$dir/spec/$corner.log" -- $rcxs
sed "s|^sta sdc_written .*|sta sdc_written $dir/spec/gone.sdc|" "$log" >"$dir/spec/$corner.log"
# shellcheck disable=SC2086
expect 1 "the written SDC gone" spec $(ls "$dir"/spec/*.log) -- $rcxs
grep -v '^sta liberty ' "$log" >"$dir/spec/$corner.log"
# shellcheck disable=SC2086
expect 1 "no Liberty line" spec $(ls "$dir"/spec/*.log) -- $rcxs
expect 1 "no log at all" spec --
exit $bad
