#!/bin/bash
# A regbank macro's clock tree as OpenSTA sees it, at one corner of the spec
# (issue 14): our cells' Liberty of that corner, the macro's structural
# netlist and the SPEF of its wiring from Magic's extraction (both written by
# tests/macro_spef.py beside the result: <macro>_struct.v, <macro>.spef,
# spef.txt), a clock on the macro's clock pin (USE CLOCK in its LEF) with the
# period of the spec's block_sdc clock, the input transition of the
# characterization's reference point (us::charcfg slews at the cin point's
# index, us/char.tcl), the propagated clock (tests/macro_sta.tcl).
# Figures: the rise latency (insertion delay) at every flip-flop's CLK pin,
# min and max over them, the skew max - min, and OpenSTA's own skew figures
# (report_clock_latency; report_clock_skew, which needs register-to-register
# paths and finds none in the macro alone).  The parasitics are Magic's
# extraction, one for every corner.  FAIL on an OpenSTA warning or error, or
# unless every flip-flop of the macro (the width of its D bus) is a register
# whose CLK pin has a latency.
#   tests/macro_sta.sh <macro> <corner> <result>    (US_OUT: the build, default build/)
#       e.g. tests/macro_sta.sh us_hs333__regbank_64x8 tt build/test/us_hs333__regbank_64x8/sta_skew_tt.txt
# The OpenSTA log is sta_skew_<corner>.log beside the result.
set -u
name=$1; corner=$2; res=$3
root=$(cd "$(dirname "$0")/.." && pwd)
b=${US_OUT:-$root/build}
dir=$(dirname "$res"); mkdir -p "$dir"
log=$dir/sta_skew_$corner.log
fail() { echo "FAIL sta $corner: $*" >"$res"; exit 1; }
spec() {
  if ! _s=$(tclsh "$root/scripts/spec.tcl" "$@" 2>&1) || [ -z "$_s" ]; then fail "spec: $* $_s"; fi
}
spec get corners "$corner" lib; lib=$b/lib/${name%%__*}__$_s.lib
spec get block_sdc clock name; clkname=$_s
spec get block_sdc clock period; period=$_s
slew=$(cd "$root" && tclsh <<'EOF' 2>&1
source us/char.tcl
puts [lindex [us::ch::cfg slews] [lindex [us::ch::cfg cin_point] 0]]
EOF
) || fail "no reference input transition from us::charcfg: $slew"
mdir=$b/macros/$name
clkport=$(awk '/^ *PIN /{p=$2} /^ *USE CLOCK/{print p}' "$mdir/$name.lef")
[ "$(echo "$clkport" | wc -w)" = 1 ] || fail "not one USE CLOCK pin in $name.lef: '$clkport'"
nff=$(sed -n 's/^ *input *\[ *\([0-9]*\) *: *\([0-9]*\) *\] *D *;.*/\1 \2/p' "$mdir/$name.v" | awk '{print ($1 > $2 ? $1 - $2 : $2 - $1) + 1}')
[ -n "$nff" ] || fail "no D bus in $name.v"
head -1 "$dir/spef.txt" 2>/dev/null | grep -q '^PASS' || fail "no netlist and SPEF (spef.txt: $(head -1 "$dir/spef.txt" 2>/dev/null))"
[ -f "$lib" ] || fail "no Liberty $(basename "$lib")"
LIB=$lib NETLIST=$dir/${name}_struct.v TOP=$name SPEF=$dir/$name.spef CLKPORT=$clkport CLKNAME=$clkname \
  PERIOD=$period SLEW=$slew sta -no_init -exit "$root/tests/macro_sta.tcl" >"$log" 2>&1 \
  || fail "OpenSTA did not run (see $(basename "$log"))"
warn=$(grep -c -i -E '^(warning|error)' "$log")
regs=$(sed -n 's/^REGS //p' "$log"); pins=$(sed -n 's/^CLKPINS //p' "$log")
noclk=$(grep -c '^NOCLK ' "$log")
read -r nlat lmin lmax <<<"$(awk '/^LAT /{n++; if (n == 1 || $3 < lo) lo = $3; if (n == 1 || $4 > hi) hi = $4}
  END {if (n) printf "%d %.4f %.4f", n, lo, hi; else print "0 - -"}' "$log")"
skew=$(awk -v a="$lmin" -v b="$lmax" 'BEGIN {if (a == "-") print "-"; else printf "%.4f", b - a}')
# report_clock_latency: the skew line of the rise -> rise section
lskew=$(awk '/^rise -> rise/{r=1} /^fall -> fall/{r=0} r && $NF == "skew" {print $(NF-1)}' "$log" | head -1)
if grep -q 'No launch/capture paths found' "$log"; then
  kskew="report_clock_skew: no launch/capture paths"
else
  kskew="report_clock_skew $(awk '/^Clock /{s=1} s && $NF ~ /^-?[0-9.]+$/ {v=$NF} END {print v}' "$log")"
fi
ok=1
[ "$warn" = 0 ] || ok=0
[ "$regs" = "$nff" ] && [ "$pins" = "$nff" ] && [ "$nlat" = "$nff" ] && [ "$noclk" = 0 ] || ok=0
line="sta $corner: latency min $lmin max $lmax ns, skew $skew ns (report_clock_latency ${lskew:-none}; $kskew), $nlat/$nff flip-flops' CLK latencies"
line="$line, $regs registers, $warn warnings (Liberty $(basename "$lib"), period $period ns, CLK transition $slew ns, Magic C lumped)"
if [ $ok = 1 ]; then echo "PASS $line" >"$res"; else echo "FAIL $line" >"$res"; exit 1; fi
