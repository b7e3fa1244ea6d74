#!/bin/bash
# Damaged copies of a built macro's LEF and GDS, each to be caught by the pin
# check or the LEF abstract check (tests/macro_damage.py lists the cases):
#   tests/macro_damage.sh NAME RESULT
# The copies go to RESULT's folder, damage_NAME/; views are read from
# $US_OUT (default build/), figures and ports as tests/macro_pins.sh gives
# them to the checks themselves.
set -u
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
[ $# -eq 2 ] || { echo "usage: $0 NAME RESULT" >&2; exit 2; }
name=$1; res=$2
b=${US_OUT:-$root/build}
lef=$b/macros/$name/$name.lef; gds=$b/gds/$name.gds
mkdir -p "$(dirname "$res")" && rm -f "$res" || exit 1
out=$(cd "$(dirname "$res")" && pwd)/damage_$name
fail() { echo "FAIL $*" >"$res"; exit 1; }
for f in "$lef" "$gds"; do [ -s "$f" ] || fail "$name: no $f"; done
fg=$("$here/macro_pins.sh" --figs) || fail "$name: the template's figures could not be read"
pts=$("$here/macro_pins.sh" --ports "$name")
[ -n "$pts" ] || fail "$name: no ports (.subckt $name in $b/macros/$name/$name.spice)"
rm -rf "$out"; mkdir -p "$out"
klayout -b -r "$here/macro_damage.py" -rd lef="$lef" -rd gds="$gds" -rd cell="$name" -rd figs="$fg" \
  -rd ports="$pts" -rd out="$out" -rd result="$res" >"$out/klayout.log" 2>&1
[ -s "$res" ] || fail "$name: klayout wrote no result ($(tail -1 "$out/klayout.log"))"
head -1 "$res" | grep -q ^PASS
