#!/usr/bin/env bash
# ring_pair_speed.sh W L [BAND:VC ...]: the wire-loaded schematic ring (ring_tt.sp, tt, ideal 10 uA) with
# ring_stage's input pair (M1, M2) at W x L, at each band and vctrl (default 31:1.35 and 9:0.85), one ngspice
# at a time, in build/run/${RUN_TAG:-ring_pair}/W_L/; prints f_mhz and the phase spacing error of each point.
# Exits non-zero on any error or failed measure.
set -eu
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd)
w=${1:?usage: ring_pair_speed.sh W L [BAND:VC ...]}; l=${2:?usage: ring_pair_speed.sh W L [BAND:VC ...]}; shift 2
points=${*:-31:1.35 9:0.85}
run=$root/build/run/${RUN_TAG:-ring_pair}/${w}_${l}; mkdir -p "$run"; cd "$run"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
# the pair's two lines only; every other device as drawn in the schematic
sed -E "/^XM[12] /s/ L=[0-9.]+ W=[0-9.]+ / L=$l W=$w /" "$root/build/netlist/ring_stage.spice" > ring_stage.spice
[ "$(grep -cE "^XM[12] .* L=$l W=$w " ring_stage.spice)" = 2 ] || { echo "ring_pair_speed.sh: pair not resized" >&2; exit 1; }
for p in $points; do
  band=${p%%:*}; vc=${p##*:}
  sed -e "s#^\.param band=\S* vc=\S*#.param band=$band vc=$vc#" -e "s#\.\./\.\./build/netlist/ring_stage\.spice#$run/ring_stage.spice#" \
      -e "s#\.include \.\./\.\./#.include $root/#" "$here/ring_tt.sp" > "b${band}_v${vc}.sp"
  rc=0; out=$(ngspice -b "b${band}_v${vc}.sp" 2>&1) || rc=$?
  echo "$out" > "b${band}_v${vc}.log"
  if [ $rc -ne 0 ] || echo "$out" | grep -qE '_error = |^Error|failed!'; then
    echo "$out" | grep -E '_error = |^Error|failed!' | head -5 >&2; echo "failed: band $band vc $vc" >&2; exit 1
  fi
  echo "== W=$w L=$l band $band vctrl $vc"
  echo "$out" | grep -E '^(f_mhz|spacing_err_ps|ring_cm|swing_max|swing_min|p_ring_mw) = '
done
