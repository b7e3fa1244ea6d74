#!/bin/bash
# Bad input must give a clear error and write nothing: an unknown drive, cell
# or template, a kit that is not the spec's (PDK=nokit, a PDK_ROOT without
# it), a missing PDK_ROOT, and each tool of scripts/check_env.sh missing in
# turn (a PATH that has every other tool, wherever they are installed).
#   Usage: badinput.sh RESULT
res=$1; root=$(cd "$(dirname "$0")/.." && pwd)
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
fail=""; ok=0
try() {  # try NAME EXPECTED-REGEX ENV... : run scripts/cell.tcl, expect failure + message + no output
  local name=$1 want=$2; shift 2
  local out=$tmp/$name
  env "$@" US_OUT=$out magic -dnull -noconsole -rcfile "$rc" "$root/scripts/cell.tcl" >"$tmp/$name.log" 2>&1
  local st=$?
  if [ $st -eq 0 ]; then fail="$fail $name:exit0"
  elif ! grep -q "ERROR: .*$want" "$tmp/$name.log"; then fail="$fail $name:message"
  elif [ -e "$out" ]; then fail="$fail $name:wrote-files"
  else ok=$((ok+1)); fi
}
mkdir -p "$tmp/nokit"
try drive  "inv has no drive '3'"         US_CELL="inv 3"
try cell   "unknown cell 'nand9'"         US_CELL="nand9 1"
try templ  "unknown template 'hs999'"     US_CELL="inv 1" US_TEMPLATE=hs999
# the environment check (make check-env, scripts/check_env.sh): expect a
# failure with the message, and nothing written anywhere under $tmp
envtry() {  # envtry NAME EXPECTED-REGEX ENV... (TARGET: make target, default check-env)
  local name=$1 want=$2; shift 2
  local before; before=$(find "$tmp" | sort)
  if env "$@" "$MAKE_BIN" -s -C "$root" B="$tmp/build" "${TARGET:-check-env}" >"$tmp/$name.envlog" 2>&1; then fail="$fail $name:exit0"
  elif ! grep -q "ERROR: .*$want" "$tmp/$name.envlog"; then fail="$fail $name:message"
  elif [ "$(find "$tmp" ! -name "$name.envlog" | sort)" != "$(echo "$before" | grep -v "$name.envlog")" ]; then fail="$fail $name:wrote-files"
  else ok=$((ok+1)); fi
}
MAKE_BIN=$(command -v make)
envtry pdk      "PDK_ROOT is not set"                 PDK_ROOT=
envtry nokit    "process kit 'nokit' is not supported" PDK=nokit
envtry nokitdir "PDK_ROOT is not set or has no sky130A" PDK_ROOT="$tmp/nokit"
envtry flow     "FLOW_HOME is not set"                FLOW_HOME=
envtry pyexe    "PYTHON_EXE is not set or has no klayout module" PYTHON_EXE=
envtry pyexenok "PYTHON_EXE is not set or has no klayout module" PYTHON_EXE="$(command -v false)"
# a cell built through make with the wrong kit: refused before Magic runs
TARGET=$tmp/build/cells/us_hs333__inv_1/.done envtry nokitcell "process kit 'nokit' is not supported" PDK=nokit
# each tool missing in turn: a bin folder of links to every other one
tools=$(sed -n 's/^TOOLS="\(.*\)"$/\1/p' "$root/scripts/check_env.sh")
[ -n "$tools" ] || fail="$fail tools:list-not-found"
for t in $tools; do
  bin=$tmp/bin_$t; mkdir -p "$bin"
  for o in $tools; do [ "$o" = "$t" ] || ln -s "$(command -v "$o")" "$bin/$o"; done
  envtry "tool_$t" "$t not found on PATH" PATH="$bin"
  rm -rf "$bin"
done
if [ -z "$fail" ]; then echo "PASS $ok bad inputs refused with a message, nothing written" >"$res"
else echo "FAIL$fail" >"$res"; exit 1; fi
