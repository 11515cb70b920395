#!/usr/bin/env bash
# divpfd_corners.sh DECK [CORNERS...]: run a div or pfd deck of this folder (div_tt.sp, div_reset_tt.sp,
# pfd_tt.sp, divpfd_wake_tt.sp) at each corner, one ngspice at a time, in build/run/divpfd/; prints the deck's
# `name = value` lines under each corner; exits non-zero on an ngspice error or a FAIL verdict.
set -eu
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
deck=${1:?usage: divpfd_corners.sh DECK [CORNERS...]}; shift
corners=${*:-tt ss_hot ff_cold sf_cold fs_hot}
run=$root/build/run/divpfd; mkdir -p "$run"; cd "$run"
rc=0
for c in $corners; do
  sed -e "s#\.\./\.\./build/kit/tt\.spice#$root/build/kit/$c.spice#" \
      -e "s#\.\./\.\./build/netlist/#$root/build/netlist/#" "$here/$deck" > "${deck%.sp}_$c.sp"
  echo "== $c"
  out=$(ngspice -b "${deck%.sp}_$c.sp" 2>&1) || { echo "$out" | tail -5 >&2; echo "failed: $c" >&2; exit 1; }
  echo "$out" | grep -E '^(div|pfd|divpfd)_[A-Za-z_0-9]* .*= '
  echo "$out" | grep -qE '_verdict = PASS' || rc=1
done
exit $rc
