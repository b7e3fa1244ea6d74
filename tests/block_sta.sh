#!/bin/sh
# OpenSTA on the routed block with our Liberty files (tests/block_timing.tcl)
# at every corner of the spec, each with the parasitics of the RC corner the
# spec pairs it with (corners {tt {.. rc nom} ss {.. rc max}}): OpenRCX with
# the kit's rule file of that RC corner (tests/block_rc.tcl) on the final
# database.  Judged against the spec's limits block: worst setup and hold
# slack with the SDC's derates, the clock tree's skew (setup and hold,
# either sign; a second run with the derates set to 1: skew is the tree's
# figure, the derates' margin is in the slacks), OpenSTA warnings, and the
# pins violating the SDC's max slew/capacitance/fanout; and every flip-flop
# of the netlist must be a clocked register.
# Usage: block_sta.sh RESULTS_DIR TOP BUILD RESULT [LOGDIR]
#   with LOGDIR: run nothing, judge the sta_<corner>.log files there
#   (the damaged-spec checks of tests/flow.mk)
set -e
res_dir=$1; top=$2; b=$3; res=$4; logs=$5
dir=$(dirname "$res"); mkdir -p "$dir"
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")
. "$here/block_limits.sh"
for k in setup_slack_min hold_slack_min skew_max sta_warnings_max \
         max_slew_violations_max max_cap_violations_max max_fanout_violations_max; do
  limit $k
done
spec() {
  if ! _s=$(tclsh "$root/scripts/spec.tcl" "$@" 2>&1) || [ -z "$_s" ]; then
    echo "FAIL spec: $* ${_s}" >"$res"; exit 1
  fi
}
spec corners; corners=$_s
nff=$(grep -c -E 'us_hs333__(msdff|dice_tspc|cpser)_[0-9]+ ' "$res_dir/6_final.v" || true)
line=""; ok=1; done_rc=""
for c in $corners; do
  spec get corners "$c" lib; lib=$_s
  spec get corners "$c" rc; rc=$_s
  log=${logs:-$dir}/sta_$c.log; tlog=${logs:-$dir}/sta_${c}_tree.log
  if [ -z "$logs" ]; then
    spef=$dir/rc/${top}_$rc.spef
    # each RC corner once per run (a few seconds), never a stale one
    case " $done_rc " in *" $rc "*) ;; *)
      mkdir -p "$dir/rc"; done_rc="$done_rc $rc"
      ODB=$res_dir/6_final.odb RC=$rc SPEF=$spef openroad -exit -no_init "$here/block_rc.tcl" >"$dir/rc/$rc.log" 2>&1 \
        && [ -s "$spef" ] && [ -s "$spef.rules" ] || { echo "FAIL extraction of RC corner $rc (see $dir/rc/$rc.log)" >"$res"; exit 1; }
    esac
    for t in 0 1; do
      l=$log; [ $t = 1 ] && l=$tlog
      TREE=$t LIBS=$b/lib/us_hs333__$lib.lib NETLIST=$res_dir/6_final.v TOP=$top SDC=$res_dir/6_final.sdc SPEF=$spef \
        sta -no_init -exit "$here/block_timing.tcl" >"$l" 2>&1 || { echo "FAIL sta $c did not run (see $l)" >"$res"; exit 1; }
    done
  fi
  v() { sed -n "s/^$1 //p" "$2" | tail -1; }
  regs=$(v REGS "$log"); ss=$(v WS_SETUP "$log"); sh=$(v WS_HOLD "$log")
  nsl=$(v MAX_SLEW_VIOL "$log"); ncap=$(v MAX_CAP_VIOL "$log"); nfo=$(v MAX_FANOUT_VIOL "$log")
  # the judged skew is the clock tree's (derates off); OpenSTA's skew with
  # the derates is shown beside it
  ks=$(v SKEW_SETUP "$tlog"); kh=$(v SKEW_HOLD "$tlog"); dks=$(v SKEW_SETUP "$log"); dkh=$(v SKEW_HOLD "$log")
  grep -q '^DERATE off' "$tlog" || ks=none
  warn=$(cat "$log" "$tlog" | grep -c -i -E '^(warning|error)' || true)
  # skew of either sign: its magnitude
  aks=${ks#-}; akh=${kh#-}
  line="$line $c (rc $rc): regs ${regs:-none}/$nff, setup slack ${ss:-none}, hold slack ${sh:-none}, tree skew setup ${ks:-none} hold ${kh:-none}"
  line="$line (derated ${dks:-none}/${dkh:-none}) ns, max slew/cap/fanout violations ${nsl:-none}/${ncap:-none}/${nfo:-none}, $warn warnings;"
  atleast "$ss" "$L_setup_slack_min" && atleast "$sh" "$L_hold_slack_min" || ok=0
  atmost "$aks" "$L_skew_max" && atmost "$akh" "$L_skew_max" || ok=0
  atmost "$nsl" "$L_max_slew_violations_max" && atmost "$ncap" "$L_max_cap_violations_max" \
    && atmost "$nfo" "$L_max_fanout_violations_max" && atmost "$warn" "$L_sta_warnings_max" || ok=0
  [ "$regs" = "$nff" ] && [ "$nff" -gt 0 ] || ok=0
done
lim="limits: setup >= $L_setup_slack_min, hold >= $L_hold_slack_min, |skew| <= $L_skew_max ns, violations <= $L_max_slew_violations_max/$L_max_cap_violations_max/$L_max_fanout_violations_max, warnings <= $L_sta_warnings_max"
if [ $ok = 1 ]; then echo "PASS$line $lim" >"$res"; else echo "FAIL$line $lim" >"$res"; exit 1; fi
