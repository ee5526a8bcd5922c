#!/usr/bin/env bash
# env_selftest.sh -- the environment checks stop a wrong environment, by name.
# usage: bash tests/env_selftest.sh <root> <scratch dir>   (PDK_ROOT, PDK exported)
#
# Through the real entry points (make's parse-time checks in mk/setup.mk, and
# tcl/versions.tcl).  The wrong environments run `make -n ... test`, so that
# nothing is built even if a check let one through (B points into the scratch
# dir all the same); the real one runs `make -n clean` (`make -n test` would
# still run its recursive stage makes).
#   1  PDK=nokit                 make and versions.tcl fail naming nokit
#   2  PDK_ROOT empty / unset / pointing nowhere: make and versions.tcl fail naming PDK_ROOT / the path
#   3  a PATH on which ngspice is missing (every other program still there):
#      make stops naming ngspice, versions.tcl fails naming ngspice
#   4  a fake magic / ngspice reporting another version: versions.tcl fails
#      naming the tool and both versions
#   5  the real environment: make parses (make -n clean), versions.tcl passes
# Prints ok/BAD per case; exits 1 when any case misbehaves.
set -u
root=$(cd "$1" && pwd); dir=$2
: "${PDK_ROOT:?PDK_ROOT is not set}" "${PDK:=sky130A}"; export PDK_ROOT PDK
rm -rf "$dir" && mkdir -p "$dir" && dir=$(cd "$dir" && pwd)
bad=0
# the child makes get none of the parent make's flags or variables
unset MAKEFLAGS MFLAGS MAKELEVEL CELL CORNER

# expect <name> <want exit: 0|nonzero> <text that must be in the output> <command...>
expect() {
  local name=$1 want=$2 text=$3; shift 3
  local out rc
  out=$("$@" </dev/null 2>&1); rc=$?
  printf '%s\n' "--- $name (exit $rc)" "$out" >>"$dir/cases.log"
  local first; first=$(grep -m1 -F -- "$text" <<<"$out")
  if [ "$want" = 0 ] && [ $rc -ne 0 ]; then echo "BAD  $name: exit $rc, expected 0: $(tail -1 <<<"$out")"; bad=1
  elif [ "$want" != 0 ] && [ $rc -eq 0 ]; then echo "BAD  $name: exit 0, expected a failure ($dir/cases.log)"; bad=1
  elif [ -z "$first" ]; then echo "BAD  $name: exit $rc but the output does not say '$text' ($dir/cases.log)"; bad=1
  else echo "ok   $name: exit $rc: ${first:0:150}"; fi
}
mk() { make -C "$root" --no-print-directory -n B="$dir/b" "$@"; }

# 1 -- an unknown kit name
expect "make PDK=nokit"            nonzero "'nokit'"  mk PDK=nokit test
expect "versions.tcl PDK=nokit"    nonzero "'nokit'"  env PDK=nokit tclsh "$root/tcl/versions.tcl" "$dir/versions.md"

# 2 -- no kit root
expect "make PDK_ROOT= (empty)"    nonzero "PDK_ROOT is not set"  env PDK_ROOT= make -C "$root" --no-print-directory -n B="$dir/b" test
expect "make, PDK_ROOT unset"      nonzero "PDK_ROOT is not set"  env -u PDK_ROOT make -C "$root" --no-print-directory -n B="$dir/b" test
expect "make PDK_ROOT=$dir/nokit"  nonzero "$dir/nokit/sky130A"   env PDK_ROOT="$dir/nokit" make -C "$root" --no-print-directory -n B="$dir/b" test
expect "versions.tcl PDK_ROOT="    nonzero "PDK_ROOT is not set"  env PDK_ROOT= tclsh "$root/tcl/versions.tcl" "$dir/versions.md"
expect "versions.tcl PDK_ROOT=$dir/nokit" nonzero "$dir/nokit/sky130A" env PDK_ROOT="$dir/nokit" tclsh "$root/tcl/versions.tcl" "$dir/versions.md"

# 3 -- ngspice missing: every PATH directory that holds it is replaced by a
# copy made of symlinks to everything else in it
hide() {  # hide <tool>: print a PATH without <tool>
  local tool=$1 p="" d s i=0
  local IFS=:
  for d in $PATH; do
    [ -n "$d" ] || continue
    if [ -e "$d/$tool" ]; then
      i=$((i+1)); s=$dir/no-$tool/$i; mkdir -p "$s"
      for f in "$d"/* "$d"/.[!.]*; do
        [ -e "$f" ] && [ "${f##*/}" != "$tool" ] && ln -s "$f" "$s/"
      done
      d=$s
    fi
    p=${p:+$p:}$d
  done
  echo "$p"
}
nopath=$(hide ngspice)
if PATH=$nopath command -v ngspice >/dev/null; then echo "BAD  could not build a PATH without ngspice"; bad=1
elif ! PATH=$nopath command -v magic >/dev/null || ! PATH=$nopath command -v tclsh >/dev/null; then
  echo "BAD  the PATH without ngspice lost other tools"; bad=1
else
  expect "make, ngspice not on PATH"         nonzero "'ngspice'" env PATH="$nopath" make -C "$root" --no-print-directory -n B="$dir/b" test
  expect "versions.tcl, ngspice not on PATH" nonzero "'ngspice' is not on PATH" env PATH="$nopath" tclsh "$root/tcl/versions.tcl" "$dir/versions.md"
fi

# 4 -- tools that answer with another version
mkdir -p "$dir/fake"
printf '#!/bin/sh\necho 8.3.600\n' >"$dir/fake/magic"
printf '#!/bin/sh\necho "******"\necho "** ngspice-44 : Circuit level simulation program"\n' >"$dir/fake/ngspice"
chmod +x "$dir/fake/magic" "$dir/fake/ngspice"
expect "versions.tcl, magic 8.3.600"  nonzero "magic at $dir/fake/magic is version 8.3.600, expected 8.3.629" \
  env PATH="$dir/fake:$PATH" tclsh "$root/tcl/versions.tcl" "$dir/versions.md"
expect "versions.tcl, ngspice-44"     nonzero "ngspice at $dir/fake/ngspice is version 44, expected 45" \
  env PATH="$dir/fake:$PATH" tclsh "$root/tcl/versions.tcl" "$dir/versions.md"

# 5 -- the real environment passes
expect "make parses (make -n clean)" 0 "rm -rf $dir/b"     mk clean
expect "versions.tcl, this machine"  0 "versions: PASS"    tclsh "$root/tcl/versions.tcl" "$dir/versions.md"

if [ $bad = 0 ]; then echo "env_selftest: PASS (every wrong environment stopped by name; the real one passes)"
else echo "env_selftest: FAIL (see the BAD lines; outputs in $dir/cases.log)"; fi
exit $bad
