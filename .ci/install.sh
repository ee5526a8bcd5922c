#!/usr/bin/env bash
# install.sh -- the system packages the flow calls, installed when missing.
# Idempotent and non-interactive: checks each package with dpkg-query and runs
# `apt-get update` once, then `apt-get install`, only when one is missing.
# Prints one line: what was installed, or that all were present.
#
# Not installed here: the EDA tools (magic, netgen, ngspice, klayout, openroad,
# sta, iverilog/vvp; yosys is not used) come preinstalled in /usr/local/bin,
# not from apt, and the kit is $PDK_ROOT/$PDK; tcl/versions.tcl checks both.
#
# Python: no pip package.  The project's Python files (klayout/xor_kit.py,
# tests/xor_kit_copy.py) run inside KLayout's own Python and import only
# the standard library and KLayout's `pya`; the check below fails when a
# Python file imports anything else, so that a new dependency gets a line here.
set -euo pipefail
cd "$(dirname "$0")/.."

# what the Makefile, mk/*.mk, .ci/run, tests/*.sh and the Tcl scripts call:
#   bash (SHELL), make, tclsh (tcl: /usr/bin/tclsh), git (ls-files for the
#   scratch copies), tar, coreutils (env, date, mkdir, cp, mv, rm, cat, head,
#   tail, tr, wc, nproc, dirname), grep, sed, diffutils (cmp), util-linux
#   (taskset: the figures' self-test; unshare: tree_moved), mount (tree_moved
#   hides the tree under a tmpfs), strace (make deps-trace, outside make test)
APT_PACKAGES="bash make tcl git tar coreutils grep sed diffutils util-linux mount strace"
# modules the project's Python may import (standard library ones it uses, and
# KLayout's own)
PY_ALLOWED="os sys re math pya"

py_check() {  # every module a project Python file imports is allowed
  for f in $(git ls-files '*.py' 2>/dev/null); do
    for m in $(sed -n -E 's/^[[:space:]]*(import|from)[[:space:]]+([A-Za-z_][A-Za-z0-9_]*).*/\2/p' "$f" | sort -u); do
      case " $PY_ALLOWED " in *" $m "*) ;; *)
        echo "install: $f imports '$m', which is not in PY_ALLOWED: add it there (standard library) or install it here (pip)" >&2
        exit 1 ;;
      esac
    done
  done
}

missing=""
for p in $APT_PACKAGES; do
  [ "$(dpkg-query -W -f='${Status}' "$p" 2>/dev/null)" = "install ok installed" ] || missing="$missing $p"
done
if [ -z "$missing" ]; then
  py_check
  echo "install: all present (apt:$(printf ' %s' $APT_PACKAGES); pip: none needed)"
  exit 0
fi
if [ "$(id -u)" != 0 ]; then
  echo "install: missing apt packages:$missing (run this script as root, or install them)" >&2
  exit 1
fi
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq --no-install-recommends $missing >/dev/null
py_check
echo "install: installed$missing (apt); pip: none needed"
