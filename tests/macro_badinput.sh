#!/bin/bash
# The macro generator, typed in Magic's console (commands on Magic's
# standard input): bad parameters are refused with a message naming the
# culprit and nothing is written; the small variant typed there equals the
# build's (the same parameters give the same .mag).
#   Usage: macro_badinput.sh BUILD RESULT
b=$1; res=$2; root=$(cd "$(dirname "$0")/.." && pwd)
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
mkdir -p "$(dirname "$res")"
# a build folder of its own that sees the built cells
mkdir -p "$tmp/out"; ln -s "$b/cells" "$tmp/out/cells"; ln -s "$b/lef" "$tmp/out/lef"
console() {  # console LOG TEMPLATE-COMMAND MACRO-COMMAND: type them into Magic
  printf 'lappend auto_path %s\npackage require us\n%s\nset us::outdir %s\nif {[catch {%s} e]} { puts "ERROR: $e" } else { puts "BUILT $e" }\nquit -noprompt\n' \
    "$root/us" "$2" "$tmp/out" "$3" | magic -dnull -noconsole -rcfile "$rc" >"$1" 2>&1
}
fail=""; ok=0
try() {  # try NAME EXPECTED-REGEX ARGS...
  local name=$1 want=$2; shift 2
  local tmpl="us::template hs333"
  [ "$name" = notemplate ] && tmpl=""
  console "$tmp/$name.log" "$tmpl" "us::macro $*"
  if grep -q "^BUILT" "$tmp/$name.log"; then fail="$fail $name:built"
  elif ! grep -q "ERROR: .*$want" "$tmp/$name.log"; then fail="$fail $name:message"
  elif [ -e "$tmp/out/macros" ] || [ -e "$tmp/out/gds" ]; then fail="$fail $name:wrote-files"
  else ok=$((ok+1)); fi
}
try notmultiple "-bits 60 is not a multiple of -cols 8"       regbank -bits 60 -cols 8
try rows        "6 rows: an H-tree needs a power of two"       regbank -bits 48 -cols 8
try nocell      "-cell 'nand9_1' is not a cell of the library" regbank -cell nand9_1
try notff       "-cell 'clkbuf_4' is not a flip-flop"          regbank -cell clkbuf_4
try tree        "-tree 'x': only h"                            regbank -tree x
try pins        "-pins 'met6': the template has no track grid" regbank -pins met6
try option      "unknown option '-colz'"                       regbank -colz 8
try kind        "unknown macro 'ram'"                          ram -bits 8
try notemplate  "no template selected"                         regbank
# the small variant as typed, beside the build's copy
console "$tmp/typed.log" "us::template hs333" "us::macro regbank -bits 16 -cols 4 -tree h -pins met2"
n=us_hs333__regbank_16x4
if ! grep -q "^BUILT $n" "$tmp/typed.log"; then fail="$fail typed:$(grep -m1 ERROR "$tmp/typed.log" | cut -c1-80)"
elif ! diff -q <(grep -v '^timestamp ' "$tmp/out/macros/$n/$n.mag") <(grep -v '^timestamp ' "$b/macros/$n/$n.mag") >/dev/null; then fail="$fail typed:mag-differs"
else ok=$((ok+1)); fi
if [ -z "$fail" ]; then echo "PASS $ok: 9 bad parameters refused with a message, nothing written; $n typed in the console equals the build's" >"$res"
else echo "FAIL$fail" >"$res"; exit 1; fi
