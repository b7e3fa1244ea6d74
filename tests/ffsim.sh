#!/bin/bash
# Functional test of a flip-flop's extraction (with parasitic C) at one corner:
# tests/benches/ff_func.py's random clocked sequence, Q checked every cycle
# (settle window and logic levels from the spec: limits ff, limits sim).
#   tests/ffsim.sh <cell> <corner> <result>      e.g. us_hs333__msdff_1 tt
set -u
name=$1; corner=$2; res=$3
root=$(cd "$(dirname "$0")/.." && pwd)
cell=${name#us_hs333__}
out=$(dirname "$res")/ff_$corner
mkdir -p "$out"
pex=$root/build/cells/$name/$name.pex.spice
[ -s "$pex" ] || { echo "FAIL $name $corner: no extraction $pex" >"$res"; exit 1; }
line=$(python3 "$root/tests/benches/ff_func.py" "$cell" "$corner" --netlist "$pex" --out "$out" func 2>"$out/stderr.txt" | head -1)
case "$line" in
  PASS*) echo "$line" >"$res" ;;
  FAIL*) echo "$line" >"$res"; exit 1 ;;
  *) echo "FAIL ${line:-$(tail -1 "$out/stderr.txt")}" >"$res"; exit 1 ;;
esac
