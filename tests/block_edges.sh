#!/bin/bash
# Every gate of the block's STA and route checks fails one step past its
# limit and passes at it: copies of the real logs with one figure moved,
# judged by tests/block_sta.sh (LOGDIR mode) and tests/route_check.sh.
#  - "at": every STA figure set exactly at its limit (slacks at their
#    minimum, tree skews at +-skew_max, violation and warning counts at
#    their maximum): must PASS;
#  - one copy per figure and side, that figure one step past (a step is the
#    last printed digit of the logs, 0.0001 ns; a count's is 1): must FAIL;
#  - route: the router's last violation count, a marker in its DRC report,
#    a pin without access, a pin-access error, each one over: must FAIL.
# Usage: block_edges.sh RESULTS_DIR TOP BUILD STADIR LOGDIR REPDIR OUTDIR RESULT
res_dir=$1; top=$2; b=$3; sta=$4; rlog=$5; rrep=$6; out=$7; res=$8
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
. "$here/block_limits.sh"
for k in setup_slack_min hold_slack_min skew_max sta_warnings_max max_slew_violations_max \
         max_cap_violations_max max_fanout_violations_max route_violations_max no_access_max pin_access_errors_max; do
  limit "$k"
done
corners=$(tclsh "$root/scripts/spec.tcl" corners) || { echo "FAIL spec: no corners" >"$res"; exit 1; }
c=${corners%% *}                       # the figures are moved in the first corner's logs
rm -rf "$out"; mkdir -p "$out"
step=0.0001
sub() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f", a - b }'; }
add() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f", a + b }'; }
# set KEY VALUE in FILE (the last such line is the one judged)
put() { sed -i "s/^$2 .*/$2 $3/" "$1"; grep -q "^$2 $3\$" "$1"; }
# the "at" copy: every figure at its limit; warnings: as many lines as allowed
mkdir -p "$out/at"; cp "$sta"/sta_*.log "$out/at/"
for f in "$out/at/sta_$c.log" "$out/at/sta_${c}_tree.log"; do
  sed -i '/^[Ww]arning\|^[Ee]rror/d' "$f"
  put "$f" WS_SETUP "$(add "$L_setup_slack_min" 0)" && put "$f" WS_HOLD "$(add "$L_hold_slack_min" 0)" \
    && put "$f" MAX_SLEW_VIOL "$L_max_slew_violations_max" && put "$f" MAX_CAP_VIOL "$L_max_cap_violations_max" \
    && put "$f" MAX_FANOUT_VIOL "$L_max_fanout_violations_max" || { echo "FAIL cannot edit $f" >"$res"; exit 1; }
done
t="$out/at/sta_${c}_tree.log"
put "$t" SKEW_SETUP "$(add "$L_skew_max" 0)" && put "$t" SKEW_HOLD "-$(add "$L_skew_max" 0)" \
  || { echo "FAIL cannot edit $t" >"$res"; exit 1; }
i=0; while [ $i -lt "$L_sta_warnings_max" ]; do echo "Warning: at the limit $i" >>"$out/at/sta_$c.log"; i=$((i+1)); done
bad=""; n=0
judge() {  # judge CASE WANT(PASS|FAIL) WHAT
  "$here/block_sta.sh" "$res_dir" "$top" "$b" "$out/$1/result.txt" "$out/$1" >/dev/null 2>&1
  got=$(cut -c1-4 "$out/$1/result.txt" 2>/dev/null)
  if [ "$got" = "$2" ]; then n=$((n+1)); else bad="$bad $1($3:${got:-none})"; fi
}
judge at PASS "every figure at its limit"
past() {  # past CASE FILE KEY VALUE: the at copy with one figure moved
  mkdir -p "$out/$1"; cp "$out/at"/sta_*.log "$out/$1/"
  put "$out/$1/$2" "$3" "$4" || { bad="$bad $1(edit)"; return; }
  judge "$1" FAIL "$3 $4"
}
past setup      "sta_$c.log" WS_SETUP "$(sub "$L_setup_slack_min" $step)"
past hold       "sta_$c.log" WS_HOLD "$(sub "$L_hold_slack_min" $step)"
past skews_pos  "sta_${c}_tree.log" SKEW_SETUP "$(add "$L_skew_max" $step)"
past skews_neg  "sta_${c}_tree.log" SKEW_SETUP "-$(add "$L_skew_max" $step)"
past skewh_pos  "sta_${c}_tree.log" SKEW_HOLD "$(add "$L_skew_max" $step)"
past skewh_neg  "sta_${c}_tree.log" SKEW_HOLD "-$(add "$L_skew_max" $step)"
past slew       "sta_$c.log" MAX_SLEW_VIOL $((L_max_slew_violations_max + 1))
past cap        "sta_$c.log" MAX_CAP_VIOL $((L_max_cap_violations_max + 1))
past fanout     "sta_$c.log" MAX_FANOUT_VIOL $((L_max_fanout_violations_max + 1))
mkdir -p "$out/warn"; cp "$out/at"/sta_*.log "$out/warn/"; echo "Warning: one over the limit" >>"$out/warn/sta_$c.log"
judge warn FAIL "warnings $((L_sta_warnings_max + 1))"
nreg=$(sed -n 's/^REGS //p' "$out/at/sta_$c.log" | tail -1)
past regs_less  "sta_$c.log" REGS $((nreg - 1))
past regs_more  "sta_$c.log" REGS $((nreg + 1))
# route: the real log and report with one count one over its limit
rjudge() {  # rjudge CASE
  "$here/route_check.sh" "$out/$1" "$out/$1" "$out/$1/result.txt" >/dev/null 2>&1
  got=$(cut -c1-4 "$out/$1/result.txt" 2>/dev/null)
  if [ "$got" = FAIL ]; then n=$((n+1)); else bad="$bad $1(${got:-none})"; fi
}
rcase() { mkdir -p "$out/$1"; cp "$rlog/5_2_route.log" "$out/$1/"; cp "$rrep/5_route_drc.rpt" "$out/$1/" 2>/dev/null || : >"$out/$1/5_route_drc.rpt"; }
rcase route_viol; echo "[INFO DRT-0199]   Number of violations = $((L_route_violations_max + 1))." >>"$out/route_viol/5_2_route.log"; rjudge route_viol
rcase route_marker
i=0; while [ $i -le "$L_route_violations_max" ]; do printf 'violation type: Short\n  srcs: net%s\n' $i >>"$out/route_marker/5_route_drc.rpt"; i=$((i+1)); done
rjudge route_marker
rcase route_noap; sed -i "s/^#stdCellPinNoAp *= *[0-9]*/#stdCellPinNoAp        = $((L_no_access_max + 1))/" "$out/route_noap/5_2_route.log"
grep -q "^#stdCellPinNoAp *= *$((L_no_access_max + 1))" "$out/route_noap/5_2_route.log" && rjudge route_noap || bad="$bad route_noap(edit)"
rcase route_pae
i=0; while [ $i -le "$L_pin_access_errors_max" ]; do echo "[WARNING DRT-0073] No access point for u$i/A." >>"$out/route_pae/5_2_route.log"; i=$((i+1)); done
rjudge route_pae
if [ -z "$bad" ]; then
  echo "PASS $n edge cases: STA figures at their limits pass, each one step past (0.0001 ns, one count; skews both signs, registers both ways) fails; route counts one over fail" >"$res"
else
  echo "FAIL edge cases judged wrongly:$bad (see $out)" >"$res"; exit 1
fi
