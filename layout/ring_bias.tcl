# ring_bias layout: the ring's two tail references (cells/ring_bias.sch), the band path (filtered) and the
# control path, drawn with the kit's device generators.
#
# Arrangement, bottom to top. Each row has a guard ring (p+ taps at vss around nmos and resistors, n+ taps in
# the n-well at vdd around pmos, 3.3 V p+ taps around the native devices); neighbouring rows of one kind share
# the ring side between them (their rings as wide as the group's widest row). The quiet outputs and the
# filter sit at the bottom, the logic (band bits, en and its inverter) at the top, the mirrors that feed the
# two diodes in between:
#   cap   M45, the band low-pass capacitor: Cf_M nfet gates (Cf_W x Cf_L) in rows of Cf_ROW, gate vtb,
#         drain, source and body on vss
#   filt  M44 (bypass, gate byp), a vss dummy snake, Rf (extra-high po), a vss dummy, band diode M43, the
#         degeneration units R39 R35a..h (high-po 2.85 um, straight, one cell, side by side) between two vss
#         dummies of their kind, control diode M42 (M42_NF fingers in one cell, a vss dummy finger at each end)
#         at the right end
#   p05   V-to-I mirror M35 (16) / M39 (128) in P05_ROWS rows of one pattern, 39 x 4, 35, 39 x 4 repeated,
#         a dummy at each end: M39 drains vtc, sources s39; M35 drains nv, sources s35
#   pl05  bank mirror M18 (4) / M19 (4) as 19 18 18 19 twice (M19 drains vbd), and M37
#   pl1   mix mirror M29 (4) M33 (8) M30 (1), common-centroid 33 29 33 33 29 33 30 33 29 33 33 29 33
#   ibin  ib_in mirror M1 (10) and M28 (3) interdigitated A A B A A A B ..., dummies at the ends; then the
#         V_GS reference M31 and its follower M32
#   nvt   native V-to-I followers in W=4 fingers: M13 (4), M14 (2), M16 (4), M25 (1), gate vctrl
#   res   high-po snakes of segments near 11 um: the ratioed V-to-I set R2 R3 R5 R4 side by side (4 8 16 4
#         segments), then RC and R1, dummies at both ends of each set
#   bank  the band bank in four rows: M34 (14, reference), M2 (1), M3..M7 (1 2 4 8 16), M38 (1), all W=4 L=4;
#         order A (24) split in halves A1 A2, rows A1 A2 then A2 and A1 reversed (M3's place taken by M2, M38's
#         by a dummy): point-symmetric, so every group's centroid but M38's is the array's centre
#   sw    V-to-I foot switches M26 M15 M17, band switches M8..M12, the inverter's nmos M24
#   inv   the inverter's pmos M23 (en to slp)
# Wiring: device terminals on metal1 stubs, one horizontal metal2 track per net in each row (sources at the
# rail go straight to the guard ring), one vertical metal3 column per net in the channel at the right, two
# nets sharing a column where their spans lie apart (the script checks it). Each row's rail track (vss or
# vdd, metal2) runs across the whole row, so a supply line lies between one row's gate lines and the next
# row's lines across every ring side.
# Degeneration: R39 and R35a start from one vdd node (their bottom heads joined in metal1; the vdd track there
# has a metal3 strap to vdd's column); R35a..h are in series by metal1 joints between neighbouring heads. R39's
# top head and R35h's far head each feed a 2 um metal3 strap that rises through the p05 rows and meets each
# row's s39 or s35 track by a via row: s35 and s39 never enter the channel, and the wire in series with R39's
# 0.21 kOhm stays near an ohm and a half.
# Quiet nodes: vtb never enters the channel. Its tracks (the cap rows' gate lines, the filter row's line
# from M44 and Rf) meet one metal3 strap at the left inside the rings, which runs straight down to the vtb
# port on the bottom edge, crossing only vss lines. byp reaches M44 from a port on the left edge, above the
# filter row's devices, with a vss dummy snake between its stub and Rf. vtc's column (M39's drains down to
# M42 and the port) sits between two vss columns, as vctrl's does; no logic track reaches the rows that vtc,
# vbd, vctrl or gp span (the logic lies above the bank), and a vss column separates the logic columns (en slp
# b0..b4) at the far right from the rest.
# Ports: analog (vdd vss vctrl ib_in vtc vtb) on the bottom edge, logic (en slp b0..b4) on the top edge,
# byp on the left edge at the filter row.
#
# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring_bias.tcl [OUTDIR]
# (or RING_BIAS_OUT=OUTDIR); default build/layout beside this script's folder. Writes ring_bias.mag and its
# device subcells.

# ---- sizes of the final schematic that the floor plan follows: each as in cells/ring_bias.sch, whose comments
# give the reasons; after a change there, set it here and re-run make layout and the checks
set Rf_L   136.0  ;# Rf, extra-high po 0.35 um (res_xhigh_po_0p35): about 1 MOhm, the band low-pass's resistor
set R39_L  0.6    ;# R39, high-po 2.85 um: 0.21 kOhm in M39's source (its body, L - 0.16, at least 0.35 um)
set R35_N  8      ;# R35a..h: R35_N units of R39 (the same cell) in series in M35's source, the mirror's ratio
set Cf_W   10     ;# M45, the low-pass capacitor: Cf_M gates of Cf_W x Cf_L um (24 x 10 x 10: 2400 um^2)
set Cf_L   10
set Cf_M   24
set Cf_ROW 6      ;# capacitor units a row: 6 x 11.1 um keeps the rows within the bank's width
set M43_W  8.4    ;# band diode, mirrored by 7.6 in each ring stage's band tail (W=64 L=1)
set M43_L  1
set M42_W  68     ;# control diode, mirrored by 0.94 in each ring stage's control tail (W=64 L=1 nf=8), drawn
set M42_L  1
set M42_NF 8      ;# in M42_NF fingers (8 x 8.5 um), one kit cell with a vss dummy finger at each end, as the
                  ;# ring stage's control tail is drawn (8 x 8 um)
set M39_M  128    ;# M39 (W=4 L=0.5) units, eight times M35's M35_M, in P05_ROWS rows of equal pattern
set M35_M  16
set P05_ROWS 4

set outdir [file normalize [file join [file dirname [info script]] .. build layout]]
if {[info exists ::env(RING_BIAS_OUT)]} { set outdir $::env(RING_BIAS_OUT) }
foreach a $argv { if {[file isdirectory $a]} { set outdir $a } }
file mkdir $outdir
cd $outdir
file delete -force ring_bias.mag   ;# start from an empty cell, never from the last run's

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

# high-po 0.35 snake of n segments (n even: both ends at the bottom) whose extracted L is L um. Magic's
# extraction of the kit's snake gives L = n lseg - 4.29 + 0.13 n (contacts and bends): fitted on the second
# cut's calibrated snakes (n = 2, 4, 8, 16: 18.75, 84.99, 170.03, 340.03 um, the off-grid failure note) and met
# within 0.3 % by every resistor of this layout (n = 2 to 16; LVS in signoff run signoff/ring.toml, 2026-12-22).
# lseg on 10 nm so that both halves of a segment stay on the 5 nm grid.
proc seglen {L n} { return [format %.2f [expr {round((($L + 4.29) / $n - 0.13) * 100.0) / 100.0}]] }
# the same for the kit's extra-high po 0.35 snake, whose generator draws the end contacts beyond the segments
# (the cell is lseg + 2.68 um tall): L = n lseg + 1.07 + 0.13 n, fitted on Magic's extraction of four snakes
# (n, lseg = 2, 12; 8, 12; 10, 13; 12, 15: 25.33, 98.11, 132.37, 182.63 um, all met exactly; 2026-12-22)
proc xseglen {L n} { return [format %.2f [expr {round((($L - 1.07) / $n - 0.13) * 100.0) / 100.0}]] }
# the even segment count that brings the segments nearest to `target` um long
proc segcount {L target} { return [expr {2 * max(1, round(($L + 4.29) / (2.0 * ($target + 0.13))))}] }
proc xsegcount {L target} { return [expr {2 * max(1, round(($L - 1.07) / (2.0 * ($target + 0.13))))}] }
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
# a multi-finger cell: nf fingers sharing their diffusion (contacts at pitch l + 0.29 from 0.145 inside the
# diffusion's left end, gate contacts on top as in mos); the generated cell's contacts are read back once
proc mfhx {l nf} { return [expr {($nf * ($l + 0.29) + 0.17) / 2.0 + 0.06}] }
proc mosf {gen w l nf} {
    global cell
    set key "$gen/$w/$l/nf$nf"
    if {![info exists cell($key)]} {
        set name [magic::gencell_makecell sky130::sky130_fd_pr__$gen w $w l $l nf $nf m 1 guard 0 topc 1 botc 0]
        load $name
        select clear; box values -1000000 -1000000 1000000 1000000
        select area [expr {[string match pfet* $gen] ? "pdiffc" : "ndiffc"}]
        set bb [lmap v [select bbox] {expr {$v * 0.005}}]
        select clear
        load ring_bias
        set want [expr {[mfhx $l $nf] - 0.06}]
        if {abs([lindex $bb 0] + $want) > 0.003 || abs([lindex $bb 2] - $want) > 0.003} {
            error "mosf $gen w $w l $l nf $nf: contacts at $bb, not at +-$want um"
        }
        set cell($key) $name
    }
    return $cell($key)
}
proc res {n lseg {gen high_po_0p35}} {
    global cell
    set key "$gen/$n/$lseg"
    if {![info exists cell($key)]} {
        set cell($key) [magic::gencell_makecell sky130::sky130_fd_pr__res_$gen l $lseg nx $n \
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
# nets kept out of the channel: own(NET) local (tracks only, in loc(NET) as {y xmin xmax} for the script's
# own strap) or left (the track runs to the block's left edge, XLEFT, where its port is; y in edge(NET))
array set own {vtb local byp left s35 strap s39 strap}
array set loc {}
array set edge {}
# strap nets (the mirror's degenerated sources): strap(NET) = {x y_lo y_hi foot} of its resistor's end head, one
# wide metal3 strap from there up through the tracks of the rows above (loc(NET)); foot "head" (the via arrays
# stand on the head itself: a top head) or "jog" (a bottom head: its metal2 already runs to x, over the next
# resistor, a vss dummy, so that the strap rises over the dummy, not over the unit); wide3: {net y x} of a track
# that gets a 1 um metal3 strap to its channel column
array set strap {}
# joint nets: the degeneration resistor units' series nodes, two heads side by side joined in metal1, no track
foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} { set own(r35_$k) joint }
set wide3 {}
set sdtop {vdd}
set XLEFT 0.0

# x placement of a row's items from the ring's left side: {kind cx} for each item (kind res or mos), and the
# ring's natural right side. A resistor's rpm marker keeps 0.525 um from n+ diffusion (rpm.3 + rpm.6 +
# nsd.5a): 0.6 more between a MOS and a resistor. Kinds: res (high-po 0.35 snake), xres (extra-high po 0.35
# snake), wres (high-po 2.85, one straight segment), a MOS ({n|p gen W L D G S}), mf (a MOS of NF fingers in one
# cell with a dummy finger at each end: {mf n|p gen W L NF D G S}), gap (empty width, um).
proc xplace {items} {
    set x [expr {0.3 + 0.8}]
    set prev ""
    set out {}
    foreach it $items {
        set t [lindex $it 0]
        if {$t eq "gap"} {
            set x [expr {$x + [lindex $it 1]}]
            lappend out [list gap $x]
            continue
        }
        set k [expr {$t in {res xres wres} ? "res" : "mos"}]
        if {$prev ne "" && $prev ne $k} { set x [expr {$x + 0.6}] }
        set prev $k
        if {$k eq "res"} {
            set wdt [expr {$t eq "wres" ? 2.85 : [lindex $it 1] * 0.83 - 0.48}]
            lappend out [list $t [expr {$x + $wdt / 2.0}]]
            set x [expr {$x + $wdt + 0.48}]
        } else {
            if {$t eq "mf"} { set hx [mfhx [lindex $it 4] [expr {[lindex $it 5] + 2}]]
            } else { set hx [expr {max([lindex $it 3] / 2.0 + 0.29, 0.45)}] }
            lappend out [list mos [expr {$x + $hx}]]
            set x [expr {$x + 2 * $hx + 0.5}]
        }
    }
    return [list $out [expr {$x - 0.5 + 0.8}]]
}

# ---- one row of devices inside its guard ring. items: {type gen W L D G S} or {res n lseg A B}.
# kind n|p|mv; rail = the ring's net; ringB = the ring's bottom side (centre line); xr = its right side (at
# least the row's own width). Returns the ring's top side.
proc row {kind rail items ringB xr} {
    global tracks own loc edge XLEFT strap wide3 ninst
    set pt 0.7
    # nets below (drains, sources, resistor ends) and above (gates), in order of first use
    set sd {}; set gn {}
    foreach it $items {
        switch [lindex $it 0] {
            gap { continue }
            res - xres { set ts [lrange $it 3 4]; set gs {} }
            wres {
                # {wres L BOTTOM TOP}: the bottom head on a track, the rail, a joint or a strap; the top head on
                # the rail, a joint or a strap
                lassign $it - - na nb
                set ts {}; set gs {}
                if {!([info exists own($na)] && $own($na) in {joint strap})} { set ts [list $na] }
                if {$nb ne $rail && !([info exists own($nb)] && $own($nb) in {joint strap})} {
                    error "wres $it: its top end must be the rail, a joint or a strap net"
                }
            }
            mf {
                set ts [list [lindex $it 6] [lindex $it 8]]; set gs [list [lindex $it 7]]
                if {[lindex $it 8] ne $rail || [lindex $it 5] % 2} {
                    error "mf $it: its source must be the row's rail (its dummies' net), its fingers even"
                }
            }
            default { set ts [list [lindex $it 4] [lindex $it 6]]; set gs [list [lindex $it 5]] }
        }
        foreach t $ts { if {$t ne $rail && [lsearch $sd $t] < 0} { lappend sd $t } }
        foreach t $gs { if {$t ne $rail && [lsearch $gn $t] < 0} { lappend gn $t } }
    }
    # nets whose track goes nearest the devices (sdtop: vdd in the filter row, whose metal3 strap then lies
    # farthest from the capacitor rows' vtb lines below)
    global sdtop
    foreach t [lreverse $sdtop] {
        set k [lsearch $sd $t]
        if {$k > 0} { set sd [linsert [lreplace $sd $k $k] 0 $t] }
    }
    lappend sd $rail   ;# the rail's track: the ring meets it on the right
    set nt [llength $sd]
    set base [expr {$ringB + 0.8 + ($nt - 1) * $pt + 0.6}]
    set base [g5 $base]
    for {set k 0} {$k < $nt} {incr k} { set ys([lindex $sd $k]) [g5 [expr {$base - 0.6 - $k * $pt}]] }
    lassign [xplace $items] xs xnat
    if {$xr < $xnat - 0.005} { error "row wider ($xnat um) than its ring ($xr um)" }
    set topbar $base
    set pins {}     ;# {net x y_from_down_or_up which}
    foreach it $items pos $xs {
        set cx [lindex $pos 1]
        set t [lindex $it 0]
        if {$t eq "gap"} continue
        if {$t eq "wres"} {
            # one straight segment: heads of 2.16 um at both ends (the generator's li, mcon and metal1 on them,
            # metal1 base+0.06 .. base+2.105 at the bottom), body L - 0.16 (Magic extracts L)
            lassign $it - lr na nb
            set h [expr {$lr + 4.16}]
            place [res 1 $lr high_po_2p85] $cx [expr {$base + $h / 2.0}]
            lappend pins [list $na $cx $base+0.06 wsd [expr {$base + 2.105}]]
            lappend pins [list $nb $cx [expr {$base + $h - 0.06}] wg [expr {$base + $h - 2.105}]]
            set top [expr {$base + $h}]
            if {$top > $topbar} { set topbar $top }
            continue
        }
        if {$t eq "mf"} {
            # fingers 1..nf between contacts 1..nf+1 (odd: source on the rail, even: drain); fingers 0 and nf+1
            # dummies, every terminal on the rail
            lassign $it - type gen w l nf dn gnn sn
            if {$type eq "p"} { set cd 0.18; set cb 0.025 } else { set cd 0.155; set cb 0.005 }
            set nt2 [expr {$nf + 2}]
            place [mosf $gen $w $l $nt2] $cx [expr {$base + $w / 2.0 + $cd}]
            set pc [expr {$l + 0.29}]
            set c0 [expr {$cx - [mfhx $l $nt2] + 0.145}]
            set bar [expr {$base + $w + $cd + $cb}]
            for {set i 0} {$i <= $nt2} {incr i} {
                set net [expr {$i % 2 == 0 && $i > 0 && $i < $nt2 ? $dn : $sn}]
                lappend pins [list $net [expr {$c0 + $i * $pc}] $base sd]
            }
            for {set j 0} {$j < $nt2} {incr j} {
                set net [expr {$j == 0 || $j == $nt2 - 1 ? $sn : $gnn}]
                lappend pins [list $net [expr {$c0 + ($j + 0.5) * $pc}] [expr {$bar + 0.23}] g]
            }
            if {$bar + 0.23 > $topbar} { set topbar [expr {$bar + 0.23}] }
            continue
        }
        if {$t eq "res" || $t eq "xres"} {
            lassign $it - n lseg na nb
            if {$t eq "res"} {
                set h $lseg
                place [res $n $lseg] $cx [expr {$base + $h / 2.0}]
            } else {
                # the extra-high po snake: contacts at the bottom as the high-po one's, segments 0.52 um higher
                set h [expr {$lseg + 2.68}]
                place [res $n $lseg xhigh_po_0p35] $cx [expr {$base + $h / 2.0}]
            }
            foreach {net i} [list $na 0 $nb [expr {$n - 1}]] {
                set px [expr {$cx + ($i - ($n - 1) / 2.0) * 0.83}]
                P viali [expr {$px-0.085}] [expr {$base+0.3}] [expr {$px+0.085}] [expr {$base+1.86}]
                P metal1 [expr {$px-0.13}] [expr {$base+0.24}] [expr {$px+0.13}] [expr {$base+1.92}]
                lappend pins [list $net $px $base+0.24 sd]
            }
            set top [expr {$base + $h}]
            if {$top > $topbar} { set topbar $top }
        } else {
            lassign $it type gen w l dn gnn sn
            if {$type eq "p"} { set cd 0.18; set cb 0.025 } else { set cd 0.155; set cb 0.005 }
            place [mos $gen $w $l] $cx [expr {$base + $w / 2.0 + $cd}]
            set sx [expr {$l / 2.0 + 0.145}]
            lappend pins [list $sn [expr {$cx - $sx}] $base sd]
            lappend pins [list $dn [expr {$cx + $sx}] $base sd]
            set bar [expr {$base + $w + $cd + $cb}]
            lappend pins [list $gnn $cx [expr {$bar + 0.23}] g]
            if {$bar + 0.23 > $topbar} { set topbar [expr {$bar + 0.23}] }
        }
    }
    set ng [llength $gn]
    for {set j 0} {$j < $ng} {incr j} { set yg([lindex $gn $j]) [g5 [expr {$topbar + 0.55 + $j * $pt}]] }
    if {$ng > 0} { set ringT [expr {$topbar + 0.55 + ($ng - 1) * $pt + 0.8}] } else { set ringT [expr {$topbar + 0.8}] }
    if {$kind eq "mv"} { set ringT [expr {$ringT + 0.1}] }
    set ringT [g5 $ringT]
    # stubs and vias
    set wsd {}
    array set joint {}
    foreach pin $pins {
        lassign $pin net px py which ylo
        set py [expr $py]
        if {$which in {wsd wg} && [info exists own($net)] && $own($net) eq "joint"} {
            # a series node of the degeneration units: joined below, with the head beside it
            lappend joint($net) [list $px $which [expr {min($py, $ylo)}] [expr {max($py, $ylo)}]]
            continue
        }
        if {$which eq "wsd" && [info exists own($net)] && $own($net) eq "strap"} {
            # a bottom head at a strap net (the last unit of an even count): via1 array over the head, metal2
            # on to the next resistor's head, which must be a dummy on the rail; the strap rises over that one
            set nx [expr {$px + 3.33}]
            set ok 0
            foreach q $pins {
                if {[lindex $q 3] eq "wsd" && [lindex $q 0] eq $rail && abs([lindex $q 1] - $nx) < 0.01} { set ok 1 }
            }
            if {!$ok} { error "$net: a bottom strap head with no rail dummy beside it on the right" }
            if {[info exists strap($net)]} { error "$net: a second strap foot" }
            P via1 [expr {$px-1.2}] [expr {$py+0.15}] [expr {$px+1.2}] [expr {$ylo-0.15}]
            P metal2 [expr {$px-1.25}] [expr {$py+0.1}] [expr {$nx+1.0}] [expr {$ylo-0.1}]
            set strap($net) [list $nx $py $ylo jog]
            continue
        }
        if {$which eq "wsd" && $net ne $rail} {
            # a 2.85 um resistor's bottom head on its own net: a stub as wide as the head and a via row on the
            # track (the degeneration resistors: no wire resistance worth their 0.2 kOhm in series)
            P metal1 [expr {$px-1.3}] [expr {$ys($net)-0.16}] [expr {$px+1.3}] [expr {$py+0.2}]
            P via1 [expr {$px-1.2}] [expr {$ys($net)-0.13}] [expr {$px+1.2}] [expr {$ys($net)+0.13}]
            lappend trk($net) [expr {$px-1.07}] [expr {$px+1.07}]
            lappend wsd [list $net $px]
            continue
        }
        if {$which eq "wg"} {
            if {$net eq $rail} {
                P metal1 [expr {$px-0.13}] [expr {$py-0.1}] [expr {$px+0.13}] $ringT
            } else {
                if {[info exists strap($net)]} { error "$net: a second strap foot" }
                set strap($net) [list $px $ylo $py head]
            }
            continue
        }
        if {$which eq "sd" || $which eq "wsd"} {
            if {$net eq $rail} {
                P metal1 [expr {$px-0.13}] $ringB [expr {$px+0.13}] [expr {$py+0.1}]
                v1 $px $ys($rail)   ;# and onto the rail's track, which runs to the channel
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
    # joints: two heads side by side, one metal1 bar across both (as wide and tall as the heads' metal1)
    foreach net [array names joint] {
        set hs $joint($net)
        if {[llength $hs] != 2 || [lindex $hs 0 1] ne [lindex $hs 1 1]} { error "$net: a joint is two heads on one side: $hs" }
        set xs [lsort -real [list [lindex $hs 0 0] [lindex $hs 1 0]]]
        if {abs([lindex $xs 1] - [lindex $xs 0] - 3.33) > 0.01} { error "$net: joined heads not side by side: $xs" }
        lassign [lindex $hs 0] - - y1 y2
        P metal1 [expr {[lindex $xs 0]-1.405}] $y1 [expr {[lindex $xs 1]+1.405}] $y2
    }
    # the rail's track spans the ring from side to side (vias on both): a metal2 shield at every row boundary
    # between one row's gate lines and the next row's lines
    v1 0.3 $ys($rail)
    v1 $xr $ys($rail)
    lappend trk($rail) 0.3 $xr
    # wide bottom heads of one net side by side (the degeneration pair's vdd ends): one metal1 bar across them
    # at the heads, so that both resistors start from one node; the net's track gets a metal3 strap to its
    # channel column (wide3, drawn with the channel)
    foreach net [lsort -unique [lmap w $wsd {lindex $w 0}]] {
        set xs [lsort -real [lmap w $wsd {if {[lindex $w 0] ne $net} continue; lindex $w 1}]]
        for {set k 1} {$k < [llength $xs]} {incr k} {
            if {abs([lindex $xs $k] - [lindex $xs [expr {$k-1}]] - 3.33) > 0.01} { error "$net: wide heads not side by side" }
        }
        P metal1 [expr {[lindex $xs 0]-1.405}] [expr {$base+0.06}] [expr {[lindex $xs end]+1.405}] [expr {$base+2.105}]
        P metal2 [expr {[lindex $xs 0]-1.25}] [expr {$ys($net)-0.15}] [expr {[lindex $xs end]+1.25}] [expr {$ys($net)+0.15}]
        P via2 [expr {[lindex $xs 0]-1.1}] [expr {$ys($net)-0.14}] [expr {[lindex $xs end]+1.1}] [expr {$ys($net)+0.14}]
        lappend wide3 [list $net $ys($net) [expr {[lindex $xs 0]-1.25}]]
    }
    set all {}
    foreach net [array names trk] { lappend all [list $net $ys($net) [lsort -real $trk($net)]] }
    foreach net [array names trkg] { lappend all [list $net $yg($net) [lsort -real $trkg($net)]] }
    foreach t $all {
        lassign $t net ty xs
        set x1 [lindex $xs 0]; set x2 [lindex $xs end]
        if {![info exists own($net)]} {
            lappend tracks [list $net $ty $x1]
        } elseif {$own($net) eq "local"} {
            P metal2 [expr {$x1 - 0.16}] [expr {$ty - 0.15}] [expr {$x2 + 0.16}] [expr {$ty + 0.15}]
            lappend loc($net) [list $ty $x1 $x2]
        } elseif {$own($net) eq "strap"} {
            # to its resistor's strap, drawn at the end (its foot, the resistor's top head, is in a lower row)
            if {![info exists strap($net)]} { error "$net: a track above no strap foot" }
            set sx [lindex $strap($net) 0]
            set x1 [expr {min($x1, $sx - 0.9)}]; set x2 [expr {max($x2, $sx + 0.9)}]
            P metal2 [expr {$x1 - 0.16}] [expr {$ty - 0.15}] [expr {$x2 + 0.16}] [expr {$ty + 0.15}]
            lappend loc($net) [list $ty $x1 $x2]
        } else {
            P metal2 $XLEFT [expr {$ty - 0.15}] [expr {$x2 + 0.16}] [expr {$ty + 0.15}]
            lappend edge($net) $ty
        }
    }
    ring $kind 0.3 $ringB $xr $ringT
    if {$kind eq "p"} { P nwell -0.2 [expr {$ringB-0.95}] [expr {$xr+0.5}] [expr {$ringT+0.95}] }
    return $ringT
}

# ---- rows, bottom to top: {kind rail join items}, join = how the row meets the one below it: "share" (the
# same kind: one ring side between them, 1.8 um less height a row) or the spacing from the lower ring's top
# side to this ring's bottom side (1.8 um n to n or mv; 2.1 um between the n-well's rows and the others, since
# the well reaches 0.95 um past its ring: the n-well failure note). The sizes are the schematic's; the comment
# says what each device is for.
set rows {}

# M45: the band low-pass capacitor, an nmos gate in inversion (vtb 0.6..0.8 V), Cf_M units of Cf_W x Cf_L
set cap [list n nfet_01v8 $Cf_W $Cf_L vss vtb vss]
for {set left $Cf_M} {$left > 0} {incr left -$Cf_ROW} {
    set items {}
    for {set i 0} {$i < min($left, $Cf_ROW)} {incr i} { lappend items $cap }
    lappend rows [list n vss share $items]
}

# filter row: M44 W=1 L=0.15 bypass (source vtb leftmost, so the vtb strap meets nothing), Rf between dummy
# snakes of its kind on vss (the first also keeps byp's gate stub off Rf's body), the band diode M43, the
# degeneration units R39 and R35a..h between two vss dummies of their kind, and the control diode M42 at the
# right end, next to the channel (vtc's column, and vss's for its 0.64 mA at the top of the band). The units:
# high-po 2.85 um, one straight segment of R39_L each, one cell, one orientation, side by side at one pitch:
# R39 (bottom head vdd, top head s39) beside R35a, whose bottom head is on vdd too, joined to R39's, so that
# both legs start from one node; then R35a..h in series by metal1 joints between neighbouring heads, top,
# bottom, top, ... (r35_1 .. r35_7); R35h's far head (the bottom one, for an even count) is s35. R39 sits
# under the centre of the M35/M39 array, where the s39 strap feeds the array's source tracks; the s35 strap
# rises over the right dummy. M42: one cell of M42_NF fingers and a vss dummy finger at each end, as ring_stage
# draws its control tail.
set nRf [xsegcount $Rf_L 14.0]
set sRf [xseglen $Rf_L $nRf]
set m42 [list mf n nfet_01v8 [expr {$M42_W / double($M42_NF)}] $M42_L $M42_NF vtc vtc vss]
set fl_a [list \
    {n nfet_01v8 1 0.15 vbd byp vtb} \
    [list xres 2 $sRf vss vss] \
    [list xres $nRf $sRf vtb vbd] \
    [list xres 2 $sRf vss vss] \
    [list n nfet_01v8 $M43_W $M43_L vbd vbd vss]]
set fl_b [list [list wres $R39_L vss vss] [list wres $R39_L vdd s39]]
if {$R35_N < 2 || $R35_N > 16} { error "R35_N $R35_N: 2 to 16 units" }
for {set k 0} {$k < $R35_N} {incr k} {
    set ni [expr {$k == 0 ? "vdd" : "r35_$k"}]
    set no [expr {$k == $R35_N - 1 ? "s35" : "r35_[expr {$k + 1}]"}]
    if {$k % 2 == 0} { lappend fl_b [list wres $R39_L $ni $no] } else { lappend fl_b [list wres $R39_L $no $ni] }
}
lappend fl_b [list wres $R39_L vss vss] $m42

# V-to-I mirror, regular pfet W=4 L=0.5, in P05_ROWS rows of one pattern: M35 (M35_M) senses nv from s35, M39
# (M39_M, 8 x) copies into the control diode from s39; each row holds groups of four M39, one M35, four M39
# (M35's centroid at the row's centre), a vdd dummy at each end. M39's drains (vtc) lie one row above M42.
set k35 [expr {$M35_M / $P05_ROWS}]
set k39 [expr {$M39_M / $P05_ROWS}]
if {$k35 * $P05_ROWS != $M35_M || $k39 * $P05_ROWS != $M39_M || $k39 % (2 * $k35) != 0} {
    error "M35 $M35_M, M39 $M39_M: no equal rows of $P05_ROWS"
}
set half [expr {$k39 / (2 * $k35)}]
set m39 {p pfet_01v8 4 0.5 vtc gp s39}
set m35 {p pfet_01v8 4 0.5 nv gp s35}
set Dp3 {p pfet_01v8 4 0.5 vdd vdd vdd}
set p05 [list $Dp3]
for {set g 0} {$g < $k35} {incr g} {
    for {set i 0} {$i < $half} {incr i} { lappend p05 $m39 }
    lappend p05 $m35
    for {set i 0} {$i < $half} {incr i} { lappend p05 $m39 }
}
lappend p05 $Dp3
# R39 is not aligned under the array's centre: R39 there would take the filter row (R39, eight units, a dummy
# and M42 to its right: 48.9 um) past the bank rows' width; the s39 strap feeds each row's s39 track where R39
# lies (its offset from the array's centre printed at the end)
set xa [lindex [xplace [concat $fl_a $fl_b]] 0]
set x39 [lindex $xa [llength $fl_a]+1 1]
set xp [lindex [xplace $p05] 0]
set ctr [expr {([lindex $xp 0 1] + [lindex $xp end 1]) / 2.0}]
lappend rows [list n vss share [concat $fl_a $fl_b]]
for {set r 0} {$r < $P05_ROWS} {incr r} {
    lappend rows [list p vdd [expr {$r == 0 ? 2.1 : "share"}] $p05]
}

# bank mirror, lvt W=4 L=0.5: M18 (4) diode on sum, M19 (4) into the band diode; M37 (1) the V_SG level shift
set m19 {p pfet_01v8_lvt 4 0.5 vbd sum vdd}
set m18 {p pfet_01v8_lvt 4 0.5 sum sum vdd}
set Dp2 {p pfet_01v8_lvt 4 0.5 vdd vdd vdd}
set items [list $Dp2]
foreach i {1 2} { lappend items $m19 $m18 $m18 $m19 }
lappend items $Dp2 {p pfet_01v8_lvt 4 0.5 gp gp nv} $Dp2
lappend rows [list p vdd share $items]

# mix mirror, lvt W=4 L=1: M29 (4) diode, M33 (8) twice the mix into the bank diode, M30 (1) biases M31
set a {p pfet_01v8_lvt 4 1 pm pm vdd}
set b {p pfet_01v8_lvt 4 1 mix pm vdd}
set c {p pfet_01v8_lvt 4 1 d pm vdd}
set Dp1 {p pfet_01v8_lvt 4 1 vdd vdd vdd}
lappend rows [list p vdd share [list $Dp1 $b $a $b $b $a $b $c $b $a $b $b $a $b $Dp1]]

# ib_in diode M1 (10 x W=1 L=2) and M28 (3 x: A A B A A A B A A A B A A, symmetric), dummies at the ends; M31 W=4 L=2 (V_GS on RC)
# and its follower M32 W=4 L=1
set A {n nfet_01v8 1 2 ib_in ib_in vss}
set Bm {n nfet_01v8 1 2 pm ib_in vss}
set Dn {n nfet_01v8 1 2 vss vss vss}
lappend rows [list n vss 2.1 [list $Dn $A $A $Bm $A $A $A $Bm $A $A $A $Bm $A $A $Dn \
                                  {n nfet_01v8 4 2 d g vss} {n nfet_01v8 4 1 pm d g}]]

# native V-to-I followers, L=0.9 3.3 V oxide, in W=4 fingers so that the row is no taller than the mirrors:
# M13 W=16 (always, 4 x 4), M14 W=8 (b3, 2 x 4), M16 W=16 (b4, 4 x 4), M25 W=4 (b2)
set items {}
foreach {net k} {sv_always 4 sv_b3 2 sv_b4 4 sv_b2 1} {
    for {set i 0} {$i < $k} {incr i} { lappend items [list n nfet_03v3_nvt 4 0.9 nv vctrl $net] }
}
lappend rows [list mv vss 1.9 $items]

# high-po 0.35 snakes near 11 um a segment (the filter row's height), lengths from seglen so that Magic's
# extracted L equals the schematic's: the V-to-I set R2 42.5 (4 segments), R3 85 (8), R5 170 (16), R4 42.5
# (4), segment counts in the values' ratio; RC 68 (8), R1 18.75 (2); dummies (2 segments) tied to vss at both
# ends of each set
lappend rows [list n vss 1.9 [list \
    [list res 2 [seglen 42.5 4] vss vss] \
    [list res 4 [seglen 42.5 4] vss sv_always] \
    [list res 8 [seglen 85 8] rf_b3 sv_b3] \
    [list res 16 [seglen 170 16] rf_b2 sv_b2] \
    [list res 4 [seglen 42.5 4] rf_b4 sv_b4] \
    [list res 2 [seglen 42.5 4] vss vss] \
    [list res 8 [seglen 68 8] vss g] \
    [list res 2 [seglen 18.75 2] mix vg] \
    [list res 2 [seglen 18.75 2] vss vss] \
]]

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
    lappend rows [list n vss share $items]
}

# switches, L=0.15: V-to-I feet M26 M15 M17 (W=2, twice the current), band bits M8..M12 (W=1; 1 1 1 2 4 in
# parallel, as the schematic), then the inverter's M24 W=0.5 at the end nearest the logic columns
lappend rows [list n vss share {
    {n nfet_01v8 2 0.15 rf_b2 b2 vss}
    {n nfet_01v8 2 0.15 rf_b3 b3 vss}
    {n nfet_01v8 2 0.15 rf_b4 b4 vss}
    {n nfet_01v8 1 0.15 sum b0 d0}
    {n nfet_01v8 1 0.15 sum b1 d1}
    {n nfet_01v8 1 0.15 sum b2 d2}
    {n nfet_01v8 1 0.15 sum b3 d3}
    {n nfet_01v8 1 0.15 sum b3 d3}
    {n nfet_01v8 1 0.15 sum b4 d4}
    {n nfet_01v8 1 0.15 sum b4 d4}
    {n nfet_01v8 1 0.15 sum b4 d4}
    {n nfet_01v8 1 0.15 sum b4 d4}
    {n nfet_01v8 0.5 0.15 slp en vss}
}]

# the inverter's pmos M23 W=1: slp = not en, the ring stages' headers
lappend rows [list p vdd 2.1 {
    {p pfet_01v8 1 0.15 slp en vdd}
}]

# rows that share ring sides get one width, their widest row's, so that the shared sides coincide
set grp -1
set gw {}
foreach r $rows {
    if {[lindex $r 2] ne "share" || $grp < 0} { incr grp; lappend gw 0 }
    lappend rgrp $grp
    lset gw $grp [expr {max([lindex $gw $grp], [lindex [xplace [lindex $r 3]] 1])}]
}
set xmax 0
set ringT -1e9
set first 1
foreach r $rows k $rgrp {
    lassign $r kind rail join items
    if {$first} { set ringB [expr {$kind eq "mv" ? 0.4 : 0.3}]; set first 0
    } elseif {$join eq "share"} { set ringB $ringT
    } else { set ringB [g5 [expr {$ringT + $join}]] }
    set xr [g5 [lindex $gw $k]]
    set ringT [row $kind $rail $items $ringB $xr]
    if {$kind eq "p"} { set ytop [expr {$ringT + 0.95}] } else { set ytop [expr {$ringT + 0.3}] }
    set xmax [expr {max($xmax, $xr)}]
}

# ---- vtb: every local track meets one metal3 strap left of the rows' first pins, down to the bottom edge
set ybot 0.0
set vx 1e9; set vy 0
foreach t $loc(vtb) {
    lassign $t ty x1 x2
    if {$x1 < $vx} { set vx $x1 }
    if {$ty > $vy} { set vy $ty }
}
set vx [expr {$vx - 0.45}]   ;# beside the leftmost via1, not on it
foreach t $loc(vtb) {
    lassign $t ty x1 x2
    P metal2 [expr {$vx - 0.2}] [expr {$ty - 0.15}] $x1 [expr {$ty + 0.15}]
    v2 $vx $ty
}
P metal3 [expr {$vx - 0.22}] $ybot [expr {$vx + 0.22}] [expr {$vy + 0.2}]
if {[llength $edge(byp)] != 1} { error "byp: [llength $edge(byp)] tracks to the left edge, one expected" }

# ---- channel: one metal3 column per net, or per pair of nets "a/b" whose spans lie apart (a below b: the
# script stops if they come within 1 um). vss columns around vctrl and vtc, and before the logic; vtc, vctrl,
# vbd, gp and nv span only rows below the bank, and no logic track (en slp b0..b4, in the two top rows) reaches
# them.
set order {vdd vss vctrl/d0 vss vtc/vg vss ib_in/rf_b3 vbd/pm d gp nv/rf_b4 g/rf_b2 mix sum
           sv_always/d1 sv_b3/d2 sv_b4/d3 sv_b2/d4 vss en slp b0 b1 b2 b3 b4}
set bottom_ports {vdd vss vctrl ib_in vtc}
set top_ports {vdd vss en slp b0 b1 b2 b3 b4}
set x0 [expr {$xmax + 1.2}]
set i 0
set cols {}
foreach entry $order {
    set cx [g5 [expr {$x0 + $i * 0.9}]]
    foreach net [split $entry /] { lappend colx($net) $cx; lappend cols [list $net $cx] }
    incr i
}
foreach t $tracks {
    lassign $t net ty tx
    if {![info exists colx($net)]} { error "no column for $net" }
    set xs [lsort -real $colx($net)]
    P metal2 [expr {$tx - 0.16}] [expr {$ty - 0.15}] [expr {[lindex $xs end] + 0.2}] [expr {$ty + 0.15}]
    foreach cx $xs { v2 $cx $ty; lappend ycol($net,$cx) $ty }
}
set ytopc [g5 [expr {$ytop + 0.05}]]   ;# just above the last n-well (or ring)
foreach c $cols {
    lassign $c net cx
    if {![info exists ycol($net,$cx)]} { error "column $net at $cx has no track" }
    set ys [lsort -real $ycol($net,$cx)]
    set lo [expr {[lindex $ys 0] - 0.2}]
    set hi [expr {[lindex $ys end] + 0.2}]
    if {[lsearch $bottom_ports $net] >= 0} { set lo $ybot }
    if {[lsearch $top_ports $net] >= 0} { set hi $ytopc }
    if {$hi - $lo < 0.6} { set hi [expr {$lo + 0.6}] }   ;# a one-row net: met3 minimum area
    set span($net,$cx) [list $lo $hi]
    P metal3 [expr {$cx - 0.22}] $lo [expr {$cx + 0.22}] $hi
}
# wide3 tracks: a 1 um metal3 strap over the track to the net's column, which must be the channel's first (no
# other column between)
foreach w $wide3 {
    lassign $w net ty x1
    set cx [lindex [lsort -real $colx($net)] 0]
    if {$cx != [g5 $x0]} { error "$net: wide strap to a column not the channel's first" }
    P metal3 $x1 [expr {$ty - 0.5}] [expr {$cx + 0.22}] [expr {$ty + 0.5}]
}

# ---- the degeneration straps: metal3, 2 um wide, from each resistor's top head (stacked via arrays over the
# head, metal1 to metal2 to metal3) straight up through the rows above, with a via2 row (1.6 um) onto each of
# the net's source tracks there. Only metal2 and metal1 lie under them: no via of another net.
foreach net {s35 s39} {
    if {![info exists strap($net)]} { error "$net: no strap foot" }
    lassign $strap($net) sx ylo yhi foot
    if {![info exists loc($net)]} { error "$net: a strap with no track above it" }
    if {$foot eq "head"} {
        P via1 [expr {$sx-1.2}] [expr {$ylo+0.15}] [expr {$sx+1.2}] [expr {$yhi-0.15}]
        P metal2 [expr {$sx-1.25}] [expr {$ylo+0.1}] [expr {$sx+1.25}] [expr {$yhi-0.1}]
        P via2 [expr {$sx-0.9}] [expr {$ylo+0.2}] [expr {$sx+0.9}] [expr {$yhi-0.2}]
    } else {
        # over the metal2 jog; metal3 starts 0.25 up, 0.3 clear of the vdd track's metal3 strap below
        set ylo [expr {$ylo + 0.15}]
        P via2 [expr {$sx-0.9}] [expr {$ylo+0.2}] [expr {$sx+0.9}] [expr {$yhi-0.2}]
    }
    set ytop $yhi
    foreach t $loc($net) {
        lassign $t ty x1 x2
        if {$ty < $yhi} { error "$net: a track below its strap's foot" }
        P metal2 [expr {$sx-0.9}] [expr {$ty-0.15}] [expr {$sx+0.9}] [expr {$ty+0.15}]
        P via2 [expr {$sx-0.8}] [expr {$ty-0.14}] [expr {$sx+0.8}] [expr {$ty+0.14}]
        if {$ty > $ytop} { set ytop $ty }
    }
    P metal3 [expr {$sx-1.0}] [expr {$ylo+0.1}] [expr {$sx+1.0}] [expr {$ytop+0.3}]
}

foreach entry $order {
    set nets [split $entry /]
    if {[llength $nets] != 2} continue
    lassign $nets na nb
    set cx [lindex $colx($na) 0]
    if {[lindex $span($na,$cx) 1] + 1.0 > [lindex $span($nb,$cx) 0]} {
        error "column $entry: $na ($span($na,$cx)) does not end 1 um below $nb ($span($nb,$cx))"
    }
}

# ---- ports: labels on metal at the cell's edge, in the schematic's order
set idx 1
foreach net {vdd vss en vctrl b4 b3 b2 b1 b0 ib_in byp vtb vtc slp} {
    if {$net eq "vtb"} {
        B [expr {$vx-0.22}] $ybot [expr {$vx+0.22}] [expr {$ybot+0.44}]
        label $net c metal3
    } elseif {$net eq "byp"} {
        set ty [lindex $edge(byp) 0]
        B $XLEFT [expr {$ty-0.15}] [expr {$XLEFT+0.44}] [expr {$ty+0.15}]
        label $net c metal2
    } else {
        set cx [lindex [lsort -real $colx($net)] 0]
        if {[lsearch $bottom_ports $net] >= 0} { B [expr {$cx-0.22}] $ybot [expr {$cx+0.22}] [expr {$ybot+0.44}]
        } else { B [expr {$cx-0.22}] [expr {$ytopc-0.44}] [expr {$cx+0.22}] $ytopc }
        label $net c metal3
    }
    port make $idx
    incr idx
}

select top cell
puts "ring_bias: [expr {[box width] * 0.005}] x [expr {[box height] * 0.005}] um; ports at y=$ybot and y=$ytopc um, byp at x=$XLEFT"
puts "ring_bias: Rf $nRf x $sRf um (extra-high po), R39 and R35 ($R35_N units) $R39_L um (2.85 um), Cf $Cf_M x $Cf_W x $Cf_L um in rows of $Cf_ROW"
puts "ring_bias: M42 $M42_NF x [expr {$M42_W / double($M42_NF)}] um in one cell, M35/M39 in $P05_ROWS rows (centre at [format %.2f $ctr] um); straps s35 at [format %.2f [lindex $strap(s35) 0]], s39 at [format %.2f [lindex $strap(s39) 0]] um"
writeall force
quit -noprompt
