vctrl_set with en low: vctrl leakage and supply current at 0.45 / 0.85 / 1.25 V, at 27 C and 125 C; capacitance on vctrl
* vctrl is held by a source; its current is the block's leakage into (+) or out of (-) the filter node.
* Run from a run folder: ngspice -b vset_off.sp.
.include ../../build/kit/tt.spice
.include ../../build/netlist/vctrl_set.spice

* --- sources: en low; sel = 4 (sel2 high), the worst for the mux (top tap selected)
vdd vdd 0 {vdd}
ven en 0 0
vs2 sel2 0 {vdd}
vs1 sel1 0 0
vs0 sel0 0 0
vforce vctrl 0 0.45 ac 0

* --- DUT
xdut vdd 0 en sel2 sel1 sel0 vctrl vctrl_set

.control
set num_threads=1
* ileak > 0: the block sinks current from vctrl (pulls it down); < 0: it sources. lo mid hi = 0.45 0.85 1.25 V
set vcs = ( 0.45 0.85 1.25 )
set lbl = ( _lo _mid _hi )
foreach tc 27 125
  option temp = $tc
  foreach k 1 2 3
    alter vforce dc = $vcs[$k]
    op
    let ileak = -i(vforce)
    let idd = -i(vdd)
    echo "off_leak_a_vctrl$lbl[$k]_T$tc = $&ileak"
    echo "off_supply_a_vctrl$lbl[$k]_T$tc = $&idd"
  end
end
* capacitance on vctrl with en low, at 0.85 V and 27 C: Im(Y)/w at 1 MHz
option temp = 27
alter vforce dc = 0.85
alter @vforce[acmag] = 1
ac lin 1 1meg 1meg
let coff = abs(imag(i(vforce)))/(2*pi*1e6)
echo "off_cap_f_vctrl_mid = $&coff"
.endc
.end
