#!/usr/bin/env bash
# kit.sh CORNER: the sky130A model includes, temperature and supply of one corner, for the design
# decks under benches/blocks (run by hand). Sign-off runs never use this: signoff writes its own header.
# The corners are those of the specification's check (tt ss_hot ff_cold sf_cold fs_hot), then the crossings'.
set -eu
corner=${1:?usage: kit.sh CORNER}
case $corner in
  tt)      proc=tt; vdd=1.8;  temp=27;  res=nom;     cap=nom ;;
  ss_hot)  proc=ss; vdd=1.71; temp=125; res=high;    cap=high ;;
  ff_cold) proc=ff; vdd=1.89; temp=-40; res=low;     cap=low ;;
  sf_cold) proc=sf; vdd=1.71; temp=-40; res=nom;     cap=nom ;;
  fs_hot)  proc=fs; vdd=1.71; temp=125; res=nom;     cap=nom ;;
  # crossings (run once by hand, outside CI): slow and cold, fast and hot at low supply, passives against
  # transistors at nominal supply and temperature
  ss_cold)    proc=ss; vdd=1.71; temp=-40; res=nom;  cap=nom ;;
  ff_hot_low) proc=ff; vdd=1.71; temp=125; res=nom;  cap=nom ;;
  ff_rc_high) proc=ff; vdd=1.8;  temp=27;  res=high; cap=high ;;
  ss_rc_low)  proc=ss; vdd=1.8;  temp=27;  res=low;  cap=low ;;
  *) echo "kit.sh: no corner '$corner'" >&2; exit 2 ;;
esac
k=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined
[ -d "$k" ] || { echo "kit.sh: $k is missing" >&2; exit 2; }
rc=$(echo "res_${res}__cap_${cap}" | sed 's/nom/typical/g')
cat <<EOT
* kit header for corner $corner, written by benches/kit.sh
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $k/continuous/parameters_fet_$proc.spice
.include $k/continuous/parameters_res_$res.spice
.include $k/continuous/parameters_cap_$cap.spice
.include $k/continuous/models_global.spice
.include $k/continuous/models_fet.spice
.include $k/continuous/models_bjt.spice
.include $k/continuous/models_diodes.spice
.include $k/continuous/models_resistors.spice
.include $k/continuous/models_capacitors.spice
.include $k/corners/$proc.spice
.include $k/corners/$proc/specialized_cells.spice
.include $k/rescap/$rc.spice
.include $k/rescap/${rc}__lin.spice
.temp $temp
.param vdd=$vdd
EOT
