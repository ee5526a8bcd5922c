#!/usr/bin/env bash
# run.sh -- run the stages of one make entry point (make, make test, make cell,
# make <view>-<cell>), one sub-make each, and print each stage's time.
#
#   mk/run.sh <results dir> <stages> <make> <make args...>
#
# Each stage is `<make> <args> stage-<name>`, logged to <dir>/stage-<name>.log,
# with its wall and CPU time in <dir>/stage-<name>.time ("wall W user U sys S").
# A stage runs in a process group of its own (setsid): a signal to make reaches
# only make's own children, so a tool started by a recipe (ngspice, magic)
# would run on after `kill <make>`.  Here TERM, INT and HUP are passed to the
# whole group of the running stage, and no later stage starts.
# A failed stage is listed in <dir>/stages.failed (tcl/summarize.tcl counts
# it); the exit status is non-zero only when a signal stopped the run.
set -u
dir=$1; stages=$2; shift 2
mkdir -p "$dir" && rm -f "$dir/stages.failed"
pid=
# TERM for every signal: Magic and ngspice take INT as "interrupt the command"
# and run on; a tool that still lives after 50 polls (~5 s) gets KILL
stop() {  # stop <signal> <exit status>
    if [ -n "$pid" ]; then
        kill -TERM -- -"$pid" 2>/dev/null
        for i in $(seq 50); do ps -o stat= -g "$pid" | grep -qv '^Z' || break; sleep 0.1; done
        kill -KILL -- -"$pid" 2>/dev/null; wait "$pid" 2>/dev/null
    fi
    echo "run stopped by SIG$1"; exit "$2"
}
trap 'stop TERM 143' TERM
trap 'stop INT 130' INT
trap 'stop HUP 129' HUP
# children's user and sys seconds from the builtin `times` (run in this
# shell: a subshell's children are not this shell's)
cpu() { tail -1 "$dir/.times" | awk '{ split($1, u, /[ms]/); split($2, s, /[ms]/); print u[1]*60+u[2], s[1]*60+s[2] }'; }
t0=$(date +%s)
for s in $stages; do
    t=$(date +%s)
    times >"$dir/.times"; read -r u0 s0 <<<"$(cpu)"
    setsid "$@" stage-"$s" >"$dir/stage-$s.log" 2>&1 </dev/null &
    pid=$!
    wait "$pid"; rc=$?; pid=
    times >"$dir/.times"; read -r u1 s1 <<<"$(cpu)"
    w=$(( $(date +%s) - t ))
    awk -v w=$w -v u=$u1 -v u0=$u0 -v s=$s1 -v s0=$s0 'BEGIN { printf "wall %d user %.1f sys %.1f\n", w, u-u0, s-s0 }' >"$dir/stage-$s.time"
    if [ $rc -eq 0 ]; then st=ok; else st="a step failed, see $dir/stage-$s.log"; echo "$s" >>"$dir/stages.failed"; fi
    echo "stage $s: $w s ($st)"
done
echo "stages total: $(( $(date +%s) - t0 )) s"
# the failing make lines, so a CI log shows where to look
grep -h '\*\*\*' $(for s in $stages; do echo "$dir/stage-$s.log"; done) 2>/dev/null | head -20
exit 0
