#!/usr/bin/env bash
# figures_selftest.sh -- tcl/figures.tcl on fake inputs in a scratch directory
# (never the real build/): the committed FIGURES.md, a scratch git repository
# with and without a tag, fake compare texts, .mag, kit LEF and stage times.
#   (a) a tag and an unmet figure: release.res FAIL, naming the tag
#   (b) no tag: release.res PASS
#   (c) a tag, every figure met and every item built: release.res PASS, "unmet: 0"
#   (d) an input missing, an input unparsable, an id with no proc: unmet
#       "missing: ..."
#   (e) each goal's operator at its edge: just past is unmet, just inside and
#       exactly at "<=" are met; both ways of measuring the CI time; a
#       worst-of figure whose worst item is not the first (named in the row)
#   (f) FIGURES.md with no row or no table, spec/ that cannot be parsed:
#       exit 2, release.res FAIL
#   (g) the committed FIGURES.md: figures whose bench is not built are
#       "not built" rows; the CI time on one core is an estimate, listed
#       whether or not it is within its goal
#   (h) items of spec/items.txt: a check with no result, a FAIL: a "not
#       built" row naming the check; N/A counts as built
# The scratch repository holds a copy of spec/ (its own input); the number of
# cores is set by running the script under taskset (nproc follows it), never
# by a variable the product reads.
# usage: bash figures_selftest.sh <root> <scratch dir> "<KIT_PAIRS>" "<KIT_SEQ_PAIRS>"
# Prints "ok ..." per case, "BAD ..." per failure; exit 1 on any BAD.
set -uo pipefail
root=$1; s=$2; pairs=$3; seqpairs=$4
fig="$root/tcl/figures.tcl"
rm -rf "$s" && mkdir -p "$s"
repo=$s/repo; b=$s/build; R=$b/results
bad=0
ok()  { echo "ok $*"; }
BAD() { echo "BAD $*"; bad=1; }

# scratch repository (its tags are what release.res reads) with a copy of spec/
git init -q "$repo" && git -C "$repo" -c user.name=t -c user.email=t@t commit -q --allow-empty -m scratch || { echo "BAD cannot make a scratch git repository"; exit 1; }
cp -r "$root/spec" "$repo/spec"
command -v taskset >/dev/null || { echo "BAD taskset (util-linux) is not installed"; exit 1; }
[ "$(taskset -c 0,1 nproc)" = 2 ] && [ "$(taskset -c 0 nproc)" = 1 ] || { echo "BAD nproc does not follow taskset"; exit 1; }

# fake kit: one LEF whose sdfxtp_1 is 5.00 x 5.44 um (27.2 um2)
export PDK_ROOT=$s/pdk PDK=sky130A
mkdir -p "$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lef"
printf 'MACRO sky130_fd_sc_hd__sdfxtp_1\n  CLASS CORE ;\n  SIZE 5.00 BY 5.44 ;\nEND sky130_fd_sc_hd__sdfxtp_1\n' \
  >"$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
unset OXB_CI_START

# FIGURES.md without the figures whose bench is not built (every other row
# can be met here); the committed one in (g)
md=$s/met.md
grep -v -e '^| standby_monotonic ' -e '^| sleep_vs_' "$root/FIGURES.md" >"$md"
# cores: 2 measures the CI time, 1 estimates it
cpus=0,1
run() { taskset -c $cpus tclsh "$fig" run "$repo" "$b" "$md" "$pairs" "$seqpairs" "$stages" >"$s/out.txt" 2>&1; }
stages="layout sim damage"
# every check of every item of the scratch spec/items.txt
itemchecks=$(printf 'source %s/tcl/spec.tcl\nspec::load %s/spec\ndict for {id it} [spec::items] { foreach c [dict get $it checks] { if {![string match fig:* $c]} { puts $c } } }\n' "$root" "$repo" | tclsh)
[ -n "$itemchecks" ] && ok "items: $(echo "$itemchecks" | wc -l) checks" || BAD "no item check read from spec/items.txt"

# the files the procs read, as make's FIGURE_INPUTS gets them
inputs=$(tclsh "$fig" inputs "$repo" "$b" "$md" "$pairs" "$seqpairs")
[ -n "$inputs" ] && ok "inputs mode lists $(echo "$inputs" | wc -l) files" || BAD "inputs mode lists no file"
flops=" $(for p in $seqpairs; do printf '%s ' "${p%%:*}"; done)"

# writers in the formats of char/compare_seq.tcl and char/compare.tcl
seqtxt() { # file rise fall standby0
  mkdir -p "$(dirname "$1")"
  printf 'cell x corner tt_025C_1v80\nhold SCE=0\nclkq load 0.005 pF: rise %s ns fall %s ns\nclkq load 0.05 pF: rise 9.9 ns fall 9.9 ns\nsetup D: rise 0.1 ns fall 0.1 ns\nenergy 100 MHz load 0.005 pF: toggling 80.00 fJ/cycle; not toggling 40.00 fJ/cycle (Q=0 40.00, Q=1 40.00)\noffset 0.0 V: I(VPWR) 0.25 pA  I(VNB) 0.0045 pA  I(VPB) 13 pA  standby %s pW\noffset 0.1 V: I(VPWR) 0.12 pA  I(VNB) 0.016 pA  I(VPB) 15 pA  standby 999 pW\nngspice 1.0 s\n' "$2" "$3" "$4" >"$1"
}
combtxt() { # file rise fall
  mkdir -p "$(dirname "$1")"
  printf 'cell x corner tt_025C_1v80\nload 0.005 pF: rise %s ns fall %s ns; energy/cycle 0.01 pJ; cin 0.002 pF\nload 0.2 pF: rise 9.9 ns fall 9.9 ns; energy/cycle 0.05 pJ; cin 0.002 pF\noffset 0.0 V: I(VPWR) 1 pA  I(VNB) 1 pA  I(VPB) 1 pA  standby 5 pW\n' "$2" "$3" >"$1"
}
# every figure met: ratios 1, area 27.2 / 27.2, CPU 600 s / 2 = 5 min
allmet() {
  rm -rf "$b" && mkdir -p "$R"
  for f in $inputs; do
    c=$(basename "$(dirname "$f")")
    case $f in
      *.mag) mkdir -p "$(dirname "$f")"; printf 'magic\ntech sky130A\nstring FIXED_BBOX 0 0 1000 1088\n' >"$f" ;;
      */liberty_*.log) mkdir -p "$(dirname "$f")"; printf 'ngspice: 50 s\n' >"$f" ;;
      *.txt) if [[ $flops == *" $c "* ]]; then seqtxt "$f" 0.4000 0.4000 20.00; else combtxt "$f" 0.1000 0.1000; fi ;;
      *) BAD "unexpected input $f" ;;
    esac
  done
  for st in $stages; do echo "wall 100 user 200 sys 100" >"$R/stage-$st.time"; done
  # the baseline run: twice this run's CPU (ratio 0.5), on 2 cores as (c) runs
  mkdir -p "$repo/tests/cases"
  { echo "# cores 2"; for st in $stages; do echo "stage $st 600"; done; } >"$repo/tests/cases/cost_baseline.txt"
  for c in $itemchecks; do echo "PASS $c" >"$R/$c.res"; done
}
res() { cat "$R/$1.res" 2>/dev/null; }
row() { grep "^| $1 |" "$R/figures.txt"; }   # figures.txt row of an id
met() { row "$1" | grep -q '| yes |$'; }
unmet() { row "$1" | grep -q '| no |$'; }
f1=${flops# }; f1=${f1%% *}                    # the first flop
c1=$(for f in $inputs; do c=$(basename "$(dirname "$f")"); [[ $f == *.oxb.txt && $flops != *" $c "* ]] && echo "$c"; done | head -1)
[ -n "$f1" ] && [ -n "$c1" ] || BAD "no flop or no drive cell among the inputs"
# their texts, ours and the kit's PEX, as the inputs name them
pick() { echo "$inputs" | grep "/compare/$1/.*\.$2\." | head -1; }
f1o=$(pick "$f1" oxb); f1k=$(pick "$f1" kpex); c1o=$(pick "$c1" oxb); c1k=$(pick "$c1" kpex)
[ -n "$f1o" ] && [ -n "$f1k" ] && [ -n "$c1o" ] && [ -n "$c1k" ] || BAD "no .oxb/.kpex text of $f1 or $c1 among the inputs"

# (c) a tag and every figure met
git -C "$repo" tag v0.0-selftest
allmet; run; rc=$?
[ $rc = 0 ] && grep -q '^unmet: 0 ' "$s/out.txt" && tail -1 "$s/out.txt" | grep -q '^unmet: 0 ' \
  && res release | grep -q '^PASS ' \
  && ! grep -q '| no |' "$R/figures.txt" \
  && ok "(c) tag, every figure met: $(res release)" || { BAD "(c) tag with every figure met"; cat "$s/out.txt"; }

# (a) a tag and one unmet figure (oxb__sdfxtp_1 area 35.03 / 27.2 = 1.29 x)
sed -i 's/FIXED_BBOX 0 0 1000 1088/FIXED_BBOX 0 0 1288 1088/' "$b/mag/oxb__sdfxtp_1.mag"
run; rc=$?
[ $rc = 0 ] && grep -q '^unmet: 1 (1 figures not met, 0 estimated, 0 items not built)' "$s/out.txt" && tail -1 "$s/out.txt" | grep -q '^| `oxb__sdfxtp_1` area (SPEC.md 9) | <= 1.25 x | 1.288 x ' \
  && res release | grep -q '^FAIL release: git tag(s) v0.0-selftest exist while the unmet list holds 1 row' \
  && ok "(a) tag and an unmet figure: $(res release)" || { BAD "(a) tag with an unmet figure"; cat "$s/out.txt"; res release; }

# (b) no tag, same unmet figure
git -C "$repo" tag -d v0.0-selftest >/dev/null
run; rc=$?
[ $rc = 0 ] && res release | grep -q '^PASS release: 0 git tag(s), 1 row(s) in the unmet list' \
  && ok "(b) no tag: $(res release)" || { BAD "(b) no tag"; res release; }

# (d) missing and unparsable inputs, an id with no proc
allmet; rm "$f1k"
run
unmet flop_clkq && row flop_clkq | grep -qF "missing: no build/${f1k#$b/}" \
  && unmet flop_standby \
  && grep -q "^| flop clock-to-Q.*(SPEC.md 9) | .*missing: " "$s/out.txt" \
  && ok "(d) missing input: $(row flop_clkq | cut -c1-140)" || { BAD "(d) missing input"; cat "$R/figures.txt"; }
allmet; sed -i 's/^load 0.005 pF: rise 0.1000/load 0.005 pF: rise x.y/' "$c1o"
run
unmet drive_delay && row drive_delay | grep -q 'missing: ' && met flop_clkq \
  && ok "(d) unparsable input: $(row drive_delay | cut -c1-140)" || { BAD "(d) unparsable input"; cat "$R/figures.txt"; }
allmet; sed -i 's/^load 0.005 pF/load 0.05 pF/' "$c1k"
run
unmet drive_delay && row drive_delay | grep -q 'not the light load' \
  && ok "(d) wrong first load: $(row drive_delay | cut -c1-140)" || { BAD "(d) first load not the light one"; cat "$R/figures.txt"; }
allmet; rm "$R/stage-sim.time"
run
unmet ci_time && row ci_time | grep -q 'missing: no build/results/stage-sim.time' \
  && ok "(d) missing stage time: $(row ci_time | cut -c1-140)" || { BAD "(d) missing stage time"; cat "$R/figures.txt"; }
allmet; cp "$md" "$s/extra.md"
printf '| no_such_figure | a figure nobody measures | <= 1 x | SPEC.md 9 | nothing |\n' >>"$s/extra.md"
printf 'figure.no_such_figure <= 1 x 9 a figure nobody measures\n' >>"$repo/spec/limits.txt"
md=$s/extra.md run; rc=$?
[ $rc = 0 ] && grep -q '^| a figure nobody measures (SPEC.md 9) | <= 1 x | missing: no measurement proc' "$s/out.txt" \
  && grep -q '^unmet: 1 ' "$s/out.txt" \
  && ok "(d) id with no proc: unmet, missing" || { BAD "(d) id with no proc"; cat "$s/out.txt"; }
cp "$root/spec/limits.txt" "$repo/spec/limits.txt"

# (e) edges of the goals
edge() { # what id expect(met|unmet)
  run; if $3 "$2"; then ok "(e) $1: $3 ($(row "$2" | awk -F'|' '{print $5}' | cut -c1-60))"; else BAD "(e) $1: not $3"; row "$2"; fi
}
allmet; seqtxt "$f1o" 0.4401 0.4000 20.00   # 1.1002x
edge "clock-to-Q 1.1002x vs <= 1.10" flop_clkq unmet
seqtxt "$f1o" 0.4000 0.4399 20.00           # 1.0998x
edge "clock-to-Q 1.0998x vs <= 1.10" flop_clkq met
seqtxt "$f1o" 0.4000 0.4000 20.01           # 1.0005x
edge "standby 1.0005x vs <= 1.00" flop_standby unmet
seqtxt "$f1o" 0.4000 0.4000 19.99
edge "standby 0.9995x vs <= 1.00" flop_standby met
combtxt "$c1o" 0.1001 0.1000                # 1.0005x
edge "drive delay 1.0005x vs <= 1.00" drive_delay unmet
combtxt "$c1o" 0.1001 0.0999                # 1.0000x
edge "drive delay exactly 1x vs <= 1.00" drive_delay met
sed -i 's/FIXED_BBOX 0 0 1000 1088/FIXED_BBOX 0 0 1251 1088/' "$b/mag/oxb__sdfxtp_1.mag"   # 1.251x
edge "area 1.251x vs <= 1.25" area_sdfxtp_1 unmet
sed -i 's/FIXED_BBOX 0 0 1251 1088/FIXED_BBOX 0 0 1249 1088/' "$b/mag/oxb__sdfxtp_1.mag"
edge "area 1.249x vs <= 1.25" area_sdfxtp_1 met
# CPU against the baseline: 900 CPU s of 3 stages over 1636.4 (0.55001) and
# over 1636.36 (0.54999); the flop sessions' median: all 60.01 s, all 60 s,
# then 9 short and 7 long sessions in either order (median short, max long)
allmet; printf '# cores 2\nstage all 1636.3\n' >"$repo/tests/cases/cost_baseline.txt"
edge "CPU ratio 0.55003x vs <= 0.55" ci_cpu_ratio unmet
printf '# cores 2\nstage all 1636.4\n' >"$repo/tests/cases/cost_baseline.txt"
edge "CPU ratio 0.54999x vs <= 0.55" ci_cpu_ratio met
printf '# cores 4\nstage all 9000\n' >"$repo/tests/cases/cost_baseline.txt"
run; row ci_cpu_ratio | grep -q 'estimate: another core count' && ok "(e) CPU ratio against a baseline of another core count: estimate" || { BAD "(e) CPU ratio, another core count: not an estimate"; row ci_cpu_ratio; }
# one core here and in the baseline: the same count, but only 2-core runs compare
printf '# cores 1\nstage all 1636.4\n' >"$repo/tests/cases/cost_baseline.txt"
cpus=0 run; row ci_cpu_ratio | grep -q 'estimate: only runs on 2 cores compare' && ok "(e) CPU ratio of two 1-core runs: estimate" || { BAD "(e) CPU ratio of two 1-core runs: not an estimate"; row ci_cpu_ratio; }
allmet; logs=$(echo "$inputs" | grep '/liberty_.*\.log$')
for f in $logs; do printf 'ngspice: 60.01 s\n' >"$f"; done
edge "flop sessions 60.01 s vs <= 60" char_flop_median unmet
for f in $logs; do printf 'ngspice: 60 s\n' >"$f"; done
edge "flop sessions exactly 60 s vs <= 60" char_flop_median met
k=0; for f in $logs; do k=$((k+1)); if [ $k -le 7 ]; then printf 'ngspice: 100 s\n' >"$f"; else printf 'ngspice: 10 s\n' >"$f"; fi; done
edge "flop sessions, 7 long first, 9 short: the median, not the longest" char_flop_median met
k=0; for f in $logs; do k=$((k+1)); if [ $k -le 9 ]; then printf 'ngspice: 10 s\n' >"$f"; else printf 'ngspice: 100 s\n' >"$f"; fi; done
edge "flop sessions, 9 short first, 7 long: the median, not the longest" char_flop_median met
k=0; for f in $logs; do k=$((k+1)); if [ $k -le 7 ]; then printf 'ngspice: 10 s\n' >"$f"; else printf 'ngspice: 100 s\n' >"$f"; fi; done
edge "flop sessions, 7 short first, 9 long: the median, not the shortest" char_flop_median unmet
# worst-of with the worst item not first: the last flop / drive cell past
# the goal, the first one worse than the rest but inside it; the row must
# give the last one's ratio and name it (the first one's would be met).
# Twins: the last one just inside (standby, drive delay: then an item at
# 1.000 x is the worst, so only the verdict is asked)
fN=${flops% }; fN=${fN##* }                    # the last flop
cN=$(for f in $inputs; do c=$(basename "$(dirname "$f")"); [[ $f == *.oxb.txt && $flops != *" $c "* ]] && echo "$c"; done | tail -1)
fNo=$(pick "$fN" oxb); cNo=$(pick "$cN" oxb)
[ -n "$fNo" ] && [ -n "$cNo" ] && [ "$fN" != "$f1" ] && [ "$cN" != "$c1" ] || BAD "no second flop or drive cell among the inputs"
worst() { # what id expect(met|unmet) name: the row's verdict, naming the worst item
  run; if $3 "$2" && row "$2" | grep -qF "$4"; then ok "(e) worst not first, $1: $3 ($(row "$2" | awk -F'|' '{print $5}' | cut -c1-80))"
  else BAD "(e) worst not first, $1: not $3 naming $4"; row "$2"; fi
}
allmet; seqtxt "$f1o" 0.4200 0.4000 20.00; seqtxt "$fNo" 0.4000 0.4401 20.00   # 1.05x first, 1.1002x last
worst "clock-to-Q: first 1.05x, last flop's fall 1.1002x vs <= 1.10" flop_clkq unmet "$fN fall: 0.4401 / 0.4000"
seqtxt "$fNo" 0.4000 0.4399 20.00
worst "clock-to-Q: first 1.05x, last flop's fall 1.0998x" flop_clkq met "$fN fall: 0.4399 / 0.4000"
allmet; seqtxt "$f1o" 0.4000 0.4000 19.99; seqtxt "$fNo" 0.4000 0.4000 20.01 # 0.9995x first, 1.0005x last
worst "standby: first 0.9995x, last flop 1.0005x vs <= 1.00" flop_standby unmet "$fN: 20.01 / 20.00"
seqtxt "$fNo" 0.4000 0.4000 19.995
worst "standby: first 0.9995x, last flop 0.99975x" flop_standby met ""
allmet; combtxt "$c1o" 0.1000 0.0999; combtxt "$cNo" 0.1001 0.1000           # 0.9995x first, 1.0005x last
worst "drive delay: first 0.9995x, last cell 1.0005x vs <= 1.00" drive_delay unmet "$cN: 0.1001 / 0.1000"
combtxt "$cNo" 0.1000 0.09995
worst "drive delay: first 0.9995x, last cell 0.99975x" drive_delay met ""
# damage stage: an estimate on one core (CPU / 2: 721 CPU s = 6.008 min, 719
# = 5.992 min), listed either way; its wall time on 2 cores
est() { # what id: the row says estimate, its verdict says estimate, the list holds it
  run; if row "$2" | grep -q 'estimate: CPU time / 2 (1 cores here; no bound' && row "$2" | grep -q '| estimate (' \
       && grep -q "^| .*estimate |\$" "$s/out.txt"; then ok "(g) $1: estimate, listed"; else BAD "(g) $1: not an estimate in the list"; row "$2"; cat "$s/out.txt"; fi
}
cpus=0
echo "wall 10 user 700 sys 21" >"$R/stage-damage.time"
est "damage stage CPU/2 6.008 min on one core" damage_time
row damage_time | grep -q 'estimate (over the goal' || BAD "(g) damage 6.008 min estimate not said over"
echo "wall 10 user 700 sys 19" >"$R/stage-damage.time"
est "damage stage CPU/2 5.992 min on one core" damage_time
row damage_time | grep -q 'estimate (within the goal' || BAD "(g) damage 5.992 min estimate not said within"
cpus=0,1
echo "wall 361 user 0 sys 0" >"$R/stage-damage.time"
edge "damage stage wall 361 s on 2 cores vs <= 6 min" damage_time unmet
row damage_time | grep -q 'wall time on 2 cores' || BAD "(e) damage time on 2 cores does not say wall time"
echo "wall 359 user 9000 sys 0" >"$R/stage-damage.time"
edge "damage stage wall 359 s on 2 cores vs <= 6 min" damage_time met
stages="layout sim" edge "a run with no damage stage" damage_time unmet
row damage_time | grep -q 'missing: stage damage is not one' || BAD "(d) a run with no damage stage is not missing"
# CI time: an estimate on one core (7201 CPU s = 60.008 min; 7199), the wall sum on 2 cores
cpus=0
echo "wall 0 user 0 sys 0" >"$R/stage-damage.time"
echo "wall 10 user 7000 sys 201" >"$R/stage-layout.time"; echo "wall 10 user 0 sys 0" >"$R/stage-sim.time"
est "CI time CPU/2 60.008 min on one core" ci_time
echo "wall 10 user 6999 sys 200" >"$R/stage-layout.time"
est "CI time CPU/2 59.992 min on one core" ci_time
cpus=0,1
echo "wall 3590 user 9000 sys 0" >"$R/stage-layout.time"; echo "wall 11 user 9000 sys 0" >"$R/stage-sim.time"
edge "CI time wall sum 3601 s on 2 cores vs <= 60 min" ci_time unmet
row ci_time | grep -q 'wall time on 2 cores, sum of 3 stages' || BAD "(e) CI time on 2 cores does not say wall time"
echo "wall 9 user 9000 sys 0" >"$R/stage-sim.time"
edge "CI time wall sum 3599 s on 2 cores vs <= 60 min" ci_time met
export OXB_CI_START=$(( $(date +%s) - 3700 ))
edge "CI time 2 cores, OXB_CI_START 3700 s ago" ci_time unmet
row ci_time | grep -q 'since .ci/run started' || BAD "(e) CI time with OXB_CI_START does not say so"
export OXB_CI_START=$(( $(date +%s) - 3000 ))
edge "CI time 2 cores, OXB_CI_START 3000 s ago" ci_time met
unset OXB_CI_START

# (g) the committed FIGURES.md: the figures whose bench is not built
allmet; md=$root/FIGURES.md run
for id in standby_monotonic sleep_vs_nominal sleep_vs_kit_sleep; do
  unmet $id && row $id | grep -q '| not built: ' && ok "(g) $id: not built" || { BAD "(g) $id is not a not-built row"; row $id; }
done
grep -q '^unmet: 3 (3 figures not met' "$s/out.txt" || { BAD "(g) the committed FIGURES.md does not list 3 rows"; cat "$s/out.txt"; }

# (h) items: no result, a FAIL, an N/A
i1=$(echo "$itemchecks" | head -1); i2=$(echo "$itemchecks" | sed -n 200p)
allmet; rm "$R/$i1.res"; echo "FAIL $i2: planted" >"$R/$i2.res"
run
n=$(grep -c '| built | not built: ' "$s/out.txt")
grep -q "| built | not built: $i1: no result" "$s/out.txt" && grep -q "| built | not built: $i2: FAIL $i2: planted" "$s/out.txt" \
  && grep -q '^unmet: 2 (0 figures not met, 0 estimated, 2 items not built)' "$s/out.txt" \
  && ok "(h) an item with a check with no result, one with a FAIL: $n not built rows" || { BAD "(h) items"; cat "$s/out.txt"; }
allmet; echo "N/A $i1: cannot fail" >"$R/$i1.res"; run
grep -q '^unmet: 0 ' "$s/out.txt" && ok "(h) an N/A check counts as built" || { BAD "(h) N/A"; cat "$s/out.txt"; }

# (f) FIGURES.md that cannot be parsed
head -n "$(grep -n '^|---' "$md" | cut -d: -f1)" "$md" >"$s/norow.md"
md=$s/norow.md run; rc=$?
[ $rc = 2 ] && res release | grep -q '^FAIL release: .* cannot be parsed' && [ ! -e "$R/figures.txt" ] \
  && ok "(f) table with no row: exit 2, $(res release | cut -c1-100)" || { BAD "(f) table with no row (exit $rc)"; cat "$s/out.txt"; }
printf '# nothing\n' >"$s/none.md"
md=$s/none.md run; rc=$?
[ $rc = 2 ] && ok "(f) no table: exit 2" || BAD "(f) no table (exit $rc)"
echo "broken line" >>"$repo/spec/items.txt"
md=$root/FIGURES.md run; rc=$?
[ $rc = 2 ] && res release | grep -q '^FAIL release: spec/ cannot be parsed' \
  && ok "(f) spec/items.txt unparsable: exit 2, $(res release | cut -c1-100)" || { BAD "(f) spec/ unparsable (exit $rc)"; cat "$s/out.txt"; }
cp "$root/spec/items.txt" "$repo/spec/items.txt"

[ $bad = 0 ] && echo "figures self-test: all cases ok" || echo "figures self-test: failed"
exit $bad
