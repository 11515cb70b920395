cp_leak: en low: current at out (0.35, 0.85, 1.35 V) and supply current, at 27 C and 125 C (tt models)
.include ../../build/kit/tt.spice
.include ../../build/netlist/cp.spice

* sources: en low, code 31 (every bank switch closed), up and dn as the pfd holds them in standby (low)
vdd vdd 0 {vdd}
iib vdd ib 10u
ven en 0 0
vt4 t4 0 {vdd}
vt3 t3 0 {vdd}
vt2 t2 0 {vdd}
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vout out 0 0.85
xdut vdd 0 en ib up upb dn dnb t4 t3 t2 t1 t0 out cp

.control
set num_threads=1
* b = 1: bias input on (bias_gen running, cp disabled); b = 0: bias input off too (full standby)
foreach t 27 125
  option temp=$t
  foreach b 1 0
    if $b = 0
      alter iib dc=0
    end
    * up, dn low (the pfd's reset state in standby), then both high (worst case: out switches closed)
    foreach s 0 1
      if $s = 1
        alter vup dc=1.8
        alter vupb dc=0
        alter vdn dc=1.8
        alter vdnb dc=0
      end
      dc vout 0.35 1.35 0.5
      let ileak_na = vout#branch*1e9
      let a = ileak_na[0]
      let b = ileak_na[1]
      let c = ileak_na[2]
      echo "cp_leak: $t C, bias in $b, up=dn=$s: i_out_na at 0.35/0.85/1.35 V = $&a $&b $&c"
      if $s = 1
        alter vup dc=0
        alter vupb dc=1.8
        alter vdn dc=0
        alter vdnb dc=1.8
      end
    end
    op
    let idd_ua = -i(vdd)*1e6 - 10*$b
    echo "cp_leak: $t C, bias in $b: supply current with en low (less the bias input) = $&idd_ua uA"
    alter iib dc=10u
  end
end
.endc
.end
