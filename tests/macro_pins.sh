#!/bin/bash
# Pin check (issue check 4) and LEF abstract check (check 5) of a built macro:
#   tests/macro_pins.sh NAME RESULT [pins|lef|all] [LEF GDS]
#   tests/macro_pins.sh --figs          the figures the checks get (below)
#   tests/macro_pins.sh --ports NAME    NAME's ports
# NAME's views are read from $US_OUT (default build/): macros/NAME/NAME.lef,
# gds/NAME.gds, and the ports from the LVS source macros/NAME/NAME.spice;
# LEF GDS name other copies (tests/macro_damage.sh).  tests/macro_pins.py
# does the checking; this passes it the template's site and track grid and
# the rule values the generator itself draws with (us::mc::rule, which falls
# back on us::fl::rule), so the check and the generator read one source.
# all (the default): RESULT's first line is PASS only when both checks pass.
# Exit status 1 on FAIL (the Makefile prints RESULT).
set -u
here=$(cd "$(dirname "$0")" && pwd); root=$(dirname "$here")

figs() {
  ROOT=$root tclsh <<'EOF'
set root $env(ROOT)
foreach f {template flop macro} { source [file join $root us $f.tcl] }
us::template hs333
set tr {}
dict for {l v} [us::T tracks] { dict set tr $l $v }
set width [dict create li1 [us::T li_w] met1 [us::mc::rule m1w] met2 [us::mc::rule m2w] \
               met3 [us::mc::rule m3w] met4 [us::mc::rule m4w]]
set space [dict create li1 [us::T li_sp] met1 [us::mc::rule m1sp] met2 [us::mc::rule m2sp] \
               met3 [us::mc::rule m3sp] met4 [us::mc::rule m4sp]]
set area [dict create met2 [us::mc::rule m2_area] met3 [us::mc::rule m3_area] met4 [us::mc::rule m4_area]]
puts [dict create lib [us::T lib] site_w [us::T site_w] row_h [us::T row_h] tracks $tr \
          width $width space $space area $area]
EOF
}

# the ports of NAME: the LVS source's .subckt line with its continuations
ports() {
  awk -v n="$1" '$1 == ".subckt" && $2 == n { on = 1; for (i = 3; i <= NF; i++) printf "%s ", $i; next }
                 on && $1 == "+" { for (i = 2; i <= NF; i++) printf "%s ", $i; next } { on = 0 }' "$2"
}

b=${US_OUT:-$root/build}
case ${1:-} in
  --figs) figs; exit ;;
  --ports) ports "$2" "$b/macros/$2/$2.spice"; exit ;;
esac
[ $# -ge 2 ] || { echo "usage: $0 NAME RESULT [pins|lef|all] [LEF GDS]" >&2; exit 2; }
name=$1; res=$2; mode=${3:-all}
lef=${4:-$b/macros/$name/$name.lef}; gds=${5:-$b/gds/$name.gds}
src=$b/macros/$name/$name.spice
mkdir -p "$(dirname "$res")"
fail() { echo "FAIL $*" >"$res"; exit 1; }
for f in "$lef" "$gds" "$src"; do [ -s "$f" ] || fail "$name: no $f"; done
fg=$(figs) || fail "$name: the template's figures (tclsh us/template.tcl us/macro.tcl) could not be read"
lib=$(echo "$fg" | sed -n 's/^lib \([^ ]*\) .*/\1/p')
case $name in "${lib}__"*) ;; *) fail "$name is not a macro of the template's library ${lib:-?}" ;; esac
pts=$(ports "$name" "$src")
[ -n "$pts" ] || fail "$name: no .subckt $name in $src"

one() {  # one mode into file $2
  rm -f "$2"
  klayout -b -r "$here/macro_pins.py" -rd mode="$1" -rd lef="$lef" -rd gds="$gds" -rd cell="$name" \
    -rd figs="$fg" -rd ports="$pts" -rd result="$2" >/dev/null 2>"$2.log"
  [ -s "$2" ] || echo "FAIL $1: klayout wrote no result ($(tail -1 "$2.log"))" >"$2"
  rm -f "$2.log"
}
case $mode in
  pins|lef) one "$mode" "$res" ;;
  all)
    one pins "$res.pins"; one lef "$res.lef"
    if head -1 "$res.pins" | grep -q ^PASS && head -1 "$res.lef" | grep -q ^PASS; then s=PASS; else s=FAIL; fi
    { echo "$s $name: $(head -1 "$res.pins" | cut -c1-200) | $(head -1 "$res.lef" | cut -c1-200)"
      cat "$res.pins" "$res.lef"; } >"$res"
    rm -f "$res.pins" "$res.lef" ;;
  *) fail "mode '$mode': pins, lef or all" ;;
esac
head -1 "$res" | grep -q ^PASS
