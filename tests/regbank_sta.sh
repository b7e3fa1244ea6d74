#!/bin/bash
# The regbank macro's own Liberty in use (issue 14), at one corner of the
# spec: OpenSTA reads our cells' Liberty and the macro's
# (<lib>__<macro>__<corner lib>.lib) with the case tests/cases/regbank_sta
# (input ports -> buf_2 -> the macro's D, its Q -> buf_2 -> output ports,
# the clock port to its CLK) and the case's SDC, which tests/sdc_check.tcl
# first compares value by value with the spec's block_sdc
# (tests/regbank_sta.tcl).  Figures: the worst setup and hold slack of the
# in -> D paths (the macro's setup/hold against CLK) and of the
# CLK -> Q -> out paths, over every bit.  FAIL on an SDC that is not the
# spec's, an OpenSTA warning or error (check_setup's included), a macro
# that is not one register, or a bit without a constrained setup and hold
# path of either kind.
#   tests/regbank_sta.sh <macro> <corner> <result>     (US_OUT: the build, default build/)
#       e.g. tests/regbank_sta.sh us_hs333__regbank_64x8 tt build/test/us_hs333__regbank_64x8/regbank_sta_tt.txt
# The OpenSTA log is regbank_sta_<corner>.log beside the result.
set -u
name=$1; corner=$2; res=$3
root=$(cd "$(dirname "$0")/.." && pwd)
b=${US_OUT:-$root/build}
case_dir=$root/tests/cases/regbank_sta
top=regbank_top; inst=u_rb
dir=$(dirname "$res"); mkdir -p "$dir"
log=$dir/regbank_sta_$corner.log
fail() { echo "FAIL regbank_sta $corner: $*" >"$res"; exit 1; }
spec() {
  if ! _s=$(tclsh "$root/scripts/spec.tcl" "$@" 2>&1) || [ -z "$_s" ]; then fail "spec: $* $_s"; fi
}
spec get corners "$corner" lib; clib=$_s
spec get block_sdc clock name; clkname=$_s
cells_lib=$b/lib/${name%%__*}__$clib.lib
macro_lib=$b/lib/${name}__$clib.lib
for f in "$cells_lib" "$macro_lib"; do [ -f "$f" ] || fail "no Liberty $(basename "$f")"; done
grep -q "^ *$name $inst " "$case_dir/$top.v" || fail "$top.v has no $name $inst"
width=$(sed -n 's/^ *input *\[ *\([0-9]*\) *: *\([0-9]*\) *\] *D *;.*/\1 \2/p' "$b/macros/$name/$name.v" | awk '{print ($1 > $2 ? $1 - $2 : $2 - $1) + 1}')
[ -n "$width" ] || fail "no D bus in $name.v"
# the case's SDC is the spec's block_sdc
tclsh "$root/tests/sdc_check.tcl" "$dir/regbank_sdc.txt" $top --sdc "$case_dir/$top.sdc" "$case_dir/$top.v" >/dev/null 2>&1
head -1 "$dir/regbank_sdc.txt" 2>/dev/null | grep -q '^PASS' || fail "$top.sdc is not the spec's block_sdc: $(sed -n 2,3p "$dir/regbank_sdc.txt" 2>/dev/null | tr '\n' ' ')"
LIBS="$cells_lib $macro_lib" NETLIST=$case_dir/$top.v TOP=$top SDC=$case_dir/$top.sdc INST=$inst WIDTH=$width CLKNAME=$clkname \
  sta -no_init -exit "$root/tests/regbank_sta.tcl" >"$log" 2>&1 || fail "OpenSTA did not run (see $(basename "$log"))"
warn=$(grep -c -i -E '^(warning|error)' "$log")
unc=$(grep -c '^UNCONSTRAINED ' "$log")
regs=$(sed -n 's/^REGS //p' "$log")
# worst setup and hold slack and the count of bits of each kind of path
worst() { awk -v k="$1" '$1 == k {n++; if (n == 1 || $3 < s) s = $3; if (n == 1 || $4 < h) h = $4}
  END {if (n) printf "%d %.4f %.4f", n, s, h; else print "0 - -"}' "$log"; }
read -r nd ds dh <<<"$(worst IN_D)"
read -r nq qs qh <<<"$(worst Q_OUT)"
ok=1
[ "$warn" = 0 ] && [ "$unc" = 0 ] && [ "$regs" = "1 $inst" ] && [ "$nd" = "$width" ] && [ "$nq" = "$width" ] || ok=0
line="regbank_sta $corner: in->D setup slack $ds hold slack $dh ns ($nd/$width bits), CLK->Q->out setup slack $qs hold slack $qh ns ($nq/$width bits)"
line="$line, registers: ${regs:-none}, $unc unconstrained, $warn warnings (Liberty $(basename "$cells_lib") and $(basename "$macro_lib"), SDC as the spec's block_sdc)"
if [ $ok = 1 ]; then echo "PASS $line" >"$res"; else echo "FAIL $line" >"$res"; exit 1; fi
