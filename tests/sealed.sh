#!/usr/bin/env bash
# sealed.sh -- no tool run of the flow reads the user's rc files.
# usage: bash tests/sealed.sh <root> <scratch dir>      (PDK_ROOT, PDK exported)
#
# Copies the project's sources (git ls-files, tracked and untracked, no build/)
# into <scratch>/src and builds one cell's views and checks there through the
# real make rules, twice at the same path:
#   clean:   HOME is an empty directory;
#   hostile: HOME holds .spiceinit, .magicrc, .netgenrc, .sta, .bashrc,
#            ~/.klayout autorun macros and a Python user-site .pth, and the
#            copy holds .spiceinit / spice.rc / .magicrc / .netgenrc in its
#            root (the tools' working directory) and .spiceinit in the
#            directories where the benches write their decks.
# Every hostile file prints a HOSTILE_* marker when read; most also change
# results (gmin, ngbehavior, Magic snap and ext2spice scale).
# Passes when (1) each hostile file that a tool reads without the project's
# flags is shown live (an unsealed run prints its marker), (2) every compared
# output is byte-identical between the two runs, (3) no HOSTILE marker appears
# in any log or output of the hostile run.  One line per item, then a final line.
set -uo pipefail
root=$(cd "$1" && pwd); dir=$2
cell=oxb__inv_1; corner=tt_025C_1v80
: "${PDK_ROOT:?PDK_ROOT is not set}" "${PDK:=sky130A}"; export PDK_ROOT PDK

rm -rf "$dir" && mkdir -p "$dir" && dir=$(cd "$dir" && pwd)
src=$dir/src; probe=$dir/probe
mkdir -p "$src" "$probe" "$dir/home.clean" "$dir/home.hostile"
(cd "$root" && git ls-files -co --exclude-standard -z | tar --null -T - -cf -) | tar -C "$src" -xf - \
  || { echo "FAIL: cannot copy the sources of $root"; exit 1; }

bad=0
ok()  { echo "ok   $*"; }
no()  { echo "BAD  $*"; bad=1; }

# the targets: layout, extraction, LEF, Liberty group and function bench at tt
# (Magic, tclsh, ngspice, Icarus), LVS (netgen), LEF pins, kit XOR (KLayout),
# OpenSTA reading the committed Liberty
B=$src/build
RES="$cell.sim_$corner $cell.lvs $cell.lef_pins $cell.xor_kit sta_read"
TARGETS="$B/lef/$cell.lef $B/char/$cell/$corner.lib"
for r in $RES; do TARGETS="$TARGETS $B/results/$r.res"; done
# compared outputs (besides the .res lines); the .mag without its `timestamp`
# line (Magic writes the wall-clock time there)
OUTS="char/$cell/$corner.lib sim/$cell/func_$corner.txt ext/$cell/lvs.spice ext/$cell/c.spice
      ext/$cell/pex.spice lef/$cell.lef xor/$cell.txt sta/read.log
      char/$cell/char_$corner.spice sim/$cell/func_$corner.spice"

# the child make gets the parent's job slots (make 4.4 fifo jobserver) but
# none of its variables (CORNER=... on the parent's command line would drop tt;
# make exports command-line variables such as RUN=all to the environment too)
mflags=""
for w in ${MAKEFLAGS-}; do
  case $w in --) break ;; -j*|--jobserver-auth=*) mflags="$mflags $w" ;; esac
done
[ -n "$mflags" ] || mflags=-j2
echo "     builds: make$mflags in $src"

build() {  # build <mode>: the targets in $src with HOME=$dir/home.<mode>
  local t0=$(date +%s) rc=0
  env -u CELL -u CORNER -u RUN -u VIEW -u MAKEOVERRIDES -u MAKELEVEL -u MFLAGS MAKEFLAGS="$mflags" HOME="$dir/home.$1" \
    make -C "$src" --no-print-directory -k $TARGETS >"$dir/$1.make.log" 2>&1 || rc=$?
  echo "     $1 build: $(( $(date +%s) - t0 )) s (make exit $rc, log $dir/$1.make.log)"
}

# ---------------------------------------------------------------- clean run
build clean
mkdir -p "$dir/clean"
for r in $RES; do cp "$B/results/$r.res" "$dir/clean/$r.res" 2>/dev/null; done
for o in $OUTS; do mkdir -p "$dir/clean/$(dirname "$o")"; cp "$B/$o" "$dir/clean/$o" 2>/dev/null; done
grep -v '^timestamp ' "$B/mag/$cell.mag" >"$dir/clean/mag.notime" 2>/dev/null
rm -rf "$B"

# ---------------------------------------------------------------- hostile files
H=$dir/home.hostile
cat >"$H/.spiceinit" <<'EOF'
echo HOSTILE_SPICEINIT_HOME
option gmin=1e-9
set ngbehavior=hs
EOF
spiceinit() { printf 'echo HOSTILE_SPICEINIT_%s\noption gmin=1e-9 reltol=1e-2\nset ngbehavior=hs\n' "$2" >"$1"; }
spiceinit "$src/.spiceinit" CWD
printf 'echo HOSTILE_SPICERC_CWD\noption gmin=1e-9\n' >"$src/spice.rc"
mkdir -p "$B/sim/$cell" "$B/char/$cell"
spiceinit "$B/sim/$cell/.spiceinit" SIMDIR
spiceinit "$B/char/$cell/.spiceinit" CHARDIR
magicrc() { printf 'puts stderr HOSTILE_MAGICRC_%s\ncatch {snap internal}\ncatch {ext2spice scale on}\ncatch {drc off}\n' "$2" >"$1"; }
magicrc "$H/.magicrc" HOME
magicrc "$src/.magicrc" CWD
echo 'puts stderr HOSTILE_NETGENRC_HOME' >"$H/.netgenrc"
echo 'puts stderr HOSTILE_NETGENRC_CWD' >"$src/.netgenrc"
printf 'puts stderr HOSTILE_STA_HOME\nset_cmd_units -time ps\n' >"$H/.sta"
echo 'echo HOSTILE_BASHRC_HOME >&2' >"$H/.bashrc"
mkdir -p "$H/.klayout/pymacros" "$H/.local/lib"
cat >"$H/.klayout/pymacros/hostile.lym" <<'EOF'
<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <category>pymacros</category>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <interpreter>python</interpreter>
 <text>import sys
sys.stderr.write("HOSTILE_KLAYOUT_AUTORUN\n")
</text>
</klayout-macro>
EOF
# the user site of KLayout's own Python version
printf 'import sys\nprint("%%d.%%d" %% sys.version_info[:2])\n' >"$probe/pyver.py"
pyver=$(env -u KLAYOUT_HOME -u KLAYOUT_PATH HOME="$dir/home.clean" klayout -b -r "$probe/pyver.py" 2>/dev/null | tail -1)
site=$H/.local/lib/python$pyver/site-packages
mkdir -p "$site"
echo 'import sys; sys.stderr.write("HOSTILE_PYTHON_USER_SITE\n")' >"$site/oxb_hostile.py"
echo 'import oxb_hostile' >"$site/oxb_hostile.pth"

# ---------------------------------------------------------------- live?
# each hostile file is read by its tool when the project's flags are left out
printf 'probe\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n' >"$probe/p.sp"
cp "$probe/p.sp" "$B/sim/$cell/probe_live.sp"; cp "$probe/p.sp" "$B/char/$cell/probe_live.sp"
live() {  # live <what> <marker> <command...>: the command's output shows the marker
  local what=$1 m=$2; shift 2
  local out; out=$("$@" </dev/null 2>&1)   # (no grep -q in a pipe: pipefail and SIGPIPE)
  if grep -q "$m" <<<"$out"; then ok "live: $what (an unsealed run prints $m)"
  else no "live: $what: $m not printed by an unsealed run; the test proves nothing for it"; fi
}
live "~/.spiceinit"      HOSTILE_SPICEINIT_HOME  env HOME="$H" bash -c "cd $probe && ngspice -b p.sp"
live "./.spiceinit"      HOSTILE_SPICEINIT_CWD   env HOME="$H" bash -c "cd $src && ngspice -b $probe/p.sp"
live "build/sim/$cell/.spiceinit"  HOSTILE_SPICEINIT_SIMDIR  env HOME="$H" bash -c "cd $src && ngspice -b $B/sim/$cell/probe_live.sp"
live "build/char/$cell/.spiceinit" HOSTILE_SPICEINIT_CHARDIR env HOME="$H" bash -c "cd $src && ngspice -b $B/char/$cell/probe_live.sp"
mv "$src/.spiceinit" "$src/.spiceinit.off"
live "./spice.rc"        HOSTILE_SPICERC_CWD     env HOME="$H" bash -c "cd $src && ngspice -b $probe/p.sp"
mv "$src/.spiceinit.off" "$src/.spiceinit"
rm -f "$B/sim/$cell/probe_live.sp" "$B/char/$cell/probe_live.sp"
echo 'quit -noprompt' >"$probe/q.tcl"
live "~/.magicrc"        HOSTILE_MAGICRC_HOME    env HOME="$H" bash -c "cd $src && magic -dnull -noconsole $probe/q.tcl"
live "./.magicrc"        HOSTILE_MAGICRC_CWD     env HOME="$H" bash -c "cd $src && magic -dnull -noconsole $probe/q.tcl"
echo 'exit' >"$probe/e.tcl"
live "~/.sta"            HOSTILE_STA_HOME        env HOME="$H" bash -c "cd $src && sta -no_splash -exit $probe/e.tcl"
echo 'print("probe")' >"$probe/k.py"
live "~/.klayout autorun macro" HOSTILE_KLAYOUT_AUTORUN env -u KLAYOUT_HOME -u KLAYOUT_PATH HOME="$H" bash -c "cd $src && klayout -zz -r $probe/k.py"
live "Python user site .pth (klayout -b)" HOSTILE_PYTHON_USER_SITE env -u KLAYOUT_HOME -u KLAYOUT_PATH HOME="$H" bash -c "cd $src && klayout -b -r $probe/k.py"
live "~/.bashrc (interactive bash)" HOSTILE_BASHRC_HOME env HOME="$H" bash -ic true
# netgen: no rc file is read even without flags (tried .netgenrc, .tclshrc,
# .wishrc in HOME and the working directory); the files stay, as a tripwire
if grep -q HOSTILE_NETGENRC <<<"$(env HOME="$H" bash -c "cd $src && netgen -batch quit" </dev/null 2>&1)"; then
  no "netgen reads .netgenrc: mk/setup.mk's NETGEN needs a seal"
else echo "note netgen -batch reads no .netgenrc even unsealed (tripwire files stay in place)"; fi

# ---------------------------------------------------------------- hostile run
build hostile
for r in $RES; do
  a=$(cat "$dir/clean/$r.res" 2>/dev/null); b=$(cat "$B/results/$r.res" 2>/dev/null)
  if [ -z "$a" ] || [ -z "$b" ]; then no "result $r: missing (clean '${a:-none}', hostile '${b:-none}')"
  elif [ "$a" == "$b" ]; then ok "result $r identical: $a"
  else no "result $r differs: clean '$a', hostile '$b'"; fi
done
for o in $OUTS; do
  if [ ! -s "$dir/clean/$o" ] || [ ! -s "$B/$o" ]; then no "build/$o: missing or empty in a run"
  elif cmp -s "$dir/clean/$o" "$B/$o"; then ok "build/$o identical ($(wc -c <"$B/$o") bytes)"
  else no "build/$o differs: $(cmp "$dir/clean/$o" "$B/$o" | head -1)"; fi
done
if [ -s "$dir/clean/mag.notime" ] && grep -v '^timestamp ' "$B/mag/$cell.mag" | cmp -s "$dir/clean/mag.notime" -; then
  ok "build/mag/$cell.mag identical but for its timestamp line"
else no "build/mag/$cell.mag differs (or is missing)"; fi

# no marker anywhere in the hostile run's outputs and logs (the hostile files
# themselves excluded)
hits=$( { grep -rl --exclude=.spiceinit --exclude=spice.rc --exclude=.magicrc --exclude=.netgenrc \
            HOSTILE_ "$B"; grep -l HOSTILE_ "$dir/hostile.make.log"; } 2>/dev/null )
if [ -z "$hits" ]; then ok "no HOSTILE_ marker in any file under build/ of the hostile run nor in its make log"
else no "HOSTILE_ marker in: $(echo $hits | tr '\n' ' ')"; fi

if [ $bad = 0 ]; then echo "sealed: PASS (one cell built under a clean and a hostile HOME: same results, no rc file read)"
else echo "sealed: FAIL (see the BAD lines above)"; fi
exit $bad
