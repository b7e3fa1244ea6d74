#!/bin/bash
# The committed small views (cells/<c>/<name>.{mag,lef,v}; a macro's folder
# also holds its LVS netlist, .spice) equal the ones the build regenerated.
# Magic's .mag "timestamp" line records when it was saved and is the only
# line left out.   Usage: views_equal.sh CELLDIR BUILDDIR NAME RESULT [EXTENSIONS]
set -e
src=$1; bld=$2; n=$3; res=$4; exts=${5:-mag lef v}
mkdir -p "$(dirname "$res")"
bad=""
for e in $exts; do
  a=$src/$n.$e; b=$bld/$n.$e
  if [ ! -f "$a" ]; then bad="$bad $e:missing"; continue; fi
  if ! diff -q <(grep -v '^timestamp ' "$a") <(grep -v '^timestamp ' "$b") >/dev/null 2>&1; then bad="$bad $e:differs"; fi
done
if [ -z "$bad" ]; then echo "PASS $exts equal" >"$res"; else echo "FAIL$bad (run make update and review)" >"$res"; exit 1; fi
