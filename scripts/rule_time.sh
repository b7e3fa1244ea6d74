#!/bin/bash
# make's SHELL (Makefile): runs each recipe line in bash and, when US_TIMES
# names a file, appends one line for it:
#   target  start(epoch s)  wall(s)  user(s)  sys(s)  status
# CPU is that of the line's children, grandchildren included (bash's
# `times`).  make passes the target first; $(shell ...) passes none.  The
# line runs without US_TIMES: a make it starts (a check that runs make)
# records nothing, its time being the line's own.
if [ "$1" = -c ] || [ -z "$US_TIMES" ]; then
  [ "$1" = -c ] || shift
  exec /bin/bash "$@"
fi
t=$1; shift
s=$EPOCHREALTIME
US_TIMES= /bin/bash "$@"; rc=$?
e=$EPOCHREALTIME
[ -d "${US_TIMES%/*}" ] || mkdir -p "${US_TIMES%/*}"
# `times` in this shell (a subshell would count none of the line's children)
f=$US_TIMES.$$
times >"$f"
awk -v t="$t" -v s="$s" -v e="$e" -v rc="$rc" '
  function sec(x,  m) { split(x, m, /[ms]/); return m[1] * 60 + m[2] }
  NR == 2 { printf "%s\t%.3f\t%.3f\t%.3f\t%.3f\t%s\n", t, s, e - s, sec($1), sec($2), rc }' "$f" >>"$US_TIMES"
rm -f "$f"
exit $rc
