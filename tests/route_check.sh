#!/bin/sh
# Routing result of the block against the spec's limits block:
# detailed-route violations (the router's last count and the markers of its
# DRC report), pins without an access point, pin-access errors
# (DRT-0073/0083/0088).  Usage: route_check.sh LOGDIR REPDIR RESULT
log=$1/5_2_route.log; rep=$2/5_route_drc.rpt; res=$3
root=$(cd "$(dirname "$0")/.." && pwd)
. "$root/tests/block_limits.sh"
mkdir -p "$(dirname "$res")"
limit route_violations_max; limit no_access_max; limit pin_access_errors_max
[ -f "$log" ] || { echo "FAIL no route log $log" >"$res"; exit 1; }
viol=$(grep 'Number of violations' "$log" | tail -1 | sed 's/.*= *\([0-9]*\).*/\1/')
# one "#...NoAp = N" per pin kind (standard cells, macros); none printed = no count
noap=$(grep -o '#[a-zA-Z]*NoAp *= *[0-9]*' "$log" | sed 's/.*= *//' | awk 'NF {s += $1; n++} END {if (n) print s}')
pae=$(grep -c 'DRT-00\(73\|83\|88\)' "$log")
markers=0; [ -f "$rep" ] && markers=$(grep -c 'violation type:' "$rep")
# a report with text but no marker we can count is not a clean one
[ "$markers" = 0 ] && [ -s "$rep" ] && grep -q '[^[:space:]]' "$rep" && markers=unreadable
line="violations=${viol:-none} (max $L_route_violations_max) drc_report_markers=$markers noAccessPoint=${noap:-none} (max $L_no_access_max) pinAccessErrors=$pae (max $L_pin_access_errors_max)"
if atmost "$viol" "$L_route_violations_max" && atmost "$markers" "$L_route_violations_max" \
   && atmost "$noap" "$L_no_access_max" && atmost "$pae" "$L_pin_access_errors_max"; then
  echo "PASS $line" >"$res"
else
  echo "FAIL $line" >"$res"; exit 1
fi
