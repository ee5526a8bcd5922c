#!/usr/bin/env bash
# tree_moved.sh -- check tree_moved: no check of the block or the bank depends
# on where the tree lies.
# usage: bash tests/tree_moved.sh <root> <list> <scratch dir> <out>
#   <list>: tests/cases/deps_inputs.txt, what each step of those checks read
#   (traced by tests/deps_trace.tcl, not taken from the Makefile)
#   <out> gets two lines: what was shown, and why it failed (empty on a pass)
#
# 1. No file that a step of the block's or the bank's checks reads (each
#    build/ input of <list>) holds the tree's absolute path.
# 2. The tree is copied outside itself (${TMPDIR:-/tmp}): every file but
#    build/ and .git, and of build/ the files that the re-run steps read and do not make
#    (times kept; make -o, so nothing before them is made again).  In a mount
#    namespace where the tree is hidden (an empty tmpfs over <root>: a path
#    into it finds nothing), the copy's make reruns every STA check of the
#    block (pnr_sta_<corner>, pnr_sta_spec, pnr_sta_selftest: their logs name
#    the SPEF, SDC and netlist read) and its Magic DRC, LVS and body checks
#    (Magic reads the merged layout, whose uses name the cells: pnr_drc,
#    pnr_lvs, pnr_bodies; the KLayout decks' reports are copied): each must
#    PASS, and no file they read or wrote in the copy holds the copy's path.
set -u
root=$(cd "$1" && pwd -P); list=$2; dir=$3; out=$4
sum="no check ran"; why=()
finish() {
    [ -n "${copy:-}" ] && rm -rf "$copy"
    { echo "$sum"; (IFS=';'; echo "${why[*]:-}" | sed 's/;/; /g'); } >"$out"
    [ ${#why[@]} -eq 0 ]; exit $?
}
rm -rf "$dir" && mkdir -p "$dir" || { why+=("cannot make $dir"); finish; }
[ -s "$list" ] || { why+=("no list $list (make deps-trace)"); finish; }

# ---- 1. the files the checks read, in this tree
mapfile -t ins < <(sed -n 's/^in \(build\/.*\)$/\1/p' "$list" | sort -u)
[ ${#ins[@]} -gt 0 ] || { why+=("no build/ input in $list"); finish; }
held=(); nread=0
for f in "${ins[@]}"; do
    [ -e "$root/$f" ] || { why+=("$f (read by a check) is not built"); continue; }
    nread=$((nread + 1))
    grep -qaF "$root/" "$root/$f" && held+=("$f")
done
[ ${#held[@]} -eq 0 ] || why+=("files the checks read hold the tree's path $root/: ${held[*]}")
nclean=$((nread - ${#held[@]}))

# ---- 2. the block's checks rerun in a copy, the tree hidden
# the steps rerun (their results are the goals); their build/ inputs that no
# rerun step makes are the seeds
mapfile -t steps < <(sed -n 's/^step \(build\/[^ ]*\) .*/\1/p' "$list" \
    | grep -E '^build/(results/pnr_(sta_[^ ]*|drc|lvs|bodies)\.res|pnr/magic_drc\.rpt|pnr/ext/.*)$')
mapfile -t rerun < <(printf '%s\n' "${steps[@]}" | grep '^build/results/')
[ ${#rerun[@]} -gt 0 ] || { why+=("no pnr_sta, pnr_drc, pnr_lvs or pnr_bodies step in $list"); finish; }
mapfile -t seeds < <(awk -v r="$(printf '%s\n' "${steps[@]}")" '
    BEGIN { n = split(r, a, "\n"); for (i = 1; i <= n; i++) re[a[i]] = 1 }
    /^step / { cur = $2 } /^out / { if (cur in re) made[$2] = 1 }
    /^in build\// { if (cur in re) want[$2] = 1 }
    END { for (f in want) if (!(f in re) && !(f in made)) print f }' "$list" | sort -u)
copy=$(mktemp -d "${TMPDIR:-/tmp}/oxb-moved.XXXXXX") || { why+=("no temporary directory"); finish; }
case "$copy/" in "$root"/*) why+=("the copy $copy would lie inside the tree (TMPDIR)"); finish;; esac
copy=$(cd "$copy" && pwd -P)
# (every file but build/ and git's own: a damage case's copy is no repository)
tar -C "$root" --exclude=./build --exclude=./.git -cf - . | tar -C "$copy" -xf - \
    || { why+=("cannot copy the sources"); finish; }
( cd "$root" && cp -a --parents "${seeds[@]}" "$copy/" ) || { why+=("cannot copy the seeds"); finish; }
opts=(); for s in "${seeds[@]}"; do opts+=(-o "$copy/$s"); done
goals=(); for r in "${rerun[@]}"; do goals+=("$copy/$r"); done
# the copy's make sees none of this run's make variables
unshare -m --propagation private env -u MAKEFLAGS -u MAKEOVERRIDES -u MFLAGS -u MAKELEVEL -u CELL -u CORNER -u RUN -u VIEW \
    bash -c 'mount -t tmpfs -o ro,size=64k oxb-hidden "$1" || exit 9; [ -z "$(ls -A "$1")" ] || exit 9; shift
             cd "$1" && shift && make --no-print-directory -j2 "$@"' - "$root" "$copy" "${opts[@]}" "${goals[@]}" \
    >"$dir/make.log" 2>&1
st=$?
[ $st -eq 9 ] && { why+=("the tree could not be hidden (unshare, mount tmpfs): see $dir/make.log"); finish; }
npass=0
for r in "${rerun[@]}"; do
    n=$(basename "$r" .res)
    if [ ! -f "$copy/$r" ]; then why+=("$n left no result in the copy (see $dir/make.log)")
    elif grep -q '^PASS ' "$copy/$r"; then npass=$((npass + 1))
    else why+=("in the copy: $(cut -c1-1000 "$copy/$r")"); fi
done
# what the checks read in the copy (those the rerun steps wrote among them)
# names no path of the copy
held=()
for f in "${ins[@]}"; do [ -e "$copy/$f" ] && grep -qaF "$copy/" "$copy/$f" && held+=("$f"); done
[ ${#held[@]} -eq 0 ] || why+=("in the copy, files the checks read hold the copy's path: ${held[*]}")
cp "$copy"/build/pnr/sta/*.txt "$dir/" 2>/dev/null
sum="$nclean of $nread files the block and bank checks read hold no path of the tree; a copy elsewhere, the tree hidden: $npass of ${#rerun[@]} checks of the block pass (${#seeds[@]} build files copied)"
finish
