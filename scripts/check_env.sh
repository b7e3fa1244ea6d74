#!/bin/bash
# Is this machine able to build and check the library?  Names what is
# missing and exits 1; prints nothing and exits 0 when all is there.
# Runs on bash builtins alone until the tools are found, so a PATH without
# them still gets a clear message.   Usage: scripts/check_env.sh
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
# every program the build and `make test` run (Debian package in .ci/run)
TOOLS="tclsh python3 magic netgen klayout xschem ngspice iverilog yosys openroad sta awk sed cmp"
for t in $TOOLS; do
  command -v "$t" >/dev/null 2>&1 || { echo "ERROR: $t not found on PATH"; exit 1; }
done
# the one process kit of the spec, and no other
pdk=$(tclsh "$root/scripts/spec.tcl" get kit pdk) || { echo "ERROR: cannot read the spec (spec/us_hs333.tcl)"; exit 1; }
if [ -n "$PDK" ] && [ "$PDK" != "$pdk" ]; then
  echo "ERROR: process kit '$PDK' is not supported: the library is drawn for $pdk (spec/us_hs333.tcl kit pdk)"; exit 1
fi
if [ -z "$PDK_ROOT" ] || [ ! -d "$PDK_ROOT/$pdk" ]; then
  echo "ERROR: PDK_ROOT is not set or has no $pdk (PDK_ROOT='$PDK_ROOT')"; exit 1
fi
if [ -z "$FLOW_HOME" ] || [ ! -f "$FLOW_HOME/Makefile" ] || [ ! -d "$FLOW_HOME/platforms/sky130hs" ]; then
  echo "ERROR: FLOW_HOME is not set or is not OpenROAD-flow-scripts with the sky130hs platform (FLOW_HOME='$FLOW_HOME')"; exit 1
fi
# KLayout's standalone Python module: the checks' pya scripts run in it
# (scripts/kpy.py), PYTHON_EXE naming the interpreter that has it
if [ -z "$PYTHON_EXE" ] || ! "$PYTHON_EXE" -c 'import klayout.db, klayout.lay' 2>/dev/null; then
  echo "ERROR: PYTHON_EXE is not set or has no klayout module (the PyPI package klayout; PYTHON_EXE='$PYTHON_EXE')"; exit 1
fi
# the storage-cell benches load ngspice as a shared library
python3 -c 'import ctypes, ctypes.util, sys; ctypes.CDLL(ctypes.util.find_library("ngspice") or "libngspice.so.0")' 2>/dev/null \
  || { echo "ERROR: libngspice (ngspice's shared library) not found"; exit 1; }
exit 0
