#!/usr/bin/env bash
# ring_run.sh DECK [CORNERS...]: run one ring/phase_buf deck (ring_wake_tt.sp, ring_powerup_tt.sp,
# phase_buf_tt.sp, ring_tt.sp) at each corner (default tt), one ngspice at a time, in build/run/ring/DECK/,
# with a .spiceinit of `set ngbehavior=hsa` (HSPICE-compatible parsing, as signoff runs the kit).
# Prints the deck's `name = value` lines under each corner; exits non-zero on any error or failed measure.
set -eu
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
deck=${1:?usage: ring_run.sh DECK [CORNERS...]}; shift
corners=${*:-tt}
run=$root/build/run/${RUN_TAG:-ring}/${deck%.sp}; mkdir -p "$run"; cd "$run"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
for c in $corners; do
  sed -e "s#\.\./\.\./build/kit/tt\.spice#$root/build/kit/$c.spice#" -e "s#\.include \.\./\.\./#.include $root/#" \
      "$here/$deck" > "${deck%.sp}_$c.sp"
  echo "== $c"
  rc=0; out=$(ngspice -b "${deck%.sp}_$c.sp" 2>&1) || rc=$?
  echo "$out" | grep -E '^[a-z][a-z_0-9.]* = |^band [0-9]' || true
  if [ $rc -ne 0 ] || echo "$out" | grep -qE '_error = |^Error|failed!'; then
    echo "$out" | grep -E '_error = |^Error|failed!' | head -5 >&2; echo "failed: $deck at $c" >&2; exit 1
  fi
done
