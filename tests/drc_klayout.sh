#!/bin/sh
# The kit's KLayout deck (sky130A_mr.drc, FEOL+BEOL+offgrid) on the GDS of
# each arrangement that tests/drc_magic.tcl wrote, stripped of the shapes
# Magic adds in the parent cell (tests/strip_top.py), or on a routed block
# as the flow wrote it (--asis).
# Usage: drc_klayout.sh [--asis] [--limit SPEC.PATH] RESULT GDS...
# Writes RESULT: "PASS|FAIL <arrangement>=<count> ..."; exit 1 when any GDS
# has more violations than the spec allows: limits drc klayout_max, or the
# spec key given by --limit (dotted, e.g. limits.block.drc_klayout_max).
set -e
here=$(dirname "$0")
strip=1; limit=limits.drc.klayout_max
while :; do
  case $1 in
    --asis) strip=0; shift ;;
    --limit) limit=$2; shift 2 ;;
    *) break ;;
  esac
done
res=$(realpath -m "$1"); shift
mkdir -p "$(dirname "$res")"
# the limit from the spec; a spec error is a FAIL that names it
if ! max=$(tclsh "$here/../scripts/spec.tcl" get $(echo "$limit" | tr . ' ') 2>&1); then
  echo "FAIL spec: $limit: $max" >"$res"; exit 1
elif ! [ "$max" -ge 0 ] 2>/dev/null; then
  echo "FAIL spec: $limit '$max' is not a count" >"$res"; exit 1
fi
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
line=""; fail=0
for g in "$@"; do
  g=$(realpath "$g"); top=$(basename "$g" .gds); rdb=${g%.gds}.lyrdb
  # the strip runs in the deck's own KLayout process (-rm: before the
  # deck), which saves a KLayout start (~3 s of CPU) per arrangement
  pre=""
  if [ $strip = 1 ]; then
    pre="-rm $here/strip_top.py"; inp=$g; g=${g%.gds}.cells.gds; rm -f "$g"
  fi
  rm -f "$rdb"
  klayout -b $pre -r "$deck" -rd inp="${inp:-}" -rd out="$g" -rd input="$g" -rd top_cell="$top" -rd report="$rdb" \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=0 -rd thr=2 >"${g%.gds}.klayout.log" 2>&1
  [ -f "$rdb" ] || { echo "FAIL $top: no report (see ${g%.gds}.klayout.log)" >"$res"; exit 1; }
  n=$(python3 "$here/lyrdb_count.py" "$rdb")
  line="$line $top=$n"
  [ "${n%% *}" -le "$max" ] || fail=1
done
if [ $fail = 0 ]; then echo "PASS$line" >"$res"; else echo "FAIL$line" >"$res"; exit 1; fi
