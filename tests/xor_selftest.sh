#!/usr/bin/env bash
# xor_selftest.sh -- show that the "no kit look-alike" check can fail.
#   tests/xor_selftest.sh <root> <scratch dir under build/> <kit libs.ref/sky130_fd_sc_hd>
# Builds renamed copies of a kit cell (tests/xor_selftest_copy.py) in the
# scratch folder and runs klayout/xor_kit.py on each; the copies must be found
# EQUAL to the kit cell, the nudged copy must not.  Prints one line per case
# and exits non-zero when any case does not behave as expected.
set -u
root=$1; dir=$2; kit=$3
kitcell=sky130_fd_sc_hd__inv_1
# the project's sealed KLayout command (mk/setup.mk), or plain batch mode
KLAYOUT=${KLAYOUT:-klayout -b}
rm -rf "$dir" && mkdir -p "$dir" || exit 1
$KLAYOUT -r "$root/tests/xor_selftest_copy.py" -rd kit="$kit" -rd kitcell=$kitcell \
  -rd out="$dir" >"$dir/copy.log" 2>&1 || { echo "copy step failed, see $dir/copy.log"; exit 1; }
bad=0
check() {  # check <cell> <expected result word> <expected kit cell in the line>
    local cell=$1 want=$2 who=$3
    $KLAYOUT -r "$root/klayout/xor_kit.py" -rd gds="$dir/$cell.gds" -rd cell=$cell \
      -rd kit="$kit" -rd report="$dir/$cell.txt" >"$dir/$cell.log" 2>&1
    local got; got=$(grep '^result ' "$dir/$cell.txt" 2>/dev/null || echo "result none (no report, see $dir/$cell.log)")
    local near; near=$(grep '^closest ' "$dir/$cell.txt" 2>/dev/null)
    if [[ $got == "result $want "* && $got$near == *"$who"* ]]; then
        echo "ok   $cell: $got"
    else
        echo "BAD  $cell: expected $want ($who), got: $got / $near"; bad=1
    fi
}
check xorself__copy  EQUAL    "$kitcell@origin"
check xorself__top   EQUAL    "$kitcell@top"
check xorself__nudge DISTINCT "closest $kitcell "
exit $bad
