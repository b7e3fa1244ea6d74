#!/bin/bash
# The three console commands (issue 14), typed in Magic's console (commands
# on Magic's standard input) in a build folder of their own:
#   us::cell clkbuf 8       returns its files: .mag/.lef/.v equal the build's
#                           (but Magic's timestamp line), its .tbl files equal
#                           the build's, the cell group of its Liberty file
#                           per corner equals the one in build/lib/
#   us::char dice_tspc -corners <the spec's> -load {inv_1 x5}
#                           typed in Magic by the build itself (it makes
#                           dice_tspc_1's tables so): judged from its log,
#                           it returned the .tbl file of each corner
#   us::views inv_1         reuses the build's .tbl files (newer than the
#                           .pex.spice): .lef/.v equal, Liberty cell groups equal
#   us::views regbank       the product: reuses the build's characterization;
#                           its Liberty files, .v and .lef equal the build's
# Bad input to each (an unknown cell or macro, the made-up corner nocorner,
# a malformed -load, a function of several drives, a cell or macro not
# built) is refused with a message naming the culprit, nothing is written
# under the folder, and the same console then runs us::views inv_1 from
# the folder it was in.
#   Usage: console.sh BUILD RESULT
b=$1; res=$2; root=$(cd "$(dirname "$0")/.." && pwd)
L=us_hs333
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
mkdir -p "$(dirname "$res")"
corners=$(tclsh "$root/scripts/spec.tcl" corners) || { echo "FAIL no corners from the spec" >"$res"; exit 1; }
libof() { tclsh "$root/scripts/spec.tcl" get corners "$1" lib; }
# the folder: a copy of inv_1 (the characterization's load; us::views
# rewrites its views) and of its .tbl files (times kept: newer than its
# .pex.spice, so us::views reuses them); dice_tspc_1 linked (only read)
out=$tmp/out
mkdir -p "$out/cells/${L}__inv_1"
cp -p "$b/cells/${L}__inv_1/${L}__inv_1".{mag,lef,v,pex.spice,lvs.spice} "$out/cells/${L}__inv_1/"
for c in $corners; do mkdir -p "$out/char/$c"; cp -p "$b/char/$c/${L}__inv_1.tbl" "$out/char/$c/"; done
ln -s "$b/cells/${L}__dice_tspc_1" "$out/cells/${L}__dice_tspc_1"
touch "$tmp/stamp"
# console LOG TCL: type the lines into Magic (scripts/console.sh; started
# in the scratch folder: nothing lands in the caller's).  t TAG CMD prints
# "DONE TAG: <result>" or "ERROR TAG: <message>"
console() { printf '%s\n' "$2" | "$root/scripts/console.sh" "$tmp" "$out" "$1"; }
fail=""; ok=0
# the result of TAG in LOG (one line)
done_of() { sed -n "s/^DONE $2: //p" "$1" | head -1; }
# the cell group NAME of a Liberty file
cellgroup() { awk -v h="    cell (\"$2\") {" '$0 == h {p=1} p {print} p && $0 == "    }" {exit}' "$1"; }
# same LOG TAG EXT... : the returned .EXT files of the cell equal the build's
# (.mag without its timestamp line; .tbl byte for byte; .lib: the cell group)
same() {
  local log=$1 tag=$2 n=$3; shift 3
  local files; files=$(done_of "$log" "$tag")
  if [ -z "$files" ]; then fail="$fail $tag:$(grep -m1 "^ERROR $tag" "$log" | cut -c1-100 | tr ' ' _)"; return; fi
  for f in $files; do [ -f "$f" ] || fail="$fail $tag:returned-missing-$(basename "$f")"; done
  local want=""
  for e in "$@"; do
    case $e in
      tbl) for c in $corners; do want="$want $out/char/$c/$n.tbl"; done ;;
      lib) for c in $corners; do want="$want $out/cells/$n/${n}__$(libof "$c").lib"; done ;;
      gds) want="$want $out/gds/$n.gds" ;;
      *)   want="$want $out/cells/$n/$n.$e" ;;
    esac
  done
  for f in $want; do
    case " $files " in *" $f "*) ;; *) fail="$fail $tag:not-returned-$(basename "$f")"; continue ;; esac
    case $f in
      *.mag|*.lef|*.v) cmp -s <(grep -v '^timestamp ' "$f") <(grep -v '^timestamp ' "$b/cells/$n/$(basename "$f")") || fail="$fail $tag:$(basename "$f")-differs" ;;
      *.tbl) cmp -s "$f" "$b/char/$(basename "$(dirname "$f")")/$n.tbl" || fail="$fail $tag:$(basename "$(dirname "$f")")-tbl-differs" ;;
      *.lib) local c=${f##*__}; c=${c%.lib}
             [ -n "$(cellgroup "$f" "$n")" ] && cmp -s <(cellgroup "$f" "$n") <(cellgroup "$b/lib/${L}__$c.lib" "$n") \
               || fail="$fail $tag:$c-liberty-cell-differs" ;;
    esac
  done
  [ -n "$want" ] && ok=$((ok+1))
}

# 1. bad input, then a good command in the same console
tags=(); cmds=(); wants=()
bad() { tags+=("$1"); cmds+=("$2"); wants+=("$3"); }  # bad TAG COMMAND MESSAGE
bad cell_fn      "us::cell nand9 1"                      "unknown cell 'nand9'"
bad cell_drive   "us::cell inv 3"                        "inv has no drive '3'"
bad char_cell    "us::char nand9_1"                      "cell '${L}__nand9_1' has no build files"
bad char_drives  "us::char inv"                          "'inv' has 6 drives"
bad char_corner  "us::char dice_tspc -corners nocorner"  "unknown corner 'nocorner'"
bad char_load    "us::char dice_tspc -load {inv_1 5}"    "malformed -load 'inv_1 5'"
bad char_loadc   "us::char dice_tspc -load {nand9_1 x5}" "malformed -load 'nand9_1 x5': unknown cell 'nand9_1'"
bad views_cell   "us::views nand9_1"                     "unknown cell or macro 'nand9_1'"
bad views_macro  "us::views ram"                         "unknown cell or macro 'ram'"
bad views_corner "us::views inv_1 -corners nocorner"     "unknown corner 'nocorner'"
bad views_nocell "us::views clkbuf_8"                    "cell ${L}__clkbuf_8 is not built"
bad views_mbuilt "us::views regbank_16x4"                "macro '${L}__regbank_16x4' is not built"
bad views_mkind  "us::views regbank"                     "macro '${L}__regbank_64x8' is not built"
tcl='puts "PWD [pwd]"'
for i in "${!tags[@]}"; do tcl="$tcl
t ${tags[$i]} {${cmds[$i]}}"; done
tcl="$tcl
puts \"NEW [exec find $out -newer $tmp/stamp </dev/null]\"
t views_inv {us::views inv_1}
puts \"PWD [pwd]\""
t0=$(date +%s)
console "$tmp/bad.log" "$tcl"
for i in "${!tags[@]}"; do
  tag=${tags[$i]}
  if grep -q "^DONE $tag:" "$tmp/bad.log"; then fail="$fail $tag:accepted"
  elif ! grep -F "ERROR $tag: " "$tmp/bad.log" | grep -qF "${wants[$i]}"; then fail="$fail $tag:message"
  else ok=$((ok+1)); fi
done
new=$(sed -n 's/^NEW //p' "$tmp/bad.log")
[ -z "$new" ] && grep -q '^NEW' "$tmp/bad.log" || fail="$fail bad:wrote-files($(echo $new | tr ' ' ,))"
[ "$(grep '^PWD' "$tmp/bad.log" | sort -u | wc -l)" = 1 ] || fail="$fail bad:folder-changed"
same "$tmp/bad.log" views_inv ${L}__inv_1 lef v lib
t1=$(date +%s)
# 2. us::cell in the console: paint, extract, views, characterization, Liberty
console "$tmp/cell.log" "t cell {us::cell clkbuf 8}"
same "$tmp/cell.log" cell ${L}__clkbuf_8 mag lef v pex.spice lvs.spice gds tbl lib
t2=$(date +%s)
# 3. us::char on a flip-flop, by its function: the build types this very
#    command in Magic's console for dice_tspc_1's tables (the Makefile's
#    rule: build/char/console_char.tcl, its log console_char.log), so its
#    result is judged here rather than simulated a second time: the
#    command as typed, and it returned the .tbl file of each corner of the
#    spec, in order, each written after the command was
cmd="t char {us::char dice_tspc -corners {$corners} -load {inv_1 x5}}"
if [ "$(cat "$b/char/console_char.tcl" 2>/dev/null)" != "$cmd" ]; then fail="$fail char:not-typed-as:$(head -1 "$b/char/console_char.tcl" 2>/dev/null | tr ' ' _)"
else
  files=$(done_of "$b/char/console_char.log" char)
  want=$(for c in $corners; do printf '%s ' "$b/char/$c/${L}__dice_tspc_1.tbl"; done)
  if [ -z "$files" ]; then
    e=$(grep -m1 '^ERROR char' "$b/char/console_char.log" 2>/dev/null | cut -c1-100 | tr ' ' _)
    fail="$fail char:${e:-no-DONE-line-in-console_char.log}"
  elif [ "$files" != "${want% }" ]; then fail="$fail char:returned-$(echo $files | tr ' ' ,)"
  else
    cok=1
    for f in $files; do [ -s "$f" ] && [ "$f" -nt "$b/char/console_char.tcl" ] || { fail="$fail char:$(basename "$f")-not-written"; cok=0; }; done
    [ $cok = 1 ] && ok=$((ok+1))
  fi
fi
t3=$(date +%s)
# 4. us::views on a macro, by its kind (regbank: the defaults, the product):
#    its built files copied (times kept: the build's characterization is
#    newer than its extraction, so it is reused) and the cells it reads
#    linked; its Liberty of each corner, Verilog (with specify) and LEF
#    equal the build's
m=${L}__regbank_64x8
mkdir -p "$out/macros/$m"
cp -p "$b/macros/$m/$m".{pex.spice,spice,lef,v,figures} "$out/macros/$m/"
for c in $corners; do cp -p "$b/char/$c/$m.tbl" "$out/char/$c/"; done
for d in "$b"/cells/*; do [ -e "$out/cells/$(basename "$d")" ] || ln -s "$d" "$out/cells/$(basename "$d")"; done
console "$tmp/macro.log" "t macro {us::views regbank}"
files=$(done_of "$tmp/macro.log" macro)
if [ -z "$files" ]; then fail="$fail macro:$(grep -m1 '^ERROR macro' "$tmp/macro.log" | cut -c1-100 | tr ' ' _)"
else
  mok=1
  for c in $corners; do
    f=$out/lib/${m}__$(libof "$c").lib
    case " $files " in *" $f "*) cmp -s "$f" "$b/lib/$(basename "$f")" || { fail="$fail macro:$c-liberty-differs"; mok=0; } ;;
      *) fail="$fail macro:not-returned-$(basename "$f")"; mok=0 ;; esac
  done
  for e in v lef; do
    f=$out/macros/$m/$m.$e
    case " $files " in *" $f "*) cmp -s "$f" "$b/macros/$m/$m.$e" || { fail="$fail macro:$e-differs"; mok=0; } ;;
      *) fail="$fail macro:not-returned-$m.$e"; mok=0 ;; esac
  done
  [ $mok = 1 ] && ok=$((ok+1))
fi
t4=$(date +%s)

n=${#tags[@]}
if [ -z "$fail" ]; then
  echo "PASS $ok: $n bad inputs to us::cell, us::char, us::views refused naming the culprit, nothing written, the console goes on (us::views inv_1); us::cell clkbuf 8, us::views inv_1, us::views regbank typed in Magic return their files, equal to the build's; us::char dice_tspc -corners {$corners} -load {inv_1 x5}, typed in Magic by the build, returned its .tbl files" >"$res"
else
  echo "FAIL$fail" >"$res"
fi
echo "times: bad input + us::views inv_1 $((t1-t0)) s, us::cell clkbuf 8 $((t2-t1)) s, us::char dice_tspc (the build's) $((t3-t2)) s, us::views regbank $((t4-t3)) s" >>"$res"
head -1 "$res" | grep -q ^PASS
