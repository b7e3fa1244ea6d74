#!/bin/bash
# Our flip-flops beside the kit's sky130_fd_sc_hs__dfxtp_1 (extracted from its
# GDS into build/kit), all through the same functional bench on extracted
# netlists with C: 40 random bits at 2 ns, 5 inv_1 loads, tt and ss.
#   tests/ff_compare.sh <report>
set -eu
rep=$1
root=$(cd "$(dirname "$0")/.." && pwd)
B=$root/build
out=$B/kit/compare; mkdir -p "$out"
declare -A net area
for c in msdff_1 dice_tspc_1 cpser_1; do
  n=us_hs333__$c; net[$c]=$B/cells/$n/$n.pex.spice
  area[$c]=$(awk '/SIZE/{printf "%.2f", $2*$4; exit}' $B/cells/$n/$n.lef)
done
net[dfxtp_1]=$B/kit/sky130_fd_sc_hs__dfxtp_1.pex.spice
area[dfxtp_1]=$(awk '/MACRO sky130_fd_sc_hs__dfxtp_1/{m=1} m&&/SIZE/{printf "%.2f", $2*$4; exit}' \
  "$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef")
# no more runs at a time than cores
ncpu=$(nproc); pids=()
for c in dfxtp_1 msdff_1 dice_tspc_1 cpser_1; do
  for k in tt ss; do
    while [ "$(jobs -rp | wc -l)" -ge "$ncpu" ]; do wait -n || true; done
    python3 "$root/tests/benches/ff_func.py" $c $k --netlist "${net[$c]}" --out "$out" func \
      >"$out/$c.$k.txt" 2>"$out/$c.$k.err" & pids+=($!)
  done
done
for p in "${pids[@]}"; do wait $p || true; done
num() { sed -n "s/.*$2 \([0-9.]*\) ps.*/\1/p" "$out/$1.txt" | head -1; }
{
  echo "Flip-flops beside sky130_fd_sc_hs__dfxtp_1 (tests/ff_compare.sh, generated)"
  echo "All extracted with C (ours from the build, dfxtp_1 from the kit GDS by scripts/kit_extract.tcl),"
  echo "same bench: tests/benches/ff_func.py func, 40 random bits (21 distractors), T = 2 ns, 5 inv_1 loads."
  echo "energy = cell supply energy per cycle at this random data (about 50 % activity)."
  echo
  printf "%-12s %8s %6s  %-4s %5s %9s %9s %9s %7s  %s\n" cell area_um2 ratio corner func clkQ_rise clkQ_fall energy_fJ ratio_E "clk-Q ratio r/f"
  for c in dfxtp_1 msdff_1 dice_tspc_1 cpser_1; do
    for k in tt ss; do
      f=$out/$c.$k.txt; v=$(cut -c1-4 "$f")
      r=$(sed -n 's/.*clk-Q rise \([0-9.]*\) ps.*/\1/p' "$f"); fl=$(sed -n 's/.*fall \([0-9.]*\) ps (max.*/\1/p' "$f")
      e=$(sed -n 's/.*(\([0-9.]*\) fJ per cycle).*/\1/p' "$f")
      g=$out/dfxtp_1.$k.txt
      r0=$(sed -n 's/.*clk-Q rise \([0-9.]*\) ps.*/\1/p' "$g"); f0=$(sed -n 's/.*fall \([0-9.]*\) ps (max.*/\1/p' "$g")
      e0=$(sed -n 's/.*(\([0-9.]*\) fJ per cycle).*/\1/p' "$g")
      printf "%-12s %8s %6.2f  %-4s %5s %9s %9s %9s %7.2f  %.2f/%.2f\n" $c ${area[$c]} \
        $(echo "${area[$c]} / ${area[dfxtp_1]}" | bc -l) $k "$v" "${r:-n/a}" "${fl:-n/a}" "${e:-n/a}" \
        $(echo "${e:-0} / $e0" | bc -l) $(echo "${r:-0} / $r0" | bc -l) $(echo "${fl:-0} / $f0" | bc -l)
    done
  done
} >"$rep.tmp"
mv "$rep.tmp" "$rep"
cat "$rep"
