# ring_core layout: four ring_stage cells in a 2x2 around one routing channel (Magic, sky130A).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring_core.tcl [OUTDIR]
#   writes OUTDIR/ring_core.mag, ring_stage.mag and the kit's device cells (default build/layout/).
#
# Floor plan (x right, y up; all sizes in um):
#   top row      x1 (left)  x2 (right)        outer edge: vss strap and vtail line; channel side: vdd strap
#   channel      10 met2 lines, 0.2 wide at 1.065 pitch: vss shield, p0, p1, p2, p3, n0, n1, n2, n3, vss shield.
#                Every ring node is one full-width track; neighbours are 45 deg apart in phase (no inner shields:
#                a shield at 0.4 um cost more than the neighbour it hid).
#   bottom row   x4 (left) turned 180 deg, x3 (right) upside down, both shifted 1.2 right so their drops fall
#                midway between the top row's (1.2 um apart, 0.9 um gaps); x4 turned so that the crossed link's
#                drops lie beside drops of near phase (upside down, n3 and p3 would be neighbours).
#   Each stage drops four met3 verticals (inp, outp, outn, inn) across the WHOLE channel, touching only its own
#   track, so every node is one track plus two full drops plus the same in-stage route: all four stage-to-stage
#   links, the crossed x4 -> x1 one included, are equal. Taps leave at the right edge on the tracks (pins there).
#   Left margin: outer substrate ring, the vdd trunk (met1) joining the two vdd straps, and the vtail trunk
#   (met4) over a met3 vss bar that joins the shields: vtail never runs beside a ring node.
#
# One stage (channel side at y = 0, going outward):
#   vdd strap 2 um met1 (1 mA a stage, 2 mA a row, under 1 mA/um) over the bottom of the n-well tap ring;
#   pmos row, one kit cell nf = 10, w = 4: dummy + 8 fingers + dummy, drains n p p n, gates M5 M3 M4 M6 M6 M6
#     M5 M5: M5 (outn diode) and M6 (outp diode) 3 fingers each = 12 um, M3/M4 (cross pair) 1 each = 4 um, side
#     by side; each net's drains centred on the row. outn gates and drains are collected above the row, outp
#     below, vdd by a 0.6 um met2 line over the diffusion. Ring-node metal only where a via needs it: no met1
#     on the drains beyond the via, none on a gate contact not in use (the other net's line runs over it);
#   substrate tap ring around the nmos; input pair: six kit cells nf = 1, w = 2: dummy M1 M2 M2 M1 dummy
#     (common centroid, same orientation, dummies tied to the tail); lines over the diffusion: outn, tail, outp;
#     inp gates above, inn gates below; metal on contacts only at their vias, as in the pmos row;
#   tail M7, one kit cell nf = 6, w = 6: dummy + 4 fingers (24 um, the schematic's 6 um fingers) + dummy,
#     interdigitated source/drain, vtail line on its outer gate contacts, then the 2 um vss strap (shared
#     with the outer tap ring).

# ----- where to write -----
set out [file normalize [file join [file dirname [info script]] .. build layout]]
set i [lsearch -glob $argv *ring_core.tcl]
if {$i >= 0 && $i + 1 < [llength $argv]} { set out [lindex $argv [expr {$i + 1}]] }
file mkdir $out
cd $out
file delete -force ring_stage.mag ring_core.mag   ;# start from empty cells, never from last run's
snap internal

# ----- painting helpers (um) -----
proc g {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }
proc R {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
    paint $layer
}
# via1 centred at x y, h tall (several cuts when tall); met1 and met2 0.03 beyond in y
proc V1 {x y {h 0.26}} {
    set a [expr {$h / 2.0}]
    R m1 [expr {$x-0.13}] [expr {$y-$a-0.03}] [expr {$x+0.13}] [expr {$y+$a+0.03}]
    R m2 [expr {$x-0.13}] [expr {$y-$a-0.03}] [expr {$x+0.13}] [expr {$y+$a+0.03}]
    R via1 [expr {$x-0.13}] [expr {$y-$a}] [expr {$x+0.13}] [expr {$y+$a}]
}
proc V2 {x y} {
    R m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    R m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc V3 {x y} {
    R m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    R m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# mcon centred at x y (li to met1), where the kit cell draws none
proc MC {x y} { R mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}] }
# tap strip: diffusion, contacts, li, mcon and met1 (t = psd or nsd)
proc TAP {t x1 y1 x2 y2} {
    set c [expr {$t eq "psd" ? "psc" : "nsc"}]
    R $t $x1 $y1 $x2 $y2
    R li $x1 $y1 $x2 $y2
    R m1 $x1 $y1 $x2 $y2
    set w [expr {min($x2-$x1, $y2-$y1)}]
    set d [expr {($w - 0.17) / 2.0}]
    R $c [expr {$x1+$d}] [expr {$y1+$d}] [expr {$x2-$d}] [expr {$y2-$d}]
    R mcon [expr {$x1+$d}] [expr {$y1+$d}] [expr {$x2-$d}] [expr {$y2-$d}]
}
proc RING {t x1 y1 x2 y2 w} {
    TAP $t $x1 $y1 $x2 [expr {$y1+$w}]
    TAP $t $x1 [expr {$y2-$w}] $x2 $y2
    TAP $t $x1 $y1 [expr {$x1+$w}] $y2
    TAP $t [expr {$x2-$w}] $y1 $x2 $y2
}
# a kit device cell, placed with its origin at x y of the edit cell
proc DEV {type x y args} {
    set p [sky130::${type}_defaults]
    foreach {k v} $args { dict set p $k $v }
    dict set p guard 0                            ;# the stage draws its own tap rings
    set name [magic::gencell_makecell sky130::$type {*}$p]
    box values 0 0 0 0
    getcell $name child 0 0 parent [g $x] [g $y]
}

# ================= ring_stage =================
load ring_stage -force

# --- pmos row: M5 M6 M3 M4, pfet_01v8_lvt L = 0.35, fingers w = 4 (M3 = 4 um is one finger) ---
set yP 4.7                                         ;# row centre: 2 um vdd strap + gate-contact clearance
DEV sky130_fd_pr__pfet_01v8_lvt 0 $yP w 4 l 0.35 nf 10 viadrn 0 viasrc 15 viagate 0
proc pc {i} { return [expr {($i - 5) * 0.64}] }    ;# contact (source/drain) i = 0..10
proc pf {j} { return [expr {($j - 4.5) * 0.64}] }  ;# finger j = 0..9 (0, 9 dummies)
# gate net of real fingers 1..8: M5 M3 M4 M6 M6 M6 M5 M5 (n = outn: M5, M4; p = outp: M6, M3);
# drains c2 c4 c6 c8 = n p p n: each net's drains centred on the row, M3 and M4 side by side
set pgate {n p n p p p n n}
set pdrain {n p p n}
R m2 -6.91 [expr {$yP-0.3}] 6.91 [expr {$yP+0.3}]             ;# vdd line, 0.6 um: 0.5 mA from each end
R m2 -2.56 [expr {$yP+2.16}] 2.56 [expr {$yP+2.48}]           ;# outn line over the top gate contacts
R m2 -2.56 [expr {$yP-2.48}] 2.56 [expr {$yP-2.16}]           ;# outp line over the bottom gate contacts
foreach i {0 1 3 5 7 9 10} { V1 [pc $i] $yP 0.54 }            ;# sources (and dummies' outer ends) to vdd
for {set k 0} {$k < 4} {incr k} {
    set x [pc [expr {2*$k+2}]]
    set s [expr {[lindex $pdrain $k] eq "n" ? 1 : -1}]
    MC $x [expr {$yP+$s*1.5}]
    V1 $x [expr {$yP+$s*1.5}]
    R m2 [expr {$x-0.13}] [expr {$yP+$s*1.34}] [expr {$x+0.13}] [expr {$yP+$s*2.48}]
}
for {set r 0} {$r < 8} {incr r} {
    set x [pf [expr {$r+1}]]
    set s [expr {[lindex $pgate $r] eq "n" ? 1 : -1}]
    R m1 [expr {$x-0.155}] [expr {$yP+$s*2.155}] [expr {$x+0.155}] [expr {$yP+$s*2.485}]
    MC $x [expr {$yP+$s*2.32}]
    V1 $x [expr {$yP+$s*2.32}]
}
foreach j {0 9} { MC [pf $j] [expr {$yP+2.32}] }
foreach i {0 10} { MC [pc $i] $yP }
foreach j {0 9} { R m1 [expr {[pf $j]-0.155}] [expr {$yP+2.2}] [expr {[pf $j]+0.155}] [expr {$yP+2.8}] } ;# dummy gates to the vdd ring
# n-well and its tap ring (vdd); the ring's bottom side lies under the 2 um vdd strap
R nwell -7.2 0.4 7.2 [expr {$yP+3.45}]
RING nsd -7.0 0.6 7.0 [expr {$yP+3.25}] 0.5
TAP nsd -7.0 0.6 7.0 1.4
R m1 -7.2 0.0 7.2 2.0                                           ;# vdd strap
foreach x {-6.75 6.75} { V1 $x $yP 0.54 }

# --- nmos: substrate tap ring ---
set yA 10.7                                         ;# input pair row centre
set yM 15.9                                         ;# tail row centre
RING psd -5.8 8.5 5.8 [expr {$yM+4.2}] 0.5
R m1 -7.2 [expr {$yM+3.7}] 7.2 [expr {$yM+5.7}]                 ;# vss strap, 2 um: 2 mA a row

# --- input pair M1 (inp -> outn), M2 (inn -> outp): nfet_01v8_lvt W = 4 L = 0.15 as two w = 2 units each ---
set units {{-3.25 d} {-1.95 1} {-0.65 2} {0.65 2} {1.95 1} {3.25 d}}
foreach u $units {
    lassign $u x role
    DEV sky130_fd_pr__nfet_01v8_lvt $x $yA w 2 l 0.15 nf 1 viadrn 0 viasrc 0 viagate 0
    MC [expr {$x-0.22}] $yA; V1 [expr {$x-0.22}] $yA 0.44     ;# source to the tail line
    switch $role {
        1 { set s 1; set yd [expr {$yA+0.6}] }
        2 { set s -1; set yd [expr {$yA-0.6}] }
        d { set s [expr {$x < 0 ? -1 : 1}]; set yd $yA }
    }
    # metal only on the gate contact in use: none under the other side's line
    R m1 [expr {$x-0.16}] [expr {$yA+$s*1.155}] [expr {$x+0.16}] [expr {$yA+$s*1.485}]
    MC $x [expr {$yA+$s*1.32}]; V1 $x [expr {$yA+$s*1.32}]
    MC [expr {$x+0.22}] $yd
    if {$role eq "d"} {
        V1 [expr {$x+0.22}] $yA 0.44
        R m2 [expr {$x-0.16}] $yA [expr {$x+0.16}] [expr {$yA+$s*1.485}]
    } else {
        V1 [expr {$x+0.22}] $yd
    }
    # role d: a dummy whose gate, drain and source are all on the tail (the left one's gate contact below,
    # the right one's above, clear of the inp and inn lines)
}
R m2 -4.65 [expr {$yA-0.25}] 4.65 [expr {$yA+0.25}]             ;# tail line
R m2 -2.35 [expr {$yA+0.44}] 2.35 [expr {$yA+0.76}]             ;# outn line (M1 drains)
R m2 -2.35 [expr {$yA-0.76}] 2.35 [expr {$yA-0.44}]             ;# outp line (M2 drains)
R m2 -3.79 [expr {$yA+1.16}] 2.11 [expr {$yA+1.48}]             ;# inp line (M1 gates)
R m2 -0.81 [expr {$yA-1.48}] 3.79 [expr {$yA-1.16}]             ;# inn line (M2 gates)

# --- tail M7: nfet_01v8 W = 24 L = 0.5 as 4 fingers of 6 um (the schematic's nf = 4: each finger is the
#     6 um finger of ring_bias's tail diode, so the mirror holds), between two dummies ---
DEV sky130_fd_pr__nfet_01v8 0 $yM w 6 l 0.5 nf 6
proc tc {i} { return [expr {($i - 3) * 0.79}] }
proc tf {j} { return [expr {($j - 2.5) * 0.79}] }
R m2 -5.71 [expr {$yM+0.3}] 5.71 [expr {$yM+2.7}]               ;# vss line, 2.4 um
R m2 -4.65 [expr {$yM-2.7}] 4.65 [expr {$yM-0.3}]               ;# tail line, 2.4 um
foreach i {0 1 3 5 6} { V1 [tc $i] [expr {$yM+1.5}] 2.0 }
foreach i {2 4} { V1 [tc $i] [expr {$yM-1.5}] 2.0 }
foreach x {-5.55 5.55} { V1 $x [expr {$yM+1.5}] 2.0 }           ;# vss line to the tap ring
R m2 -7.2 [expr {$yM+3.145}] 7.2 [expr {$yM+3.465}]            ;# vtail line on the outer gate contacts
for {set j 0} {$j < 6} {incr j} { R m1 [expr {[tf $j]-0.23}] [expr {$yM-3.47}] [expr {[tf $j]+0.23}] [expr {$yM-3.14}] }
for {set j 1} {$j <= 4} {incr j} {
    R m1 [expr {[tf $j]-0.23}] [expr {$yM+3.14}] [expr {[tf $j]+0.23}] [expr {$yM+3.47}]
    V1 [tf $j] [expr {$yM+3.305}]
}
foreach j {0 5} { R m1 [expr {[tf $j]-0.23}] [expr {$yM+3.16}] [expr {[tf $j]+0.23}] [expr {$yM+3.8}] } ;# dummy gates to vss

# --- met3: tail from pair to M7 on both sides; four node verticals to the channel edge (y = 0) ---
foreach x {-4.4 4.4} {
    R m3 [expr {$x-0.25}] [expr {$yA-0.2}] [expr {$x+0.25}] [expr {$yM-1.3}]
    V2 $x $yA; V2 $x [expr {$yM-1.5}]
}
# inp, outp, outn, inn: equal length (0 .. yA + 1.5) whichever line they reach
foreach x {-3.6 -1.2 1.2 3.6} { R m3 [expr {$x-0.15}] 0 [expr {$x+0.15}] [expr {$yA+1.5}] }
V2 -3.6 [expr {$yA+1.32}]
V2 -1.2 [expr {$yP-2.32}]; V2 -1.2 [expr {$yA-0.6}]
V2 1.2 [expr {$yP+2.32}];  V2 1.2 [expr {$yA+0.6}]
V2 3.6 [expr {$yA-1.32}]
save ring_stage

# ================= ring_core =================
load ring_core -force
set SH [expr {$yM+5.7}]                    ;# stage height 21.6
set X0 12.9                                ;# x1 centre
set P 14.4                                 ;# stage pitch (n-wells abut)
set Ybot $SH                               ;# bottom row's channel edge
set H 10.8                                 ;# channel: 2 shields and 8 tracks at 1.065
set Ytop [expr {$Ybot+$H}]
set W 36.7
set TOP [expr {$Ytop+$SH}]
# stages: name centre-x orientation
set st [list [list x1 $X0 top] [list x2 [expr {$X0+$P}] top] [list x4 [expr {$X0+1.2}] rot] [list x3 [expr {$X0+$P+1.2}] bot]]
foreach s $st {
    lassign $s n x o
    box values 0 0 0 0
    if {$o eq "top"} {
        getcell ring_stage child 0 0 parent [g $x] [g $Ytop]
    } elseif {$o eq "bot"} {
        getcell ring_stage v child 0 0 parent [g $x] [g $Ybot]
    } else {
        getcell ring_stage 180 child 0 0 parent [g $x] [g $Ybot]
    }
    identify $n
}
# channel tracks: 0 and 9 vss shields, 1..8 nodes (top to bottom p0 p1 p2 p3 n0 n1 n2 n3: neighbours 45 deg apart)
proc ty {i} { return [expr {$::Ybot + 0.45 + 1.065 * $i}] }
set node {8 p0 7 p1 6 p2 5 p3 4 n0 3 n1 2 n2 1 n3}
set xl [expr {$X0-3.9}]
foreach i {0 9} { R m2 1.0 [expr {[ty $i]-0.1}] $W [expr {[ty $i]+0.1}]; V1 1.5 [ty $i] }
foreach {i n} $node { R m2 $xl [expr {[ty $i]-0.1}] $W [expr {[ty $i]+0.1}] }
# met3 vss bar joining the shields, under the vtail trunk
R m3 [expr {$X0-8.2}] [expr {[ty 0]-0.2}] [expr {$X0-7.6}] [expr {[ty 9]+0.2}]
foreach i {0 9} { V2 [expr {$X0-7.9}] [ty $i] }
# drops: stage, local x, node
set drops {x1 -1.2 p0 x1 1.2 n0 x2 -3.6 p0 x2 3.6 n0
           x2 -1.2 p1 x2 1.2 n1 x3 -3.6 p1 x3 3.6 n1
           x3 -1.2 p2 x3 1.2 n2 x4 -3.6 p2 x4 3.6 n2
           x4 -1.2 p3 x4 1.2 n3 x1 -3.6 n3 x1 3.6 p3}
foreach {s dx n} $drops {
    foreach q $st { if {[lindex $q 0] eq $s} { set o [lindex $q 2]; set x [expr {[lindex $q 1] + ($o eq "rot" ? -$dx : $dx)}] } }
    if {$o eq "top"} { R m3 [expr {$x-0.15}] [expr {$Ybot+0.3}] [expr {$x+0.15}] $Ytop } else { R m3 [expr {$x-0.15}] $Ybot [expr {$x+0.15}] [expr {$Ytop-0.3}] }
    set i [lindex $node [expr {[lsearch $node $n] - 1}]]
    V2 $x [ty $i]
}
# outer substrate ring: 2 um met1 on the left (the vss pin's side), 0.5 um on the right; top and bottom are the stages' vss straps, continued to the edges
TAP psd 0 0 2.0 $TOP
TAP psd [expr {$W-0.5}] 0 $W $TOP
R m1 0 0 $W 2.0; R psd 0 0.3 $W 0.8
R m1 0 [expr {$TOP-2.0}] $W $TOP; R psd 0 [expr {$TOP-0.8}] $W [expr {$TOP-0.3}]
R psc 0.3 0.465 [expr {$W-0.3}] 0.635; R mcon 0.3 0.465 [expr {$W-0.3}] 0.635; R li 0 0.3 $W 0.8
R psc 0.3 [expr {$TOP-0.635}] [expr {$W-0.3}] [expr {$TOP-0.465}]; R mcon 0.3 [expr {$TOP-0.635}] [expr {$W-0.3}] [expr {$TOP-0.465}]; R li 0 [expr {$TOP-0.8}] $W [expr {$TOP-0.3}]
# vdd trunk (2 um met1) joining the two vdd straps
set xv1 [expr {$X0-10.4}]
R m1 $xv1 [expr {$Ybot-2.0}] [expr {$xv1+2.0}] [expr {$Ytop+2.0}]
R m1 $xv1 [expr {$Ytop}] [expr {$X0+$P-7.2}] [expr {$Ytop+2.0}]
R m1 $xv1 [expr {$Ybot-2.0}] [expr {$X0+1.2-7.2}] $Ybot
# vtail: each row's line to a met4 trunk over the vss bar
set xt [expr {$X0-7.9}]
set yvt [expr {$Ytop+$yM+3.305}]
set yvb [expr {$Ybot-$yM-3.305}]
R m2 [expr {$xt-0.2}] [expr {$yvt-0.155}] [expr {$X0-7.2}] [expr {$yvt+0.155}]
R m2 [expr {$xt-0.2}] [expr {$yvb-0.155}] [expr {$X0+1.2-7.2}] [expr {$yvb+0.155}]
foreach y [list $yvt $yvb] { V2 $xt $y; V3 $xt $y }
R m4 [expr {$xt-0.2}] $yvb [expr {$xt+0.2}] $yvt
# ports
proc PIN {name layer x1 y1 x2 y2 idx} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    label $name c $layer
    port make $idx
}
PIN vdd m1 $xv1 [expr {$Ybot+2.0}] [expr {$xv1+2.0}] [expr {$Ybot+4.0}] 1
PIN vss m1 0 [expr {$Ybot+2.0}] 2.0 [expr {$Ybot+4.0}] 2
PIN vtail m4 [expr {$xt-0.2}] [expr {$Ybot+2.0}] [expr {$xt+0.2}] [expr {$Ybot+4.0}] 3
set k 4
foreach n {p0 p1 p2 p3 n0 n1 n2 n3} {
    set i [lindex $node [expr {[lsearch $node $n] - 1}]]
    PIN $n m2 [expr {$W-0.6}] [expr {[ty $i]-0.1}] $W [expr {[ty $i]+0.1}] $k
    incr k
}
select top cell
puts "ring_core bbox (um): [box size]"
catch {cellname delete (UNNAMED)}
writeall force
quit -noprompt
