#!/bin/sh
# Sign-off of a macro's GDS as a block sees it: the parent's shapes Magic
# adds (implant/well mends) stripped, its wiring kept (tests/strip_top.py
# keep=the routing layers); Magic full DRC and extraction of that GDS
# (tests/block_ext.tcl), netgen LVS against the netlist us::macro wrote from
# the parameters with our cells' xschem netlists (tests/lvs.sh).  The Magic
# DRC count is judged against limits drc magic_max.
# Usage: macro_signoff.sh NAME MACRODIR GDS OUTDIR BUILD
# Writes OUTDIR/drc_magic.txt, OUTDIR/lvs.txt and OUTDIR/NAME.gds (stripped,
# for the KLayout deck).
set -e
name=$1; mdir=$2; gds=$3; out=$4; b=$5
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
mkdir -p "$out/ext"
t0=$(date +%s)
if ! max=$(tclsh "$root/scripts/spec.tcl" get limits drc magic_max 2>&1) || ! [ "$max" -ge 0 ] 2>/dev/null; then
  echo "FAIL spec: limits drc magic_max: $max" >"$out/drc_magic.txt"; exit 1
fi
# li1, mcon, met1-met5 and their vias: GDS layers 67-72
klayout -b -r "$here/strip_top.py" -rd inp="$gds" -rd out="$out/$name.gds" -rd keep=67,68,69,70,71,72 >"$out/strip.log" 2>&1
rm -f "$out/ext/drc_count.txt"
US_GDS="$out/$name.gds" US_TOP=$name US_DIR="$out/ext" magic -dnull -noconsole -rcfile "$rc" "$here/block_ext.tcl" >"$out/magic.log" 2>&1
drc=$(cat "$out/ext/drc_count.txt" 2>/dev/null || true)
if [ -n "$drc" ] && [ "${drc%% *}" -le "$max" ]; then v=PASS; else v=FAIL; fi
echo "$v errors=${drc:-none (see $out/magic.log)} (max $max)" >"$out/drc_magic.txt"
# the schematic side: the macro's netlist, then every cell it instantiates
cp "$mdir/$name.spice" "$out/sch.spice"
for c in $(awk '/^X/{print $NF}' "$mdir/$name.spice" | sort -u); do cat "$b/cells/$c/sch.spice" >>"$out/sch.spice"; done
"$here/lvs.sh" "$out/ext/$name.spice" "$out/sch.spice" "$name" "$out/lvs.txt" || true
sed -i "1s/\$/ ($(( $(date +%s) - t0 )) s with DRC)/" "$out/lvs.txt"
grep -q ^PASS "$out/drc_magic.txt" && grep -q ^PASS "$out/lvs.txt"
