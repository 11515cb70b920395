#!/usr/bin/env bash
# vset_loop.sh [CORNER]: vctrl_set's loop gain into the loop filter. Breaks the feedback at MPA's gate
# (a copy of the netlist with the gate renamed; 1 MH / 1 F hold the bias point) and prints the DC loop
# gain, the unity-gain frequency and the phase margin at sel 0 (0.45 V), sel 1 (0.55 V) and sel 5 (1.25 V).
# VSET_NETLIST names another vctrl_set netlist (a working copy); the default is build/netlist's.
set -eu
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../.." && pwd); c=${1:-tt}
run=${VSET_RUN:-$root/build/run/vset}; mkdir -p "$run"; cd "$run"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
sed -e 's/^XMPA da vfb tail vdd/XMPA da vfbg tail vdd/' \
    -e 's/^\.subckt vctrl_set vdd vss en sel2 sel1 sel0 vctrl$/.subckt vctrl_set_ol vdd vss en sel2 sel1 sel0 vctrl vfb vfbg/' \
    "${VSET_NETLIST:-$root/build/netlist/vctrl_set.spice}" > vctrl_set_ol.spice
grep -q '^XMPA da vfbg' vctrl_set_ol.spice && grep -q '^\.subckt vctrl_set_ol' vctrl_set_ol.spice \
  || { echo "vset_loop: could not break the loop in the netlist" >&2; exit 1; }
cat > vset_loop_$c.sp <<EOT
vctrl_set loop gain at $c, into C1 || (R2 + C2)
.include $root/build/kit/$c.spice
.include vctrl_set_ol.spice
.param s2=0 s0=1
vdd vdd 0 {vdd}
ven en 0 {vdd}
vs2 sel2 0 {s2*vdd}
vs1 sel1 0 0
vs0 sel0 0 {s0*vdd}
xdut vdd 0 en sel2 sel1 sel0 vctrl vfb vfbg vctrl_set_ol
lb vfb vfbg 1e6
cb vfbg vac 1
vac vac 0 dc 0 ac 1
c1 vctrl 0 1.163p
r2 vctrl n2 9.552k
c2 n2 0 37.71p
.control
set num_threads=1
foreach code 0 1 5
  let sv = floor(\$code/4)
  set sv = \$&sv
  let s0v = \$code - 2*floor(\$code/2)
  set s0v = \$&s0v
  alterparam s2=\$sv
  alterparam s0=\$s0v
  reset
  ac dec 20 10 1g
  let lg = -v(vfb)/v(vfbg)
  let lgdb = db(lg)
  let pm = 180 + 180/pi*cph(lg)
  meas ac a0 find lgdb at=10
  meas ac fu when lgdb=0
  meas ac pmu find pm when lgdb=0
  echo "loop_gain_db_sel\$code = \$&a0"
  echo "unity_gain_hz_sel\$code = \$&fu"
  echo "phase_margin_deg_sel\$code = \$&pmu"
end
.endc
.end
EOT
out=$(ngspice -b vset_loop_$c.sp 2>&1)
lines=$(echo "$out" | grep -E '^[a-z_0-9]+ = ')
echo "$lines"
if [ -z "$lines" ] || echo "$lines" | grep -qE '= *$' || echo "$out" | grep -qE '^Error|failed!'; then
  echo "vset_loop: failed" >&2; exit 1; fi
