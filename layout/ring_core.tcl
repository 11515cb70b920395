# ring_core layout: four ring_stage cells in a 2x2 around one routing channel (Magic, sky130A).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring_core.tcl [OUTDIR]
#   writes OUTDIR/ring_core.mag, ring_stage.mag and the kit's device cells (default build/layout/).
#
# The device sizes are the variables just below (cells/ring_stage.sch: each device's fingers x finger width is
# its W); every position of the floor plan follows from them and from the kit cells' own geometry, read back
# from each generated cell, so a change of size is an edit there and a re-run.
#
# Floor plan (x right, y up; all sizes in um):
#   top row      x1 (left)  x2 (right)        outer edge: vss strap and the vtc, vtb lines; channel side: vdd strap
#                                             and the slp line
#   channel      10 met2 lines, 0.2 wide at 1.065 pitch: vss shield, p0, p1, p2, p3, n0, n1, n2, n3, vss shield.
#                Every ring node is one full-width track; neighbours are 45 deg apart in phase (no inner shields:
#                a shield at 0.4 um cost more than the neighbour it hid).
#   bottom row   x4 (left) turned 180 deg, x3 (right) upside down, both shifted 1.2 right so their drops fall
#                midway between the top row's (1.2 um apart, 0.9 um gaps); x4 turned so that the crossed link's
#                drops lie beside drops of near phase (upside down, n3 and p3 would be neighbours).
#   Each stage drops four met3 verticals (inp, outp, outn, inn) across the WHOLE channel, touching only its own
#   track, so every node is one track plus two full drops plus the same in-stage route: all four stage-to-stage
#   links, the crossed x4 -> x1 one included, are equal. Taps leave at the right edge on the tracks (pins there).
#   Left margin: outer substrate ring, the vdd trunk (met1) joining the two vdd straps, a met3 vss bar that
#   joins the shields under the vtb and vtc trunks (met4, each its own), and the slp trunk (met3) beside the
#   channel: vtb and vtc never run beside a ring node, nor beside each other's stage lines.
#
# One stage (channel side at y = 0, going outward):
#   vdd strap (met1) over the bottom of the n-well tap ring, the slp line (met2) over it;
#   n-well: the load row in the middle, one kit cell of pfet_01v8_lvt fingers (LOAD_W wide; dummy at each end),
#     drains n p p n, gates M5 M3 M4 M6 M6 M6 M5 M5 (M5/M6 three fingers each, M3/M4 one each; each net's drains
#     centred on the row). outn gates and drains are collected above the row, outp below; the sources are vds,
#     the stage's local supply, by a met2 line over the row's middle that runs on to the header;
#     the header MH in two halves, one each side of the load row (pfet_01v8, L = 0.15; its fingers, MH_W, set the
#     n-well rows' height): drains on the vds line, sources down to the vdd strap by met2 stubs, gates joined in
#     met1 above and below the half (the kit alternates their contacts) and taken down in met2 beside the half to
#     the slp line;
#   substrate tap ring around the nmos; input pair: kit cells nf = 1 of PAIR_W: dummy (M1 M2 M2 M1) x PAIR_N / 2
#     dummy (common centroid, same orientation; the dummies on vss, to the tap ring in met1); lines over the
#     diffusion: outn, tail, outp; inp gates above, inn gates below;
#   band tail M7 (gate vtb) then control tail M8 (gate vtc), each one kit cell with a dummy at each end and the
#     schematic's own fingers (the kit's models are binned by finger width: 8 um, the top bin, >= 7 um, as
#     ring_bias's single-finger diodes), side by side in y and centred on the same axis; over each, the tail
#     line on the half towards the pair and the vss line on the other; each gate line on the row's outer gate
#     contacts, across the stage to the trunks; dummy gates to vss at their inner contacts; then the vss strap
#     (shared with the outer tap ring).
#   Sources and drains carry met1 over their whole contact (the kit's full cover): an 8 um finger reached by li
#     from one end (12.8 ohm/sq, about 600 ohm end to end) would sit in series with its diode load; but the
#     pair's drains, li alone but at their via (a drain's series resistance only lowers its Vds). Ring-node metal
#     elsewhere only where a via needs it.

# ----- device sizes (cells/ring_stage.sch); W of a device = its fingers x finger width -----
set PAIR_N 4        ;# M1, M2 nfet_01v8_lvt W = 40 L = 0.15: units a device (even: dummy ABBA.. dummy)
set PAIR_W 10       ;#   unit width: the schematic's single 40 um finger is in the models' top width bin (>= 7 um);
                    ;#   10 um units are in it too, and are the shortest that are (4 x 10: two ABBA groups)
set PAIR_L 0.15
set M56_N 3         ;# M5, M6 pfet_01v8_lvt W = 24 L = 0.35: fingers a device
set M34_N 1         ;# M3, M4 pfet_01v8_lvt W = 8 L = 0.35: fingers a device ((M56_N + M34_N) even)
set LOAD_W 8        ;#   finger width of M3..M6: 8 um keeps every load finger in the models' top width bin (>= 7 um),
                    ;#   the schematic's own (M5 24 um, M3 8 um, nf = 1)
set LOAD_L 0.35
set M7_N 8          ;# M7 band tail nfet_01v8 W = 64 L = 1 nf = 8
set M7_W 8
set M7_L 1
set M8_N 8          ;# M8 control tail nfet_01v8 W = 64 L = 1 nf = 8
set M8_W 8
set M8_L 1
set MH_N 8          ;# MH header pfet_01v8 W = 96 L = 0.15 nf = 8, drawn as two halves of MH_N / 2 (MH_N even)
set MH_W 12
set MH_L 0.15
set STRAP_W 2.5     ;# vdd and vss straps, the vdd trunk and the outer tap's vss side, met1, at 1 mA/um: a row draws
                    ;#   2.36 mA at the top (ring_alone's deck by hand, ff_cold, band 31 at 1.25 V, 1990 MHz: 4.71 mA the
                    ;#   ring, on the extraction of commit 2ff2009, 2026-12-22)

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
proc up {v {q 0.05}} { return [expr {ceil($v / $q - 1e-6) * $q}] }   ;# v rounded up to q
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
# A kit device cell: generated once, its geometry read back from the cell itself (um, centred on its origin):
#   pitch   contact pitch; c0 x of contact 0 (contacts c0 + i pitch, i = 0..nf; finger j at c0 + (j + 0.5) pitch)
#   hd      half height of the diffusion (w / 2); yg the gate contacts' centre above the origin (-yg below)
#   hx      half width of the diffusion; hp half height of the poly
proc KIT {type args} {
    set p [sky130::${type}_defaults]
    foreach {k v} $args { dict set p $k $v }
    dict set p guard 0                            ;# the stage draws its own tap rings
    set name [magic::gencell_makecell sky130::$type {*}$p]
    set nf [dict get $p nf]
    set d [expr {[string match *pfet* $type] ? "p" : "n"}]
    load $name
    set r [dict create name $name nf $nf]
    foreach {k lay} [list c ${d}diffc pc polycont df ${d}diff po poly] {
        select clear; box values -1000000 -1000000 1000000 1000000; select area $lay
        dict set r $k [lmap v [select bbox] {expr {$v * 0.005}}]
    }
    lassign [dict get $r c] cx1 - cx2 -
    dict set r c0 [expr {$cx1 + 0.085}]
    dict set r pitch [expr {($cx2 - $cx1 - 0.17) / $nf}]
    dict set r yg [expr {[lindex [dict get $r pc] 3] - 0.085}]
    # which side each finger's gate contact is on: at a tight pitch (L = 0.15) the kit alternates them
    foreach s {1 -1} {
        set have {}
        for {set j 0} {$j < $nf} {incr j} {
            set x [expr {round(200 * ([dict get $r c0] + ($j + 0.5) * [dict get $r pitch]))}]
            set y [expr {round(200 * $s * [dict get $r yg])}]
            select clear; box values [expr {$x-4}] [expr {$y-4}] [expr {$x+4}] [expr {$y+4}]; select area polycont
            lappend have [expr {[select bbox] ne {0 0 1 1}}]
        }
        dict set r pads$s $have
    }
    select clear
    load ring_stage
    dict set r hd [lindex [dict get $r df] 3]
    dict set r hx [lindex [dict get $r df] 2]
    dict set r hp [lindex [dict get $r po] 3]
    return $r
}
proc PLACE {k x y} {
    box values 0 0 0 0
    getcell [dict get $k name] child 0 0 parent [g $x] [g $y]
}
proc CX {k x i} { return [expr {$x + [dict get $k c0] + $i * [dict get $k pitch]}] }          ;# contact i
proc FX {k x j} { return [expr {$x + [dict get $k c0] + ($j + 0.5) * [dict get $k pitch]}] }  ;# finger j
# met1 over the gate contact of finger j (device placed at x = xd), its mcon, and a via1 up to the gate line: the via sits 0.05 outward of the
# contact so that its met1 keeps 0.16 from the source/drain strips' ends (the nfet contacts are 0.275 from the
# diffusion); returns the via's centre, which is the gate line's centre (a line is exactly the via's height: no
# met2 notch, docs/failures/ring-core-layout-met2-notches.md). s = 1 above the device, -1 below.
proc GATE {k xd j y s {hw 0.155}} {
    if {![lindex [dict get $k pads$s] $j]} { error "ring_core.tcl: [dict get $k name] has no gate contact on finger $j, side $s" }
    set x [FX $k $xd $j]
    set yc [expr {$y + $s * [dict get $k yg]}]
    R m1 [expr {$x-$hw}] [expr {$yc-$s*0.115}] [expr {$x+$hw}] [expr {$yc+$s*0.215}]
    MC $x $yc
    set yv [expr {$yc + $s * 0.05}]
    V1 $x $yv
    return $yv
}

# ================= ring_stage =================
load ring_stage -force

# ----- the kit cells -----
if {($M56_N + $M34_N) % 2 || $MH_N % 2 || $PAIR_N % 2 || $M7_N % 2 || $M8_N % 2} { error "ring_core.tcl: M56_N + M34_N, MH_N, PAIR_N, M7_N and M8_N must be even" }
set LD [KIT sky130_fd_pr__pfet_01v8_lvt w $LOAD_W l $LOAD_L nf [expr {2 * ($M56_N + $M34_N) + 2}] viagate 0]
set HD [KIT sky130_fd_pr__pfet_01v8 w $MH_W l $MH_L nf [expr {$MH_N / 2}] viagate 0]
set PR [KIT sky130_fd_pr__nfet_01v8_lvt w $PAIR_W l $PAIR_L nf 1 viasrc 0 viadrn 0 viagate 0]
set T7 [KIT sky130_fd_pr__nfet_01v8 w $M7_W l $M7_L nf [expr {$M7_N + 2}] viagate 0]
set T8 [KIT sky130_fd_pr__nfet_01v8 w $M8_W l $M8_L nf [expr {$M8_N + 2}] viagate 0]

# ----- the load row's pattern: drains n p p n (repeated), each drain shared by the two fingers beside it -----
# outn's drains take M5 and M3 fingers, outp's M4 and M6; a cross finger is paired with a diode finger first.
proc pairs {dio cro nd nc} {
    set r {}
    while {$nd + $nc > 0} {
        if {$nc > 0 && $nd > 0} { lappend r [list $dio $cro]; incr nd -1; incr nc -1 } \
        elseif {$nd > 1} { lappend r [list $dio $dio]; incr nd -2 } \
        else { lappend r [list $cro $cro]; incr nc -2 }
    }
    return $r
}
set npairs [pairs M5 M3 $M56_N $M34_N]
set ppairs [lmap q [pairs M6 M4 $M56_N $M34_N] {lreverse $q}]
set q [llength $npairs]
set pdrain {}
for {set i 0} {[llength $pdrain] < 2 * $q} {incr i} { lappend pdrain [lindex {n p p n} [expr {$i % 4}]] }
set pfing {}
foreach dn $pdrain {
    if {$dn eq "n"} { set npairs [lassign $npairs pr] } else { set ppairs [lassign $ppairs pr] }
    lappend pfing {*}$pr
}
# gate net of each real finger (M5, M4: outn; M6, M3: outp)
set pgate [lmap f $pfing {expr {$f in {M5 M4} ? "n" : "p"}}]
puts "ring_stage load row: drains $pdrain, fingers $pfing"

# ----- y positions (all from the channel edge) -----
set ySLP 0.6                                        ;# slp line centre, over the vdd strap
set hN [expr {max([dict get $LD yg], [dict get $HD yg])}]   ;# n-well rows' half height to the gate contacts
set yP [expr {$STRAP_W + 0.68 + $hN}]              ;# load row and header centre: gate-contact met1 0.5 over the strap
set yRt [expr {$yP + $hN + 1.23}]                   ;# n-well tap ring's outer top edge (its met1 0.5 from the gate met1)
set yNW [expr {$yRt + 0.2}]                         ;# n-well top
set yA [expr {$yNW + 0.85 + 0.2 + 0.215 + [dict get $PR yg]}]   ;# pair centre: its gate met1 0.2 over the tap ring
set DY 1.2                                          ;# outn / outp lines this far from the tail line at the pair's centre
set yM7 [expr {$yA + [dict get $PR hp] + 1.0 + [dict get $T7 hp]}]      ;# band tail centre (its vtb poly 1 um from the inp gates)
set yM8 [expr {$yM7 + [dict get $T7 hp] + 0.45 + [dict get $T8 hp]}]    ;# control tail centre
set yRv [expr {$yM8 + [dict get $T8 hd] + 0.75}]    ;# vss strap's inner edge (tap ring's top side under it)
set SH [expr {$yRv + $STRAP_W}]                     ;# stage height

# ----- x positions (stage centre at 0) -----
set xH [up [expr {[dict get $LD hx] + 1.2 + [dict get $HD hx]}] 0.01]   ;# header halves: 1.2 um of the lvt row
set xS [up [expr {$xH + [dict get $HD hx] + 0.4}] 0.01]                 ;# slp verticals (met2) beside the halves
set XT [expr {min(5.2, [CX $T8 0 [expr {$M8_N + 1}]], [CX $T7 0 [expr {$M7_N + 1}]])}]  ;# tail verticals (met3)
set half [up [expr {max($xS + 1.15, [dict get $T7 hx] + 1.4, [dict get $T8 hx] + 1.4, 4.9)}]]
set P [expr {2 * $half}]                            ;# stage pitch (n-wells abut)
set XR [expr {$half - 0.4}]                          ;# substrate tap ring's outer sides

# --- n-well, its tap ring (vdd), the vdd strap ---
R nwell -$half 0.4 $half $yNW
RING nsd [expr {-$half+0.2}] 0.6 [expr {$half-0.2}] $yRt 0.5
TAP nsd [expr {-$half+0.2}] 0.6 [expr {$half-0.2}] 1.4
R m1 -$half 0.0 $half $STRAP_W                                  ;# vdd strap
R m2 -$half [expr {$ySLP-0.15}] $half [expr {$ySLP+0.15}]       ;# slp line

# --- load row: M5 M6 M3 M4 ---
PLACE $LD 0 $yP
set nfL [dict get $LD nf]
set F [expr {$nfL - 2}]                             ;# real fingers 1..F, dummies 0 and F+1
set ygL [dict get $LD yg]
set hdL [dict get $LD hd]
# sources (odd contacts) and the dummies' outer ends (contacts 0, nfL) to the vds line
R m2 [CX $LD 0 0] [expr {$yP-0.3}] [CX $LD 0 $nfL] [expr {$yP+0.3}]
for {set i 1} {$i < $nfL} {incr i 2} { V1 [CX $LD 0 $i] $yP 0.54 }
foreach i [list 0 $nfL] { V1 [CX $LD 0 $i] $yP 0.54 }
# gates: outn above the row, outp below; each net's line spans the real fingers, exactly its vias' height
set yvL 0
for {set r 0} {$r < $F} {incr r} {
    set s [expr {[lindex $pgate $r] eq "n" ? 1 : -1}]
    set yv [GATE $LD 0 [expr {$r+1}] $yP $s]
    set yvL [expr {abs($yv - $yP)}]
}
foreach s {1 -1} {
    R m2 [expr {[FX $LD 0 1]-0.32}] [expr {$yP+$s*$yvL-0.16}] [expr {[FX $LD 0 $F]+0.32}] [expr {$yP+$s*$yvL+0.16}]
}
# drains (even contacts 2..F): a via at the end of the kit's met1 strip, a met2 stub to the net's line
for {set k 0} {$k < $F / 2} {incr k} {
    set x [CX $LD 0 [expr {2*$k+2}]]
    set s [expr {[lindex $pdrain $k] eq "n" ? 1 : -1}]
    V1 $x [expr {$yP+$s*($hdL-0.25)}]
    R m2 [expr {$x-0.13}] [expr {$yP+$s*($hdL-0.41)}] [expr {$x+0.13}] [expr {$yP+$s*($yvL+0.16)}]
}
# dummies: gate, both ends on vds; the gate contact on the side the next finger leaves free, joined in met1 to
# the two strips beside it
foreach {j nb} [list 0 1 [expr {$F+1}] $F] {
    set s [expr {[lindex $pgate [expr {$nb-1}]] eq "n" ? -1 : 1}]
    set x [FX $LD 0 $j]
    set yc [expr {$yP+$s*$ygL}]
    R m1 [expr {[CX $LD 0 $j]-0.115}] [expr {$yP+$s*($hdL-0.1)}] [expr {[CX $LD 0 [expr {$j+1}]]+0.115}] [expr {$yc+$s*0.165}]
    MC $x $yc
}

# --- header MH: two halves beside the load row ---
# The kit alternates the header's gate contacts (top, bottom) at this pitch: a met1 bar on each side joins its
# contacts and reaches the slp vertical; so the sources go down to the vdd strap by met2 stubs over the bottom bar.
set nfH [dict get $HD nf]
set ygH [dict get $HD yg]
set hdH [dict get $HD hd]
foreach sx {-1 1} {
    set xh [expr {$sx * $xH}]
    PLACE $HD $xh $yP
    # contacts: odd (drains) to the vds line, even (sources) to the vdd strap
    for {set i 0} {$i <= $nfH} {incr i} {
        set x [CX $HD $xh $i]
        if {$i % 2} { V1 $x $yP 0.54 } else {
            V1 $x [expr {$yP-$hdH+0.35}]
            V1 $x [expr {$STRAP_W-0.6}]
            R m2 [expr {$x-0.13}] [expr {$STRAP_W-0.6}] [expr {$x+0.13}] [expr {$yP-$hdH+0.35}]
        }
    }
    foreach s {1 -1} {
        set js {}
        for {set j 0} {$j < $nfH} {incr j} { if {[lindex [dict get $HD pads$s] $j]} { lappend js $j } }
        if {![llength $js]} continue
        set ya [expr {$yP+$s*$ygH}]
        set xa [expr {min([FX $HD $xh [lindex $js 0]], $sx * $xS) - 0.155}]
        set xb [expr {max([FX $HD $xh [lindex $js end]], $sx * $xS) + 0.155}]
        R m1 $xa [expr {$ya-0.165}] $xb [expr {$ya+0.165}]
        R li [expr {[FX $HD $xh [lindex $js 0]]-0.085}] [expr {$ya-0.085}] [expr {[FX $HD $xh [lindex $js end]]+0.085}] [expr {$ya+0.085}]
        foreach j $js { MC [FX $HD $xh $j] $ya }
        V1 [expr {$sx*$xS}] $ya
    }
    R m2 [expr {$sx*$xS-0.15}] [expr {$ySLP-0.15}] [expr {$sx*$xS+0.15}] [expr {$yP+$ygH+0.16}]
}
# vds line on to the header halves' drains
set xd [CX $HD $xH [expr {$nfH % 2 ? $nfH : $nfH - 1}]]
R m2 [expr {-$xd-0.13}] [expr {$yP-0.3}] [expr {$xd+0.13}] [expr {$yP+0.3}]

# --- nmos: substrate tap ring ---
RING psd -$XR [expr {$yNW+0.35}] $XR [expr {$yRv+0.5}] 0.5
R m1 -$half $yRv $half $SH                                     ;# vss strap

# --- input pair M1 (inp -> outn), M2 (inn -> outp): PAIR_N units each, dummy (M1 M2 M2 M1)... dummy ---
set ru {}
for {set k 0} {$k < $PAIR_N / 2} {incr k} { lappend ru 1 2 2 1 }
set units [concat d $ru d]
set nu [llength $units]
set ygA [dict get $PR yg]
set yvA 0
for {set k 0} {$k < $nu} {incr k} {
    set x [expr {($k - ($nu - 1) / 2.0) * 1.3}]
    set role [lindex $units $k]
    PLACE $PR $x $yA
    set xs [CX $PR $x 0]; set xd [CX $PR $x 1]
    set hdA [dict get $PR hd]
    if {$role eq "d"} {
        # a dummy: gate, source and drain on vss, all in met1 to the substrate tap ring beside it (the left one's gate
        # contact below, the right one's above). Not on the tail: Magic's netlist gives a device whose source and
        # drain are one net the whole net's diffusion on top of every device's own, and the tail's junction
        # capacitance slows the ring (docs/failures/ring-core-layout-dummy-junction-area.md); on vss, with its
        # body, the device is shorted and dropped.
        set s [expr {$x < 0 ? -1 : 1}]
        foreach xc [list $xs $xd] {
            R m1 [expr {$xc-0.115}] [expr {$yA-$hdA}] [expr {$xc+0.115}] [expr {$yA+$hdA}]
            R mcon [expr {$xc-0.085}] [expr {$yA-$hdA+0.06}] [expr {$xc+0.085}] [expr {$yA+$hdA-0.06}]
        }
        set yc [expr {$yA + $s * $ygA}]
        MC $x $yc
        set xo [expr {$x < 0 ? -$XR + 0.5 : $XR - 0.5}]     ;# the tap ring's inner side
        R m1 [expr {min($xs, $xd, $xo + 0.115) - 0.115}] [expr {$yA + $s * ($hdA - 0.1)}] \
             [expr {max($xs, $xd, $xo - 0.115) + 0.115}] [expr {$yc + $s * 0.165}]
        continue
    }
    # source: met1 and mcons over the whole contact (the tail current, undegenerated), via to the tail line
    R m1 [expr {$xs-0.115}] [expr {$yA-$hdA}] [expr {$xs+0.115}] [expr {$yA+$hdA}]
    R mcon [expr {$xs-0.085}] [expr {$yA-$hdA+0.06}] [expr {$xs+0.085}] [expr {$yA+$hdA-0.06}]
    V1 $xs $yA 0.44
    # drain: li alone but at its via (a drain's series resistance only lowers its Vds; met1 along it would face
    # the source's met1 over the whole finger: ring node to tail)
    if {$role == 1} { set s 1 } else { set s -1 }
    MC $xd [expr {$yA+$s*$DY}]; V1 $xd [expr {$yA+$s*$DY}]
    set yv [GATE $PR $x 0 $yA $s 0.16]
    set yvA [expr {abs($yv - $yA)}]
}
set xu [expr {($nu - 1) / 2.0 * 1.3}]                ;# outermost unit
set xg [expr {$xu - 1.3}]                            ;# outermost real unit
set xTL [expr {max($XT + 0.25, [CX $PR $xg 0] + 0.13)}]   ;# tail line: to the tail verticals and the outer units' sources
R m2 -$xTL [expr {$yA-0.25}] $xTL [expr {$yA+0.25}]       ;# tail line
foreach s {1 -1} {                                    ;# outn line (M1 drains) above, outp (M2 drains) below
    R m2 [expr {-$xg-0.4}] [expr {$yA+$s*$DY-0.16}] [expr {$xg+0.4}] [expr {$yA+$s*$DY+0.16}]
}
# inp line (M1 gates) above, inn (M2 gates) below, mirror images: each spans all the units' gates and its vertical
set xIL [expr {max($xg + 0.16, 3.6 + 0.19)}]
R m2 -$xIL [expr {$yA+$yvA-0.16}] $xIL [expr {$yA+$yvA+0.16}]
R m2 -$xIL [expr {$yA-$yvA-0.16}] $xIL [expr {$yA-$yvA+0.16}]

# --- tails: M7 (vtb) then M8 (vtc); each: tail line on the half towards the pair, vss line on the other,
#     the gate line on the outer gate contacts, across the stage ---
set ygate {}
foreach {K y N} [list $T7 $yM7 $M7_N $T8 $yM8 $M8_N] {
    PLACE $K 0 $y
    set hd [dict get $K hd]
    set yg [dict get $K yg]
    set nc [expr {$N + 2}]
    set hv [expr {$hd - 0.7}]                        ;# via stack height on each half
    R m2 [expr {[CX $K 0 0]-0.13}] [expr {$y-$hd+0.15}] [expr {[CX $K 0 $nc]+0.13}] [expr {$y-0.3}]   ;# tail
    R m2 [expr {-$XR+0.1}] [expr {$y+0.3}] [expr {$XR-0.1}] [expr {$y+$hd-0.15}]                       ;# vss
    for {set i 0} {$i <= $nc} {incr i} {
        set x [CX $K 0 $i]
        if {$i % 2 == 0 && $i > 0 && $i < $nc} { V1 $x [expr {$y-$hd/2.0-0.075}] $hv } else { V1 $x [expr {$y+$hd/2.0+0.075}] $hv }
    }
    foreach x [list [expr {-$XR+0.25}] [expr {$XR-0.25}]] { V1 $x [expr {$y+$hd/2.0+0.075}] $hv }   ;# vss to the ring
    # gate line over the real fingers' outer contacts
    for {set j 1} {$j <= $N} {incr j} { set yv [GATE $K 0 $j $y 1 0.23] }
    R m2 -$half [expr {$yv-0.16}] $half [expr {$yv+0.16}]
    lappend ygate $yv
    # dummies (fingers 0 and N+1): gate, both ends on vss, joined in met1 under the row
    foreach {j a b} [list 0 0 1 [expr {$N+1}] [expr {$N+1}] [expr {$N+2}]] {
        set yc [expr {$y-$yg}]
        R m1 [expr {[CX $K 0 $a]-0.115}] [expr {$yc-0.165}] [expr {[CX $K 0 $b]+0.115}] [expr {$y-$hd+0.1}]
        MC [FX $K 0 $j] $yc
    }
}
lassign $ygate yVB yVC

# --- met3: tail from the pair to both tails on each side; four node verticals to the channel edge (y = 0) ---
foreach x [list -$XT $XT] {
    set yt8 [expr {$yM8-[dict get $T8 hd]/2.0-0.075}]
    R m3 [expr {$x-0.25}] [expr {$yA-0.2}] [expr {$x+0.25}] [expr {$yt8+0.2}]
    V2 $x $yA
    V2 $x [expr {$yM7-[dict get $T7 hd]/2.0-0.075}]
    V2 $x $yt8
}
# inp, inn reach their gate lines, outp, outn their drain lines at the pair; the two inputs are equal in length
# (to the upper gate line), and so are the two outputs (to the upper drain line)
set yIN [expr {$yA+$yvA+0.19}]
set yOUT [expr {$yA+$DY+0.19}]
foreach {x top} [list -3.6 $yIN -1.2 $yOUT 1.2 $yOUT 3.6 $yIN] { R m3 [expr {$x-0.15}] 0 [expr {$x+0.15}] $top }
V2 -3.6 [expr {$yA+$yvA}]
V2 -1.2 [expr {$yP-$yvL}]; V2 -1.2 [expr {$yA-$DY}]
V2 1.2 [expr {$yP+$yvL}];  V2 1.2 [expr {$yA+$DY}]
V2 3.6 [expr {$yA-$yvA}]
save ring_stage
puts [format "ring_stage: %.2f x %.2f um (pitch %.2f), yP %.3f yA %.3f yM7 %.3f yM8 %.3f" $P $SH $P $yP $yA $yM7 $yM8]

# ================= ring_core =================
load ring_core -force
set H 10.8                                 ;# channel: 2 shields and 8 tracks at 1.065
# left margin: outer tap (0..STRAP_W), vdd trunk, vss bar under the vtb and vtc trunks, slp trunk
set xv1 [expr {$STRAP_W + 0.5}]            ;# vdd trunk's left edge
set xb [expr {$xv1 + $STRAP_W + 0.5}]      ;# vss bar's left edge
set xtb [expr {$xb + 0.4}]                 ;# vtb trunk (met4) centre
set xtc [expr {$xb + 1.2}]                 ;# vtc trunk (met4) centre
set xsl [expr {$xb + 2.2}]                 ;# slp trunk (met3) centre
set X0 [expr {$xb + 2.8 + $half}]          ;# x1 centre
set Ybot $SH                               ;# bottom row's channel edge
set Ytop [expr {$Ybot+$H}]
set W [expr {$X0 + $P + $half + 1.2 + 1.0}]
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
# met3 vss bar joining the shields, under the vtb and vtc trunks
R m3 $xb [expr {[ty 0]-0.2}] [expr {$xb+1.6}] [expr {[ty 9]+0.2}]
foreach i {0 9} { V2 [expr {$xb+0.8}] [ty $i] }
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
# outer substrate ring: STRAP_W of met1 on the left (the vss pin's side), 0.5 um on the right; top and bottom are the stages' vss straps, continued to the edges
TAP psd 0 0 $STRAP_W $TOP
TAP psd [expr {$W-0.5}] 0 $W $TOP
R m1 0 0 $W $STRAP_W; R psd 0 0.3 $W 0.8
R m1 0 [expr {$TOP-$STRAP_W}] $W $TOP; R psd 0 [expr {$TOP-0.8}] $W [expr {$TOP-0.3}]
R psc 0.3 0.465 [expr {$W-0.3}] 0.635; R mcon 0.3 0.465 [expr {$W-0.3}] 0.635; R li 0 0.3 $W 0.8
R psc 0.3 [expr {$TOP-0.635}] [expr {$W-0.3}] [expr {$TOP-0.465}]; R mcon 0.3 [expr {$TOP-0.635}] [expr {$W-0.3}] [expr {$TOP-0.465}]; R li 0 [expr {$TOP-0.8}] $W [expr {$TOP-0.3}]
# vdd trunk (met1) joining the two vdd straps
R m1 $xv1 [expr {$Ybot-$STRAP_W}] [expr {$xv1+$STRAP_W}] [expr {$Ytop+$STRAP_W}]
R m1 $xv1 $Ytop [expr {$X0-$half}] [expr {$Ytop+$STRAP_W}]
R m1 $xv1 [expr {$Ybot-$STRAP_W}] [expr {$X0+1.2-$half}] $Ybot
# vtb, vtc: each row's line to its own met4 trunk (over the vss bar where it crosses the channel)
foreach {xt yl} [list $xtb $yVB $xtc $yVC] {
    set yt [expr {$Ytop+$yl}]
    set yb [expr {$Ybot-$yl}]
    R m2 [expr {$xt-0.2}] [expr {$yt-0.16}] [expr {$X0-$half}] [expr {$yt+0.16}]
    R m2 [expr {$xt-0.2}] [expr {$yb-0.16}] [expr {$X0+1.2-$half}] [expr {$yb+0.16}]
    foreach y [list $yt $yb] { V2 $xt $y; V3 $xt $y }
    R m4 [expr {$xt-0.2}] $yb [expr {$xt+0.2}] $yt
}
# slp: each row's line to the met3 trunk beside the channel
set yst [expr {$Ytop+$ySLP}]
set ysb [expr {$Ybot-$ySLP}]
R m2 [expr {$xsl-0.2}] [expr {$yst-0.15}] [expr {$X0-$half}] [expr {$yst+0.15}]
R m2 [expr {$xsl-0.2}] [expr {$ysb-0.15}] [expr {$X0+1.2-$half}] [expr {$ysb+0.15}]
foreach y [list $yst $ysb] { V2 $xsl $y }
R m3 [expr {$xsl-0.2}] $ysb [expr {$xsl+0.2}] $yst
# ports
proc PIN {name layer x1 y1 x2 y2 idx} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    label $name c $layer
    port make $idx
}
PIN vdd m1 $xv1 [expr {$Ybot+2.0}] [expr {$xv1+$STRAP_W}] [expr {$Ybot+4.0}] 1
PIN vss m1 0 [expr {$Ybot+2.0}] $STRAP_W [expr {$Ybot+4.0}] 2
PIN vtb m4 [expr {$xtb-0.2}] [expr {$Ybot+2.0}] [expr {$xtb+0.2}] [expr {$Ybot+4.0}] 3
PIN vtc m4 [expr {$xtc-0.2}] [expr {$Ybot+2.0}] [expr {$xtc+0.2}] [expr {$Ybot+4.0}] 4
PIN slp m3 [expr {$xsl-0.2}] [expr {$Ybot+2.0}] [expr {$xsl+0.2}] [expr {$Ybot+4.0}] 5
set k 6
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
