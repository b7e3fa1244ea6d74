#!/bin/bash
# Lines typed into Magic's console (its standard input, as a user types
# them) with the us package loaded and the hs333 template selected:
#   scripts/console.sh DIR OUTDIR LOG <<'EOF'
#   t TAG {us::char dice_tspc -corners {tt ss} -load {inv_1 x5}}
#   EOF
# Magic starts in DIR (nothing lands in the caller's folder) with
# us::outdir OUTDIR; `t TAG CMD` prints "DONE TAG: <result>" or
# "ERROR TAG: <message>".  Magic's output goes to LOG.  Exit status:
# Magic's.
dir=$1; outdir=$2; log=$3
root=$(cd "$(dirname "$0")/.." && pwd)
{ printf 'lappend auto_path %s\npackage require us\nus::template hs333\nset us::outdir %s\n' "$root/us" "$outdir"
  printf 'proc t {tag cmd} { if {[catch {uplevel #0 $cmd} e]} { puts "ERROR $tag: $e" } else { puts "DONE $tag: $e" } }\n'
  cat
  printf 'quit -noprompt\n'; } | (cd "$dir" && magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc") >"$log" 2>&1
