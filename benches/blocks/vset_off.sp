vctrl_set with en low: vctrl leakage and supply current at 0.35 / 0.85 / 1.35 V, at 27 C and 125 C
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
vforce vctrl 0 0.35

* --- DUT
xdut vdd 0 en sel2 sel1 sel0 vctrl vctrl_set

.control
set num_threads=1
* ileak > 0: the block sinks current from vctrl (pulls it down); < 0: it sources. lo mid hi = 0.35 0.85 1.35 V
set vcs = ( 0.35 0.85 1.35 )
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
.endc
.end
