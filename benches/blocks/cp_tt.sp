cp_tt: charge pump at tt: I_up, I_dn vs out, mismatch, unit current, I_cp R2 (DR-2), power
.include ../../build/kit/tt.spice
.include ../../build/netlist/cp.spice
.include ../../build/netlist/lpf.spice

* sources: supply, bias (ideal 10 uA until bias_gen is in the deck), controls, out forced
vdd vdd 0 {vdd}
iib vdd ib 10u
ven en 0 {vdd}
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 {vdd}
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vout out 0 0.85

* DUT
xdut vdd 0 en ib up upb dn dnb t4 t3 t2 t1 t0 out cp

* lpf on its own source, for R2 = 1/Re(Y) at 100 MHz (C2 is 40 Ohm there)
vlp vl 0 dc 0.85 ac 1
xlpf vl 0 lpf

.control
set num_threads=1
let fail = 0
let v1 = 1.8
* --- R2 from the lpf (same deck, DR-2)
ac lin 1 100meg 100meg
let r2 = 1/real(-vlp#branch)
let r2_kohm = r2/1000
set acplot = $curplot
* --- V/R reference and power at code 15 (up and dn idle: both into the dump)
op
let iref_ua = @m.xdut.xmvr.msky130_fd_pr__pfet_01v8[id]*1e6
let vrt_v = v(xdut.s)
let p_uw = -i(vdd)*v1*1e6
let pcp_uw = (-i(vdd)-10u)*v1*1e6
let dump_mv = (v(xdut.dump)-v(out))*1000
let r2k = {$acplot}.r2_kohm
echo "cp_tt: r2_kohm = $&r2k (lpf, Re Y at 100 MHz)"
echo "cp_tt: v_rtwin = $&vrt_v"
echo "cp_tt: iref_ua = $&iref_ua"
echo "cp_tt: power_uw_code15 = $&p_uw (with the 10 uA bias input; $&pcp_uw without)"
echo "cp_tt: dump_minus_out_mv = $&dump_mv"
if p_uw gt 500
  let fail = fail + 1
end
set opplot = $curplot
* --- input capacitance of the pfd-driven inputs in the idle state (up, dn low), at 100 MHz
foreach src vup vupb vdn vdnb ven
  alter $src ac=1
  ac lin 1 100meg 100meg
  let cin_ff = imag(-{$src}#branch)/(2*pi*1e8)*1e15
  echo "cp_tt: input capacitance of $src's node = $&cin_ff fF"
  alter $src ac=0
end
* --- I_up, I_dn against out (0.2..1.6 V, 50 mV steps) at codes 1, 8, 15, 31
* index 3 = 0.35 V, 13 = 0.85 V, 23 = 1.35 V
foreach code 1 8 15 31
  if $code = 1
    alter vt4 dc=0
    alter vt3 dc=0
    alter vt2 dc=0
    alter vt1 dc=0
    alter vt0 dc=1.8
  end
  if $code = 8
    alter vt3 dc=1.8
    alter vt0 dc=0
  end
  if $code = 15
    alter vt2 dc=1.8
    alter vt1 dc=1.8
    alter vt0 dc=1.8
  end
  if $code = 31
    alter vt4 dc=1.8
  end
  alter vup dc=1.8
  alter vupb dc=0
  dc vout 0.2 1.6 0.05
  let iup = vout#branch
  set pup = $curplot
  alter vup dc=0
  alter vupb dc=1.8
  alter vdn dc=1.8
  alter vdnb dc=0
  dc vout 0.2 1.6 0.05
  alter vdn dc=0
  alter vdnb dc=1.8
  let idn = -vout#branch
  let iup = {$pup}.iup
  let icp = (iup[13]+idn[13])/2
  let icp_ua = icp*1e6
  let iup_ua = iup[13]*1e6
  let idn_ua = idn[13]*1e6
  let unit_ua = icp_ua/$code
  let icpr2_mv = icp*{$acplot}.r2*1000
  let d = abs(iup[3,23]-idn[3,23])
  let mis_pct = vecmax(d)/icp*100
  let rup_mohm = 0.2/abs(iup[11]-iup[15])/1e6
  let rdn_mohm = 0.2/abs(idn[11]-idn[15])/1e6
  let lo_pct = (iup[3]-idn[3])/icp*100
  let hi_pct = (iup[23]-idn[23])/icp*100
  echo "cp_tt: code $code: i_up_ua = $&iup_ua, i_dn_ua = $&idn_ua at 0.85 V; unit_ua = $&unit_ua; icp_r2_mv = $&icpr2_mv"
  echo "cp_tt: code $code: output resistance at 0.85 V, up / dn = $&rup_mohm / $&rdn_mohm MOhm"
  echo "cp_tt: code $code: mismatch_max_pct (0.35..1.35 V) = $&mis_pct (at 0.35: $&lo_pct, at 1.35: $&hi_pct)"
  if $code ge 8
    if mis_pct gt 2
      let fail = fail + 1
    end
  end
  wrdata cp_iv_code{$code}.txt iup idn
end
* --- every figure above must exist and be sane
if ({$opplot}.iref_ua lt 5) | ({$opplot}.iref_ua gt 8)
  let fail = fail + 1
end
echo "cp_tt: failures = $&fail"
if fail gt 0
  quit 1
end
quit 0
.endc
.end
