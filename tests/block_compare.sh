#!/bin/sh
# The block beside the same netlist on the kit's cells (stock sky130hs
# platform; inv_12 -> inv_16, the kit has no inv_12; each of our three
# flip-flops -> dfxtp_1).  Runs the kit flow in
# build/flow_kit and writes a short table.   Usage: block_compare.sh BUILD OUT
set -e
b=$1; out=$2; here=$(cd "$(dirname "$0")" && pwd)
fk=$b/flow_kit; rm -rf "$fk"; mkdir -p "$fk"
sed -E 's/us_hs333__inv_12/sky130_fd_sc_hs__inv_16/; s/us_hs333__(msdff|dice_tspc|cpser)_1/sky130_fd_sc_hs__dfxtp_1/; s/us_hs333__/sky130_fd_sc_hs__/g' "$here/cases/block/block.v" >"$fk/block_kit.v"
( cd "$fk" && env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$here/cases/block_kit/config.mk" WORK_HOME="$fk" NUM_CORES="$(nproc)" >flow.log 2>&1 )
stats() {  # stats RESULTS LOGS LIB OUT SSLIB
  ODB=$1/6_final.odb LIBS=$3 SDC=$1/6_final.sdc OUT=$4 openroad -exit -no_init "$here/block_stats.tcl" >"$4.log" 2>&1
  for k in tt:$3 ${5:+ss:$5}; do
    # the parasitics of the RC corner the spec pairs with the corner
    rc=$(tclsh "$here/../scripts/spec.tcl" get corners "${k%%:*}" rc)
    ODB=$1/6_final.odb RC=$rc SPEF=$4.$rc.spef openroad -exit -no_init "$here/block_rc.tcl" >"$4.$rc.log" 2>&1
    # slacks with the SDC's derates; skew of the clock tree (derates off, as
    # tests/block_sta.sh judges it)
    for t in 0 1; do
      TREE=$t LIBS=${k#*:} NETLIST=$1/6_final.v TOP=us_block SDC=$1/6_final.sdc SPEF=$4.$rc.spef \
        sta -no_init -exit "$here/block_timing.tcl" >"$4.${k%%:*}.$t.log" 2>&1
    done
    for f in WS_SETUP WS_HOLD SKEW_SETUP REGS; do
      u=_ns; [ $f = REGS ] && u=
      t=0; [ $f = SKEW_SETUP ] && t=1
      echo "${k%%:*}_$(echo $f | tr A-Z a-z)$u $(sed -n "s/^$f //p" "$4.${k%%:*}.$t.log")" >>"$4"
    done
  done
  echo "wirelength_um $(sed -n 's/^Total wire length = \([0-9.]*\) um\./\1/p' "$2/5_2_route.log" | tail -1)" >>"$4"
  echo "drt_violations $(grep 'Number of violations' "$2/5_2_route.log" | tail -1 | sed 's/.*= *\([0-9]*\).*/\1/')" >>"$4"
  echo "logic_cells $(grep -c '^ *sky130_fd_sc_hs__\|^ *us_hs333__' "$1/6_final.v")" >>"$4"
}
stats "$b/flow/results/us_hs333/us_block/base" "$b/flow/logs/us_hs333/us_block/base" "$b/lib/us_hs333__tt_025C_1v80.lib" "$fk/ours.txt" \
  "$b/lib/us_hs333__ss_100C_1v60.lib"
kl=$FLOW_HOME/platforms/sky130hs/lib
# the sky130hs platform has no ss Liberty (tt_025C and tt_100C only): tt only
stats "$fk/results/sky130hs/us_block_kit/base" "$fk/logs/sky130hs/us_block_kit/base" "$kl/sky130_fd_sc_hs__tt_025C_1v80.lib" "$fk/kit.txt"
{
  echo "The routed block (tests/cases/block, $(grep -c 'us_hs333__' "$here/cases/block/block.v") cells) on us_hs333 and on sky130_fd_sc_hs"
  echo "(same netlist, cells renamed; stock sky130hs platform for the kit; tt Liberty of each; every"
  echo "instance but the flip-flops dont_touch; CTS on each platform's own buffers; power: OpenSTA at 0.1"
  echo "input activity, the block's SDC (spec block_sdc); slack and skew: OpenSTA, propagated clock, SPEF from"
  echo "OpenRCX with the kit's rules of the RC corner the spec pairs with each corner (tt $(tclsh "$here/../scripts/spec.tcl" get corners tt rc),"
  echo "ss $(tclsh "$here/../scripts/spec.tcl" get corners ss rc)); slacks with the SDC's derates, skew of the clock tree (derates off);"
  echo "the sky130hs platform has no ss Liberty, so the ss rows are ours only)."
  printf '%-18s %12s %12s %8s\n' figure us_hs333 hs ratio
  for k in core_area_um2 logic_cells wirelength_um power_total_W drt_violations \
           tt_regs tt_ws_setup_ns tt_ws_hold_ns tt_skew_setup_ns ss_ws_setup_ns ss_ws_hold_ns ss_skew_setup_ns; do
    o=$(sed -n "s/^$k //p" "$fk/ours.txt"); s=$(sed -n "s/^$k //p" "$fk/kit.txt")
    # a ratio of skews (a few ps either sign) says nothing: none
    r=$(awk -v a="$o" -v c="$s" -v k="$k" 'BEGIN { if (k !~ /skew/ && a != "" && c != "" && c+0 != 0) printf "%.2f", a/c; else print "-" }')
    printf '%-18s %12s %12s %8s\n' "$k" "${o:--}" "${s:--}" "$r"
  done
} >"$out"
cat "$out"
