#!/usr/bin/env bash
# CharLib beside us::char on inv_1 and buf_4 (tt), and our tt delays beside
# the kit's; writes reports/charlib_vs_us.txt.  Needs `make` to have built
# build/lib/us_hs333__tt_025C_1v80.lib and build/cells/*/…pex.spice, and
# PDK_ROOT, FLOW_HOME.  Scratch output: build/charlib/.  Takes ~12 min
# (CharLib re-reads the models for every one of its 99 simulations per
# cell).  CHARLIB_REUSE=1 takes the last CharLib results and reruns the rest.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
venv=$root/build/venv-charlib
: "${PDK_ROOT:?PDK_ROOT is not set}" "${FLOW_HOME:?FLOW_HOME is not set}"
if [ ! -x "$venv/bin/python" ] || ! "$venv/bin/python" -c 'import charlib, PySpice' 2>/dev/null; then
    python3 -m venv "$venv"
    # PySpice: CharLib imports it but does not declare it
    "$venv/bin/pip" install -q charlib PySpice
fi
mkdir -p "$root/build/charlib" "$root/reports"
exec "$venv/bin/python" "$root/tests/charlib/charlib_vs_us.py"
