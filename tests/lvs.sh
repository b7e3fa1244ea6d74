#!/bin/sh
# netgen LVS (the kit's sky130A setup) of a Magic-extracted netlist against
# the netlist xschem exported from the schematic.
# Usage: lvs.sh LAYOUT.spice SCHEMATIC.spice CELL RESULT
# PASS only if netgen's final result is the spec's (limits lvs result) and it
# lists no more property errors than the spec allows (limits lvs
# property_errors_max).  netgen's exit status is 0 whatever the result, so
# the report is read.
set -e
lay=$1; sch=$2; cell=$3; res=$4
out=${res%.txt}.netgen
spec="tclsh $(dirname "$0")/../scripts/spec.tcl get limits lvs"
mkdir -p "$(dirname "$res")"
# the limits; a spec error is a FAIL that names it
if ! want=$($spec result 2>&1); then
  echo "FAIL spec: $want" >"$res"; exit 1
elif ! pmax=$($spec property_errors_max 2>&1); then
  echo "FAIL spec: $pmax" >"$res"; exit 1
elif ! [ "$pmax" -ge 0 ] 2>/dev/null; then
  echo "FAIL spec: limits lvs property_errors_max '$pmax' is not a count" >"$res"; exit 1
fi
netgen -batch lvs "$lay $cell" "$sch $cell" \
  "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" "$out" >"$out.log" 2>&1 || true
final=$(sed -n 's/^Final result: *//p' "$out" 2>/dev/null | head -1)
devs=$(grep 'Number of devices' "$out" 2>/dev/null | tail -1 | sed 's/.*Number of devices: *//; s/ *|.*//; s/ *$//' || true)
nets=$(grep 'Number of nets' "$out" 2>/dev/null | tail -1 | sed 's/.*Number of nets: *//; s/ *|.*//; s/ *$//' || true)
# property errors: one per mismatched property netgen lists for a matched
# device pair (" w circuit1: .. circuit2: .."), or per device it finds no
# property match for; its summary line alone counts as one (never zero)
perr=$(grep -cE ' circuit1: .* circuit2: |has no (property )?match in circuit' "$out" 2>/dev/null || true)
perr=${perr:-0}
if [ "$perr" = 0 ] && grep -q 'Property errors were found' "$out" 2>/dev/null; then perr=1; fi
if [ "$final" = "$want" ] && [ "$perr" -le "$pmax" ]; then
  echo "PASS devices=$devs nets=$nets" >"$res"
elif echo "$final" | grep -q 'has no elements' && grep -q 'Cell pin lists are equivalent' "$out" \
     && ! grep -qi '^x' "$lay" && ! grep -qi '^x' "$sch"; then
  # a cell without devices (tap, fill): netgen can only compare its pins
  echo "PASS no devices on either side, pins equivalent" >"$res"
elif [ "$final" = "$want" ]; then
  echo "FAIL $final with $perr property error(s) (max $pmax) devices=$devs nets=$nets (see $out)" >"$res"; exit 1
else
  echo "FAIL ${final:-no result} devices=$devs nets=$nets (see $out)" >"$res"; exit 1
fi
