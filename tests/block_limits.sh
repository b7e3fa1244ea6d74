# Sourced by the block checks (route_check.sh, block_signoff.sh, block_sta.sh):
# the spec's `limits block` values.  Set res (the result file) and root (the
# repository) first.  A missing or non-numeric limit writes FAIL naming it
# to $res and exits: a check never runs without its limit.
#   limit KEY      sets L_KEY
#   isnum V        true if V is a number
#   atmost V MAX   true if V is a number <= MAX;  atleast V MIN likewise
limit() {
  if ! _v=$(tclsh "$root/scripts/spec.tcl" get limits block "$1" 2>&1) || ! isnum "$_v"; then
    echo "FAIL spec: limits block $1: $_v" >"$res"; exit 1
  fi
  eval "L_$1=\$_v"
}
isnum() { awk -v v="$1" 'BEGIN { exit !(v ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) }'; }
atmost() { isnum "$1" && awk -v a="$1" -v b="$2" 'BEGIN { exit !(a + 0 <= b + 0) }'; }
atleast() { isnum "$1" && awk -v a="$1" -v b="$2" 'BEGIN { exit !(a + 0 >= b + 0) }'; }
