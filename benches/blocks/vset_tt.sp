vctrl_set at one corner: level errors, drive at 150 uA, settling 0.45 <-> 1.25 V into the loop filter, power
* Filter as ideal parts (C1 1.163 pF; R2 9.552 kOhm + C2 37.71 pF). Targets are 18/72 22/72 34/72 46/72 50/72 of vdd
* (0.45 0.55 0.85 1.15 1.25 V at 1.8 V). Run from a run folder: ngspice -b vset_tt.sp. vset_off.sp has en low.
.include ../../build/kit/tt.spice
.include ../../build/netlist/vctrl_set.spice
.options method=trap

* --- sources: en rises at 0.2 us with sel = 0 (filter discharged), sel = 4 at 3 us, back to 0 at 7 us
*     (sel2 alone moves); alter sets the codes for the DC part
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.2u 0 0.2002u {vdd}) ac 0
vs2 sel2 0 pwl(0 0 3u 0 3.0002u {vdd} 7u {vdd} 7.0002u 0) ac 0
vs1 sel1 0 dc 0 ac 0
vs0 sel0 0 dc 0 ac 0

* --- DUT
xdut vdd 0 en sel2 sel1 sel0 vctrl vctrl_set

* --- loads: the loop filter, and a load current source (0 unless altered)
c1 vctrl 0 1.163p
r2 vctrl n2 9.552k
c2 n2 0 37.71p
iload vctrl 0 0
.ic v(vctrl)=0 v(n2)=0

.control
set num_threads=1
* settling: en on at 0.2 us (from 0 V), 0.45 -> 1.25 V at 3 us and back at 7 us
tran 1n 11u 0 2n
let vlo = 18/72*v(vdd)[0]
let vhi = 50/72*v(vdd)[0]
let e_up = abs(v(vctrl) - vhi)
let e_dn = abs(v(vctrl) - vlo)
let c_up = abs(v(n2) - vhi)
let c_dn = abs(v(n2) - vlo)
meas tran t_en when e_dn=5m cross=last from=0.2u to=3u
meas tran tc_en when c_dn=5m cross=last from=0.2u to=3u
meas tran t_up when e_up=5m cross=last from=3u to=7u
meas tran t_dn when e_dn=5m cross=last from=7u to=11u
meas tran tc_up when c_up=5m cross=last from=3u to=7u
meas tran tc_dn when c_dn=5m cross=last from=7u to=11u
meas tran vmax max v(vctrl) from=3u to=7u
meas tran vmin min v(vctrl) from=7u to=11u
meas tran c2_at_1p8_up find v(n2) at=4.8u
meas tran c2_at_1p8_dn find v(n2) at=8.8u
let s_en = t_en - 0.2u
let sc_en = tc_en - 0.2u
let s_up = t_up - 3u
let s_dn = t_dn - 7u
let sc_up = tc_up - 3u
let sc_dn = tc_dn - 7u
echo "settle_vctrl_5mv_en_on_from_0v_s = $&s_en"
echo "settle_c2_5mv_en_on_from_0v_s = $&sc_en"
let os_up = (vmax - vhi)*1e3
let os_dn = (vlo - vmin)*1e3
let c2e_up = (c2_at_1p8_up - vhi)*1e3
let c2e_dn = (c2_at_1p8_dn - vlo)*1e3
echo "settle_vctrl_5mv_up_s = $&s_up"
echo "settle_vctrl_5mv_down_s = $&s_dn"
echo "settle_c2_5mv_up_s = $&sc_up"
echo "settle_c2_5mv_down_s = $&sc_dn"
echo "c2_error_1p8us_up_mv = $&c2e_up"
echo "c2_error_1p8us_down_mv = $&c2e_dn"
echo "overshoot_up_mv = $&os_up"
echo "undershoot_down_mv = $&os_dn"
* levels: every sel code, DC (sel 5..7 take the sel 4 tap); list variables are indexed from 1
let vd = v(vdd)[0]
set vd = $&vd
alter ven pwl = [ 0 $vd 1 $vd ]
set bit2 = ( 0 0 0 0 1 1 1 1 )
set bit1 = ( 0 0 1 1 0 0 1 1 )
set bit0 = ( 0 1 0 1 0 1 0 1 )
set frac = ( 18 22 34 46 50 50 50 50 )
foreach code 0 1 2 3 4 5 6 7
  let k = $code + 1
  set k = $&k
  let x2 = $bit2[$k]*$vd
  let x1 = $bit1[$k]*$vd
  let x0 = $bit0[$k]*$vd
  set x2 = $&x2
  set x1 = $&x1
  set x0 = $&x0
  alter vs2 pwl = [ 0 $x2 1 $x2 ]
  alter vs1 dc = $x1
  alter vs0 dc = $x0
  op
  let err = (v(vctrl) - $frac[$k]/72*$vd)*1e3
  let pw = -i(vdd)*v(vdd)*1e6
  let vc = v(vctrl)
  set vc = $&vc
  echo "level_v_sel$code = $vc"
  echo "level_err_mv_sel$code = $&err"
  echo "power_on_uw_sel$code = $&pw"
  if $code < 5
*   drive: 150 uA drawn from vctrl (iload > 0: vctrl_set sources) and pushed into it (sinks)
    alter iload dc = 150u
    op
    let dsrc = (v(vctrl) - $vc)*1e3
    set dsrc = $&dsrc
    alter iload dc = -150u
    op
    let dsnk = (v(vctrl) - $vc)*1e3
    set dsnk = $&dsnk
    alter iload dc = 0
    echo "drive_source_150ua_dv_mv_sel$code = $dsrc"
    echo "drive_sink_150ua_dv_mv_sel$code = $dsnk"
  end
end
* input capacitance of en and sel0..2 (en high, sel = 7: every input high), from the ac current at 1 MHz
alter @ven[acmag] = 1
ac lin 1 1meg 1meg
let cin = abs(imag(i(ven)))/(2*pi*1e6)*1e15
echo "cin_ff_ven = $&cin"
alter @ven[acmag] = 0
alter @vs2[acmag] = 1
ac lin 1 1meg 1meg
let cin = abs(imag(i(vs2)))/(2*pi*1e6)*1e15
echo "cin_ff_vs2 = $&cin"
alter @vs2[acmag] = 0
alter @vs1[acmag] = 1
ac lin 1 1meg 1meg
let cin = abs(imag(i(vs1)))/(2*pi*1e6)*1e15
echo "cin_ff_vs1 = $&cin"
alter @vs1[acmag] = 0
alter @vs0[acmag] = 1
ac lin 1 1meg 1meg
let cin = abs(imag(i(vs0)))/(2*pi*1e6)*1e15
echo "cin_ff_vs0 = $&cin"
alter @vs0[acmag] = 0
.endc
.end
