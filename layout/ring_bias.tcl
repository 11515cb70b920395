# ring_bias layout: the ring's tail reference (cells/ring_bias.sch), drawn with the kit's device generators.
#
# Arrangement, bottom to top, each row in its own guard ring (p+ tap ring at vss around nmos and resistors,
# n+ tap ring at vdd in the n-well around pmos, a 3.3 V p+ tap ring around the native devices):
#   nvt   native V-to-I followers M13/M14/M16/M25 (3.3 V oxide, the kit's marker), gate vctrl
#   res   high-po resistors as snakes at one segment pitch: the ratioed V-to-I set R2 R3 R5 R4 side by side,
#         then RC and R1, dummies at both ends of each set
#   ibin  ib_in mirror: M1 (10) and M28 (4) interdigitated A A B A A B ..., symmetric, dummies at the ends
#   nref  V_GS reference M31, follower M32, tail diode M21/M40/M41 (three in series, 4 each, interleaved),
#         tail pull-down M22
#   bank  the band bank in four rows: M34 (14, reference), M2 (1), M3..M7 (1 2 4 8 16), M38 (1), all W=4 L=4;
#         order A (24) split in halves A1 A2, rows A1 A2 then A2 and A1 reversed (M3's place taken by M2, M38's
#         by a dummy): point-symmetric, so every group's centroid but M38's is the array's centre
#   sw    band switches M8..M12, V-to-I switches M15/M17/M26, enable inverter M24 (the logic lines)
#   pmisc enable and source-degeneration pmos M36 M27 M20 M23
#   pl1   mix mirror M29 (4) M33 (8) M30 (1), common-centroid 33 29 33 33 29 33 30 33 29 33 33 29 33
#   pl05  bank mirror M18 (4) / M19 (4) as 19 18 18 19 twice, and M37
#   p05   V-to-I mirror M35 (8) / M39 (16) as 39 35 39 repeated
# Wiring: device terminals on metal1 stubs, one horizontal metal2 track per net in each row (sources at the
# rail go straight to the guard ring), one vertical metal3 column per net in the channel at the right.
# Columns: vctrl sits between two vss columns; the bias lines (ib_in vtail vg mix) stay left of the internal
# nets; a vss column separates all of them from the logic columns (en b0..b4) at the far right.
# Analog ports (vss vctrl ib_in vtail vdd) are labelled on the bottom edge, logic ports (en b0..b4) on the top.
#
# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring_bias.tcl [OUTDIR]
# (or RING_BIAS_OUT=OUTDIR); default build/layout beside this script's folder. Writes ring_bias.mag and its
# device subcells.

set outdir [file normalize [file join [file dirname [info script]] .. build layout]]
if {[info exists ::env(RING_BIAS_OUT)]} { set outdir $::env(RING_BIAS_OUT) }
foreach a $argv { if {[file isdirectory $a]} { set outdir $a } }
file mkdir $outdir
cd $outdir

drc off

cellname create ring_bias
load ring_bias
box values 0 0 0 0

# ---- geometry helpers (um, snapped to the 5 nm grid)
proc g5 {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc B {x1 y1 x2 y2} { box values [g5 $x1]um [g5 $y1]um [g5 $x2]um [g5 $y2]um }
proc P {layer x1 y1 x2 y2} { B $x1 $y1 $x2 $y2; paint $layer }
proc v1 {x y} {   ;# via1 with metal1 pad (vertical) and metal2 pad (horizontal)
    set x [g5 $x]; set y [g5 $y]
    P metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    P metal2 [expr {$x-0.16}] [expr {$y-0.15}] [expr {$x+0.16}] [expr {$y+0.15}]
    P via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc v2 {x y} {
    set x [g5 $x]; set y [g5 $y]
    P metal2 [expr {$x-0.2}] [expr {$y-0.15}] [expr {$x+0.2}] [expr {$y+0.15}]
    P metal3 [expr {$x-0.22}] [expr {$y-0.2}] [expr {$x+0.22}] [expr {$y+0.2}]
    P via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# tap ring through the kit's guard-ring routine; side centre lines at x1 x2 y1 y2
proc ring {kind x1 y1 x2 y2} {
    switch $kind {
        n   { set d [dict create plus_diff_type psd plus_contact_type psc sub_type psub] }
        p   { set d [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell] }
        mv  { set d [dict create plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub diff_spacing 0.30 \
                         diff_tap_space 0.38 diff_gate_space 0.38] }
    }
    set d [dict merge $sky130::ruleset $d [dict create full_metal 1]]
    B [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}] [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]
    sky130::guard_ring [expr {$x2-$x1}] [expr {$y2-$y1}] $d
    # metal1 over each side (the kit's ring is li only), corners left open
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        P viali [expr {$a1+0.4}] [expr {$b1-0.085}] [expr {$a2-0.4}] [expr {$b1+0.085}]
        P metal1 [expr {$a1+0.37}] [expr {$b1-0.145}] [expr {$a2-0.37}] [expr {$b1+0.145}]
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        P viali [expr {$a1-0.085}] [expr {$b1+0.4}] [expr {$a1+0.085}] [expr {$b2-0.4}]
        P metal1 [expr {$a1-0.145}] [expr {$b1+0.37}] [expr {$a1+0.145}] [expr {$b2-0.37}]
    }
}

# device cells: one per size, placed many times
array set cell {}
proc mos {gen w l} {
    global cell
    set key "$gen/$w/$l"
    if {![info exists cell($key)]} {
        set cell($key) [magic::gencell_makecell sky130::sky130_fd_pr__$gen w $w l $l nf 1 m 1 \
                            guard 0 topc 1 botc 0]
    }
    return $cell($key)
}
proc res {n lseg} {
    global cell
    set key "res/$n/$lseg"
    if {![info exists cell($key)]} {
        set cell($key) [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $lseg nx $n \
                            snake 1 guard 0]
    }
    return $cell($key)
}
set ninst 0
proc place {name x y} {
    global ninst
    load ring_bias
    B $x $y $x $y
    getcell $name child 0 0
    incr ninst
    identify I$ninst
}

# every track (net, y, x) and its vias, for the channel at the end
set tracks {}
set cols {}

# ---- one row of devices inside its guard ring. items: {type gen W L D G S} or {res n lseg A B}.
# kind n|p|mv; rail = the ring's net; y0 = the ring's outer bottom. Returns the ring's outer top.
proc row {kind rail items y0} {
    global tracks
    set pt 0.7
    # nets below (drains, sources, resistor ends) and above (gates), in order of first use
    set sd {}; set gn {}
    foreach it $items {
        if {[lindex $it 0] eq "res"} { set ts [lrange $it 3 4]; set gs {} } else { set ts [list [lindex $it 4] [lindex $it 6]]; set gs [list [lindex $it 5]] }
        foreach t $ts { if {$t ne $rail && [lsearch $sd $t] < 0} { lappend sd $t } }
        foreach t $gs { if {$t ne $rail && [lsearch $gn $t] < 0} { lappend gn $t } }
    }
    lappend sd $rail   ;# the rail's track: the ring meets it on the right
    set nt [llength $sd]
    set ringB [expr {$y0 + 0.3}]
    if {$kind eq "mv"} { set ringB [expr {$y0 + 0.4}] }
    set base [expr {$ringB + 0.8 + ($nt - 1) * $pt + 0.6}]
    set base [g5 $base]
    for {set k 0} {$k < $nt} {incr k} { set ys([lindex $sd $k]) [g5 [expr {$base - 0.6 - $k * $pt}]] }
    # x placement
    set x [expr {0.3 + 0.8}]
    set topbar $base
    set pins {}     ;# {net x y_from_down_or_up which}
    foreach it $items {
        if {[lindex $it 0] eq "res"} {
            lassign $it - n lseg na nb
            set wdt [expr {$n * 0.83 - 0.48}]
            set cx [expr {$x + $wdt / 2.0}]
            place [res $n $lseg] $cx [expr {$base + $lseg / 2.0}]
            foreach {net i} [list $na 0 $nb [expr {$n - 1}]] {
                set px [expr {$cx + ($i - ($n - 1) / 2.0) * 0.83}]
                P viali [expr {$px-0.085}] [expr {$base+0.3}] [expr {$px+0.085}] [expr {$base+1.86}]
                P metal1 [expr {$px-0.13}] [expr {$base+0.24}] [expr {$px+0.13}] [expr {$base+1.92}]
                lappend pins [list $net $px $base+0.24 sd]
            }
            set top [expr {$base + $lseg}]
            if {$top > $topbar} { set topbar $top }
            set x [expr {$x + $wdt + 0.48}]
        } else {
            lassign $it type gen w l dn gnn sn
            if {$type eq "p"} { set cd 0.18; set cb 0.025 } else { set cd 0.155; set cb 0.005 }
            set hx [expr {max($l / 2.0 + 0.29, 0.45)}]
            set cx [expr {$x + $hx}]
            place [mos $gen $w $l] $cx [expr {$base + $w / 2.0 + $cd}]
            set sx [expr {$l / 2.0 + 0.145}]
            lappend pins [list $sn [expr {$cx - $sx}] $base sd]
            lappend pins [list $dn [expr {$cx + $sx}] $base sd]
            set bar [expr {$base + $w + $cd + $cb}]
            lappend pins [list $gnn $cx [expr {$bar + 0.23}] g]
            if {$bar + 0.23 > $topbar} { set topbar [expr {$bar + 0.23}] }
            set x [expr {$cx + $hx + 0.5}]
        }
    }
    set xr [expr {$x - 0.5 + 0.8}]
    set ng [llength $gn]
    for {set j 0} {$j < $ng} {incr j} { set yg([lindex $gn $j]) [g5 [expr {$topbar + 0.55 + $j * $pt}]] }
    if {$ng > 0} { set ringT [expr {$topbar + 0.55 + ($ng - 1) * $pt + 0.8}] } else { set ringT [expr {$topbar + 0.8}] }
    if {$kind eq "mv"} { set ringT [expr {$ringT + 0.1}] }
    # stubs and vias
    foreach pin $pins {
        lassign $pin net px py which
        set py [expr $py]
        if {$which eq "sd"} {
            if {$net eq $rail} {
                P metal1 [expr {$px-0.13}] $ringB [expr {$px+0.13}] [expr {$py+0.1}]
            } else {
                P metal1 [expr {$px-0.13}] [expr {$ys($net)-0.16}] [expr {$px+0.13}] [expr {$py+0.1}]
                v1 $px $ys($net)
                lappend trk($net) $px
            }
        } else {
            if {$net eq $rail} {
                P metal1 [expr {$px-0.13}] [expr {$py-0.1}] [expr {$px+0.13}] $ringT
            } else {
                P metal1 [expr {$px-0.13}] [expr {$py-0.1}] [expr {$px+0.13}] [expr {$yg($net)+0.16}]
                v1 $px $yg($net)
                lappend trkg($net) $px
            }
        }
    }
    # the rail's track starts on the ring's right side
    v1 $xr $ys($rail)
    lappend trk($rail) $xr
    foreach net [array names trk] { lappend tracks [list $net $ys($net) [lindex [lsort -real $trk($net)] 0]] }
    foreach net [array names trkg] { lappend tracks [list $net $yg($net) [lindex [lsort -real $trkg($net)] 0]] }
    ring $kind 0.3 $ringB $xr $ringT
    if {$kind eq "p"} { P nwell -0.2 [expr {$ringB-0.95}] [expr {$xr+0.5}] [expr {$ringT+0.95}] }
    global xmax
    if {$xr > $xmax} { set xmax $xr }
    return [expr {$ringT + 0.3}]
}
set xmax 0

# ---- rows (sizes are the schematic's; the comment says what each device is for)
set y 0.0
# native V-to-I followers, L=0.9 3.3 V oxide: W=8 (always), W=4 (b3), W=8 (b4), W=2 (b2)
set y [row mv vss {
    {n nfet_03v3_nvt 8 0.9 nv vctrl sv_always}
    {n nfet_03v3_nvt 4 0.9 nv vctrl sv_b3}
    {n nfet_03v3_nvt 8 0.9 nv vctrl sv_b4}
    {n nfet_03v3_nvt 2 0.9 nv vctrl sv_b2}
} $y]
set y [expr {$y + 1.2}]

# high-po 0.35 snakes: segment lengths chosen so that Magic's extracted L equals the schematic's
# (the contacts and bends take 2.2 to 4 um); R2 85 (4 x), R3 170 (8 x), R5 340 (16 x), R4 85 (4 x),
# RC 75 (4 x), R1 18.75 (2 x); dummies (2 segments) tied to vss at both ends of each set
set y [row n vss {
    {res 2 21.5 vss vss}
    {res 4 22.19 vss sv_always}
    {res 8 21.66 rf_b3 sv_b3}
    {res 16 21.39 rf_b2 sv_b2}
    {res 4 22.19 rf_b4 sv_b4}
    {res 2 21.5 vss vss}
    {res 4 19.69 vss g}
    {res 2 11.39 mix vg}
    {res 2 19.5 vss vss}
} $y]
set y [expr {$y + 1.2}]

# ib_in diode M1 (10 x W=1 L=2) and M28 (4 x), interdigitated, dummies at the ends
set A {n nfet_01v8 1 2 ib_in ib_in vss}
set Bm {n nfet_01v8 1 2 pm ib_in vss}
set Dn {n nfet_01v8 1 2 vss vss vss}
set y [row n vss [list $Dn $A $A $Bm $A $A $Bm $A $A $Bm $A $A $Bm $A $A $Dn] $y]
set y [expr {$y + 1.2}]

# M31 W=4 L=2 (V_GS on RC), M32 W=4 L=1 follower, tail diode M21/M40/M41 in series (4 x W=5.3 L=0.5 each),
# M22 W=1 L=0.15 pull-down
set items {{n nfet_01v8 4 2 d g vss} {n nfet_01v8 4 1 pm d g}}
foreach i {1 2 3 4} {
    lappend items {n nfet_01v8 5.3 0.5 vtail vtail vt1} {n nfet_01v8 5.3 0.5 vt1 vtail vt2} {n nfet_01v8 5.3 0.5 vt2 vtail vss}
}
lappend items {n nfet_01v8 1 0.15 vtail enb vss}
set y [row n vss $items $y]
set y [expr {$y + 1.2}]

# band bank, W=4 L=4 units: order A in two rows (A1 A2), then each half reversed with M3 -> M2 and M38 -> a
# dummy (A2' A1')
set Dn4 {n nfet_01v8 4 4 vss vss vss}
array set U [list \
    34 {n nfet_01v8 4 4 mix mix vss} \
    2  {n nfet_01v8 4 4 sum vg vss} \
    3  {n nfet_01v8 4 4 d0 vg vss} \
    4  {n nfet_01v8 4 4 d1 vg vss} \
    5  {n nfet_01v8 4 4 d2 vg vss} \
    6  {n nfet_01v8 4 4 d3 vg vss} \
    7  {n nfet_01v8 4 4 d4 vg vss} \
    38 {n nfet_01v8 4 4 gp vg vss} \
    D  $Dn4]
set orderA {7 34 6 7 34 5 7 34 6 38 7 3 34 7 4 6 34 7 5 34 7 6 34 7}
set rowsA [list [lrange $orderA 0 11] [lrange $orderA 12 23]]
set rowsB {}
foreach half [lreverse $rowsA] {
    set r {}
    foreach u [lreverse $half] { lappend r [expr {$u == 3 ? 2 : $u == 38 ? "D" : $u}] }
    lappend rowsB $r
}
foreach ord [concat $rowsB $rowsA] {
    set items [list $Dn4]
    foreach u $ord { lappend items $U($u) }
    lappend items $Dn4
    set y [row n vss $items $y]
    set y [expr {$y + 1.2}]
}

# switches, W=1 L=0.15: M8..M12 (1 1 1 2 4 in parallel, as the schematic), M15 M17 M26; M24 W=0.5 inverter
set y [row n vss {
    {n nfet_01v8 0.5 0.15 enb en vss}
    {n nfet_01v8 1 0.15 rf_b2 b2 vss}
    {n nfet_01v8 1 0.15 rf_b3 b3 vss}
    {n nfet_01v8 1 0.15 rf_b4 b4 vss}
    {n nfet_01v8 1 0.15 sum b0 d0}
    {n nfet_01v8 1 0.15 sum b1 d1}
    {n nfet_01v8 1 0.15 sum b2 d2}
    {n nfet_01v8 1 0.15 sum b3 d3}
    {n nfet_01v8 1 0.15 sum b3 d3}
    {n nfet_01v8 1 0.15 sum b4 d4}
    {n nfet_01v8 1 0.15 sum b4 d4}
    {n nfet_01v8 1 0.15 sum b4 d4}
    {n nfet_01v8 1 0.15 sum b4 d4}
} $y]
set y [expr {$y + 1.5}]

# M36 W=8 L=0.15 and M27 W=8 (always-on source resistors), M20 W=16 as two W=8, M23 W=1 inverter
set y [row p vdd {
    {p pfet_01v8 8 0.15 vsp vss vdd}
    {p pfet_01v8 8 0.15 vs18 vss vdd}
    {p pfet_01v8 8 0.15 vs19 enb vdd}
    {p pfet_01v8 8 0.15 vs19 enb vdd}
    {p pfet_01v8 1 0.15 enb en vdd}
} $y]
set y [expr {$y + 1.2}]

# mix mirror, lvt W=4 L=1: M29 (4) diode, M33 (8) twice the mix into the bank diode, M30 (1) biases M31
set a {p pfet_01v8_lvt 4 1 pm pm vdd}
set b {p pfet_01v8_lvt 4 1 mix pm vdd}
set c {p pfet_01v8_lvt 4 1 d pm vdd}
set Dp1 {p pfet_01v8_lvt 4 1 vdd vdd vdd}
set y [row p vdd [list $Dp1 $b $a $b $b $a $b $c $b $a $b $b $a $b $Dp1] $y]
set y [expr {$y + 1.2}]

# bank mirror, lvt W=4 L=0.5: M18 (4) diode on sum, M19 (4) into vtail; M37 (1) the V_SG level shift
set m19 {p pfet_01v8_lvt 4 0.5 vtail sum vs19}
set m18 {p pfet_01v8_lvt 4 0.5 sum sum vs18}
set Dp2 {p pfet_01v8_lvt 4 0.5 vdd vdd vdd}
set items [list $Dp2]
foreach i {1 2} { lappend items $m19 $m18 $m18 $m19 }
lappend items $Dp2 {p pfet_01v8_lvt 4 0.5 gp gp nv} $Dp2
set y [row p vdd $items $y]
set y [expr {$y + 1.2}]

# V-to-I mirror, W=4 L=0.5: M35 (8) senses nv, M39 (16) gives 2 x into vtail
set m39 {p pfet_01v8 4 0.5 vtail gp vs19}
set m35 {p pfet_01v8 4 0.5 nv gp vsp}
set Dp3 {p pfet_01v8 4 0.5 vdd vdd vdd}
set items [list $Dp3]
foreach i {1 2 3 4 5 6 7 8} { lappend items $m39 $m35 $m39 }
lappend items $Dp3
set ytop [row p vdd $items $y]

# ---- channel: one metal3 column per net; vss twice, around vctrl and before the logic
set order {vdd vss vctrl vss ib_in vtail vg mix g d pm sum gp nv vt1 vt2 sv_always sv_b3 sv_b4 sv_b2 rf_b3 rf_b4 rf_b2
           d0 d1 d2 d3 d4 vsp vs18 vs19 enb vss en b0 b1 b2 b3 b4}
set bottom_ports {vdd vss vctrl ib_in vtail}
set top_ports {vdd vss en b0 b1 b2 b3 b4}
set x0 [expr {$xmax + 1.2}]
set i 0
foreach net $order {
    set cx [expr {$x0 + $i * 0.9}]
    lappend colx($net) $cx
    incr i
}
set xend [expr {$x0 + ($i - 1) * 0.9 + 0.7}]
foreach t $tracks {
    lassign $t net ty tx
    if {![info exists colx($net)]} { puts stderr "no column for $net"; continue }
    set xs [lsort -real $colx($net)]
    P metal2 [expr {$tx - 0.16}] [expr {$ty - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$ty + 0.15}]
    foreach cx $xs { v2 $cx $ty; lappend ycol($cx) $ty }
}
set ybot 0.0
set ytopc [expr {$ytop + 0.7}]   ;# above the last n-well
foreach net [array names colx] {
    foreach cx $colx($net) {
        set ys [lsort -real $ycol($cx)]
        set lo [expr {[lindex $ys 0] - 0.2}]
        set hi [expr {[lindex $ys end] + 0.2}]
        if {[lsearch $bottom_ports $net] >= 0} { set lo $ybot }
        if {[lsearch $top_ports $net] >= 0} { set hi $ytopc }
        if {$hi - $lo < 0.6} { set hi [expr {$lo + 0.6}] }   ;# a one-row net (vt1, vt2): met3 minimum area
        P metal3 [expr {$cx - 0.22}] $lo [expr {$cx + 0.22}] $hi
    }
}

# ---- ports: labels on metal3 at the cell's edge, in the schematic's order
set idx 1
foreach net {vdd vss en vctrl b4 b3 b2 b1 b0 ib_in vtail} {
    set cx [lindex [lsort -real $colx($net)] 0]
    if {[lsearch $bottom_ports $net] >= 0} { B [expr {$cx-0.22}] $ybot [expr {$cx+0.22}] [expr {$ybot+0.44}]
    } else { B [expr {$cx-0.22}] [expr {$ytopc-0.44}] [expr {$cx+0.22}] $ytopc }
    label $net c metal3
    port make $idx
    incr idx
}

select top cell
select top cell
puts "ring_bias: [expr {[box width] * 0.005}] x [expr {[box height] * 0.005}] um; ports at y=$ybot and y=$ytopc um"
writeall force
quit -noprompt
