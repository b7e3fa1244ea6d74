#!/bin/sh
# Sign-off of the routed block: relabel pins, Magic DRC + extraction,
# powered Verilog from the final database, netgen LVS against it with our
# cells' xschem netlists (transistors on both sides).  The Magic DRC count
# is judged against the spec's limits block drc_magic_max; LVS must give the
# spec's limits lvs result with no property error.
# Usage: block_signoff.sh RESULTS_DIR TOP OUTDIR BUILD
set -e
res=$1; top=$2; out=$3; b=$4
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
mkdir -p "$out/ext"
# the limits first: without them neither verdict can be given
res_save=$res; res=$out/drc_magic.txt
. "$here/block_limits.sh"
limit drc_magic_max
res=$out/lvs.txt
if ! lvs_result=$(tclsh "$root/scripts/spec.tcl" get limits lvs result 2>&1) \
   || ! lvs_perr=$(tclsh "$root/scripts/spec.tcl" get limits lvs property_errors_max 2>&1) || ! isnum "$lvs_perr"; then
  echo "FAIL spec: limits lvs: $lvs_result $lvs_perr" >"$res"; exit 1
fi
res=$res_save
rm -f "$out/ext/drc_count.txt"
klayout -b -r "$here/relabel.py" -rd inp="$res/6_final.gds" -rd out="$out/$top.gds" -rd top="$top" >"$out/relabel.log" 2>&1
US_GDS="$out/$top.gds" US_TOP=$top US_DIR="$out/ext" magic -dnull -noconsole -rcfile "$rc" "$here/block_ext.tcl" >"$out/magic.log" 2>&1
drc=$(cat "$out/ext/drc_count.txt" 2>/dev/null || true)
if atmost "${drc%% *}" "$L_drc_magic_max"; then v=PASS; else v=FAIL; fi
echo "$v errors=${drc:-none (see $out/magic.log)} (max $L_drc_magic_max)" >"$out/drc_magic.txt"
printf 'read_db %s\nwrite_verilog -include_pwr_gnd %s\n' "$res/6_final.odb" "$out/${top}_pwr.v" | openroad -no_init -exit >"$out/openroad.log" 2>&1
cat "$b"/cells/*/sch.spice >"$out/cells.spice"
cat >"$out/lvs.tcl" <<EOT
set c1 [readnet spice $out/ext/$top.spice]
set c2 [readnet spice $out/cells.spice]
readnet verilog $out/${top}_pwr.v \$c2
lvs "\$c1 $top" "\$c2 $top" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl $out/lvs.out
EOT
rm -f "$out/lvs.out"
netgen -batch source "$out/lvs.tcl" >"$out/netgen.log" 2>&1 || true
final=$(sed -n 's/^Final result: *//p' "$out/lvs.out" 2>/dev/null | tail -1)
devs=$(grep 'Number of devices' "$out/lvs.out" 2>/dev/null | tail -1 | tr -s ' ')
# netgen says whether there are property errors, not how many: any one
# fails (exact for a limit of 0, stricter for a larger one)
perr=0; grep -q 'Property errors were found' "$out/lvs.out" 2>/dev/null && perr=1
if [ "$final" = "$lvs_result" ] && [ "$perr" = 0 ]; then
  echo "PASS $devs" >"$out/lvs.txt"
else
  echo "FAIL ${final:-no result}$( [ $perr = 1 ] && echo ', property errors') $devs (see $out/lvs.out)" >"$out/lvs.txt"; exit 1
fi
grep -q ^PASS "$out/drc_magic.txt"
