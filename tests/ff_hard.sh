#!/bin/bash
# Hardness assertion and the storage-cell damage tests (issue 6), on the
# extracted netlists with parasitic C.
#   tests/ff_hard.sh <result>
# Limits from the spec (limits ff): strike_q, dice_tspc_1_flips_max,
# msdff_1_flips_min.
# 1 strike  at QSTRIKE fC (tt and ss), one node at a time, every storage node,
#           both stored values, both clock phases: dice_tspc_1 may flip in at
#           most dice_tspc_1_flips_max cases, msdff_1 must flip in at least
#           msdff_1_flips_min.
# 2 swap    dice_tspc_1 with D and CLK swapped (the two pin nets exchanged in
#           copies of its extractions): LVS and the functional test must fail.
# 3 gatecut dice_tspc_1 with the gate of M17 (X3 pull-down, gate X0) cut from
#           X0 in the schematic netlist and the extraction alike (a floating
#           gate, held by 1 TOhm to VGND in simulation): LVS still matches,
#           and a single-node strike at QSTRIKE must now flip in more cases
#           than dice_tspc_1_flips_max (the limit the intact cell meets).
set -u
res=$1
root=$(cd "$(dirname "$0")/.." && pwd)
B=$root/build
out=$(dirname "$res")/ff_hard
mkdir -p "$out"
spec() { tclsh "$root/scripts/spec.tcl" get limits ff "$1"; }
if ! QSTRIKE=$(spec strike_q) || ! DMAX=$(spec dice_tspc_1_flips_max) || ! MMIN=$(spec msdff_1_flips_min); then
  echo "FAIL storage-cell hardness and damage tests: limits ff not read from the spec" >"$res"; cat "$res"; exit 1
fi
dice=us_hs333__dice_tspc_1; ms=us_hs333__msdff_1
bench() { python3 "$root/tests/benches/ff_func.py" "$@" 2>>"$out/stderr.txt"; }
lines=(); bad=0
say() { lines+=("$1"); case "$1" in FAIL*) bad=1 ;; esac; }

# 1 strike assertion
for c in tt ss; do
  d=$(bench dice_tspc_1 $c --netlist $B/cells/$dice/$dice.pex.spice --qmax $QSTRIKE --fixed --out $out strike)
  m=$(bench msdff_1 $c --netlist $B/cells/$ms/$ms.pex.spice --qmax $QSTRIKE --fixed --out $out strike)
  dn=$(grep -c 'node' <<<"$d"); df=$(grep -c FLIP <<<"$d")
  mn=$(grep -c 'node' <<<"$m"); mf=$(grep -c FLIP <<<"$m")
  # 16 and 24 cases: 4 and 6 storage nodes x 2 values x 2 clock phases (every case ran)
  if [ "$dn" -eq 16 ] && [ "$df" -le "$DMAX" ] && [ "$mn" -eq 24 ] && [ "$mf" -ge "$MMIN" ]; then
    say "PASS strike $c at $QSTRIKE fC: dice_tspc_1 flips in $df/$dn cases (max $DMAX), msdff_1 in $mf/$mn (min $MMIN)"
  else
    say "FAIL strike $c at $QSTRIKE fC: dice_tspc_1 flips in $df/$dn cases (max $DMAX), msdff_1 in $mf/$mn (min $MMIN)"
  fi
done

# 2 D and CLK swapped
sw=$out/swap; mkdir -p $sw
for e in lvs pex; do
  sed -E 's/(^|[ ])D([ ]|$)/\1__SW__\2/g; s/(^|[ ])CLK([ ]|$)/\1D\2/g; s/__SW__/CLK/g' \
    $B/cells/$dice/$dice.$e.spice | sed -E 's/^(\.subckt [^ ]+) D CLK /\1 CLK D /' >$sw/$dice.$e.spice
done
"$root/tests/lvs.sh" $sw/$dice.lvs.spice $B/cells/$dice/sch.spice $dice $sw/lvs.txt >/dev/null 2>&1
f=$(bench dice_tspc_1 tt --netlist $sw/$dice.pex.spice --out $sw func | head -1)
if grep -q ^FAIL $sw/lvs.txt && [[ "$f" == FAIL* ]]; then
  say "PASS D/CLK swap caught: LVS [$(cut -c1-40 $sw/lvs.txt)] func [${f:0:60}]"
else
  say "FAIL D/CLK swap not caught by both: LVS [$(cut -c1-40 $sw/lvs.txt)] func [${f:0:60}]"
fi

# 3 DICE cross-coupling gate cut (M17's gate off X0)
gc=$out/gatecut; mkdir -p $gc
sed -E 's/^(XM17 X3) X0 (VGND)/\1 X0cut \2/' $B/cells/$dice/sch.spice >$gc/sch.spice
for e in lvs pex; do
  sed -E 's/^(X[0-9]+ X3) X0 (VGND VNB sky130_fd_pr__nfet_01v8 .* w=0\.42 )/\1 X0cut \2/' \
    $B/cells/$dice/$dice.$e.spice >$gc/$dice.$e.spice
done
sed -i '/^\.ends/i Rcut X0cut VGND 1e12' $gc/$dice.pex.spice
ncut=$(grep -c ' X0cut ' $gc/$dice.lvs.spice); nsch=$(grep -c ' X0cut ' $gc/sch.spice)
"$root/tests/lvs.sh" $gc/$dice.lvs.spice $gc/sch.spice $dice $gc/lvs.txt >/dev/null 2>&1
s=$(bench dice_tspc_1 tt --netlist $gc/$dice.pex.spice --qmax $QSTRIKE --fixed --out $gc strike)
sf=$(grep -c FLIP <<<"$s")
sn=$(grep -c 'node' <<<"$s")
if [ "$ncut" -eq 1 ] && [ "$nsch" -eq 1 ] && grep -q ^PASS $gc/lvs.txt && [ "$sn" -eq 16 ] && [ "$sf" -gt "$DMAX" ]; then
  say "PASS M17 gate cut: LVS still matches, strike at $QSTRIKE fC now flips in $sf/$sn cases (max $DMAX)"
else
  say "FAIL M17 gate cut: cut devices layout=$ncut schematic=$nsch, LVS [$(cut -c1-30 $gc/lvs.txt)], flips $sf/$sn (max $DMAX)"
fi

if [ $bad -eq 0 ]; then echo "PASS storage-cell hardness and damage tests" >"$res"; else echo "FAIL storage-cell hardness and damage tests" >"$res"; fi
printf '%s\n' "${lines[@]}" >>"$res"
cat "$res"
exit $bad
