#!/bin/bash
# Functional test of a regbank macro's extraction (with parasitic C) at one corner:
# tests/benches/macro_sim.py clocks the spec's sequences (limits macro sim_patterns) at
# limits macro sim_period and checks every Q every cycle against the macro's Verilog model.
#   tests/macrosim.sh <macro> <corner> <result> [--damaged]
#       e.g. tests/macrosim.sh us_hs333__regbank_16x4 tt build/test/us_hs333__regbank_16x4/sim_tt.txt
# --damaged: the same bench on a copy with two Q nets swapped; the result is PASS when the
# bench catches it (fails on exactly those bits), FAIL when not.
# The run's folder (deck, logs, Verilog testbench, per-cycle report.txt) sits beside the result.
set -u
name=$1; corner=$2; res=$3; dmg=${4:-}
root=$(cd "$(dirname "$0")/.." && pwd)
case "$dmg" in
  "") out=$(dirname "$res")/macrosim_$corner; extra=() ;;
  --damaged) out=$(dirname "$res")/macrosim_${corner}_damaged; extra=(--damage swapq) ;;
  *) echo "usage: $0 <macro> <corner> <result> [--damaged]" >&2; exit 2 ;;
esac
mkdir -p "$out"
pex=${US_OUT:-$root/build}/macros/$name/$name.pex.spice
[ -s "$pex" ] || { echo "FAIL $name $corner: no extraction $pex" >"$res"; exit 1; }
line=$(python3 "$root/tests/benches/macro_sim.py" "$name" "$corner" --out "$out" "${extra[@]}" 2>"$out/stderr.txt" | head -1)
case "$line" in
  PASS*) echo "$line" >"$res" ;;
  FAIL*) echo "$line" >"$res"; exit 1 ;;
  *) echo "FAIL $name $corner: ${line:-$(tail -1 "$out/stderr.txt")}" >"$res"; exit 1 ;;
esac
