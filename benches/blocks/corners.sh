#!/usr/bin/env bash
# corners.sh DECK [CORNERS...]: run a design deck of benches/blocks (bias_gen's and vctrl_set's: bias_dc.sp,
# bias_start.sp, bias_noise.sp, vset_tt.sp, vset_off.sp) at each corner, one ngspice at a time, in
# build/run/DECK/; prints the deck's `name = value` lines under each corner;
# exits non-zero on any ngspice error, failed measure or empty value.
set -eu
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
deck=${1:?usage: corners.sh DECK [CORNERS...]}; shift
corners=${*:-tt ss_hot ff_cold sf_cold fs_hot}
run=$root/build/run/${deck%.sp}; mkdir -p "$run"; cd "$run"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
for c in $corners; do
  sed -e "s#\.\./\.\./build/kit/tt\.spice#$root/build/kit/$c.spice#" \
      -e "s#\.\./\.\./build/netlist/#$root/build/netlist/#" "$here/$deck" > "${deck%.sp}_$c.sp"
  echo "== $c"
  out=$(ngspice -b "${deck%.sp}_$c.sp" 2>&1) || { echo "$out" | tail -5 >&2; echo "failed: $c" >&2; exit 1; }
  lines=$(echo "$out" | grep -E '^[A-Za-z_0-9]+ += ' | grep -vE '^(t|tc)_|^(vmax|vmin|c2_at|i_at|i_v)')
  echo "$lines"
  # a failed meas or let leaves an empty value or an error line: that is a failure, never an old number
  if [ -z "$lines" ] || echo "$lines" | grep -qE '= *$' || echo "$out" | grep -qE '^Error|failed!'; then
    echo "$out" | grep -E '^Error|failed!' >&2; echo "failed: $c" >&2; exit 1
  fi
done
