#!/usr/bin/env bash
# cp_corners.sh [DECK] [CORNERS...]: run a cp or lpf deck (default cp_tt.sp) at each corner, one ngspice
# at a time, in build/run/pump/corners/ (or $CP_RUN); prints the deck's own result lines under each corner. A corner whose
# deck meets its checks prints "pass"; one that misses them prints "miss" (a design figure out of its
# target, reported, not hidden); an ngspice error or an empty value is a failure and stops the script.
set -eu
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
deck=${1:-cp_tt.sp}; shift || true
corners=${*:-tt ss_hot ff_cold sf_cold fs_hot}
tag=${deck%.sp}
run=${CP_RUN:-$root/build/run/pump/corners}; mkdir -p "$run"; cd "$run"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
for c in $corners; do
  sed -e "s#\.\./\.\./build/kit/tt\.spice#$root/build/kit/$c.spice#" \
      -e "s#\.\./\.\./build/netlist/#$root/build/netlist/#" "$here/$deck" > "${tag}_$c.sp"
  echo "== $c"
  rc=0; out=$(ngspice -b "${tag}_$c.sp" 2>&1) || rc=$?
  lines=$(echo "$out" | grep -E "^$tag: ") || true
  echo "$lines"
  if [ -z "$lines" ] || echo "$lines" | grep -qE '= *(;|,|$)' || echo "$out" | grep -qE '^Error|failed!'; then
    echo "$out" | grep -E '^Error|failed!' | head -5 >&2; echo "failed: $c" >&2; exit 1
  fi
  [ $rc -eq 0 ] && echo "$c: pass" || echo "$c: miss"
done
