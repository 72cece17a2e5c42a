# radlet_sw: the cascode switch of the Radlet Class-E stage, drawn from the kit's device generators.
# From the bottom up: the vss strap; the gate buses ga and gb; one row of common-source groups
# (nfet_01v8, halves a and b interleaved group by group, ABAB...); four rows of the common-gate
# nfet_g5v0d10v5 over them; the d strap on top, where the feed coil and C0 land. Stripes run up
# over the rows, alternating: mid (metal 3, CS drains to CG sources) with d (metal 4, CG drains to
# the d strap) over the CG rows, and with vss (metal 3) over the CS row. vcg straps on both sides,
# vss side straps outside them tie the tap rings. The bleeder (res_high_po) stands at the left,
# from mid down to vss.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/radlet_sw.tcl      (from the project's root; writes build/layout/)

# ---- sizes (cells/radlet_sw.spice; the circuit's sizes, not the layout's) ----
set FW       10.0   ;# finger width of every device (the schematic's ad/as/pd/ps assume 10 um)
set L_CS     0.15   ;# common-source halves, thin oxide
set L_CG     0.5    ;# common gate, the kit's least length for g5v0d10v5
set NF_GRP   10     ;# CS fingers a group: 100 um
set N_GRP    20     ;# CS groups: 10 of half a, 10 of half b (1000 um each), alternating
set NF_ROW   150    ;# CG fingers a row: 1500 um
set N_ROW    4      ;# CG rows: 6000 um
set R_W      0.35   ;# bleeder res_high_po width
set R_L      19.5   ;# bleeder length (about 20 kohm)
# ---- layout choices ----
set P_CS     0.48   ;# contacted finger pitch of the kit's generator, nfet_01v8 at L 0.15
set P_CG     0.79   ;# the same for nfet_g5v0d10v5 at L 0.5
set GRP_DX   5.94   ;# CS group pitch: neighbouring tap rings drawn on one another
set ROW_DY   11.93  ;# CG row pitch: neighbouring tap rings drawn on one another
set CS_CG    1.5    ;# CS tap ring to the CG's thick-oxide marker
set BAR_IN   0.5    ;# source and drain metal 2 straps: from 0.5 to 4.4 um off the row's centre
set BAR_OUT  4.4
# Current straps. The Class-E peak is 0.4 A, about 0.2 A rms, and the supply's mean current
# through d is about 0.15 A. The kit's limits (Tj 90 C): m1 and m2 2.8 mA/um mean, 6.1 mA/um rms;
# m3 and m4 6.8 mA/um mean, 14.9 mA/um rms; via1 0.29 mA, via2 and via3 0.48 mA a cut.
# mid runs on 21 metal 3 stripes of 1.2 um (25 um: 0.17 A mean, 0.38 A rms), vss on 21 of 2 um
# (42 um) under the CS row, d on 21 metal 4 stripes of 2 um (42 um: 0.29 A mean, 0.63 A rms);
# the d and vss straps are 12 um of metal 3 and metal 4 in parallel (0.16 A mean, 0.36 A rms
# across their width, more where the current spreads along them). Each CG row reaches its
# stripes through 75 drain columns of about 12 via1 cuts and about 30 via2 and via3 cuts a
# stripe crossing. d takes metal 4 because its stripes cross the rows' mid straps (metal 2):
# metal 4 over metal 2 has about a quarter of metal 3's capacitance a square um, and every
# femtofarad at d is part of the Class-E shunt C.
set ST_W     2.0    ;# d (metal 4) and vss (metal 3) stripe width
set ST_WM    1.2    ;# mid stripe width (metal 3)
set ST_P     5.6    ;# pitch of a mid stripe and its neighbour (d over the CG rows, vss over the CS)
set N_ST     21
set STRAP_H  12.0   ;# d and vss straps, metal 3 + metal 4
# Gate buses: each CS half's gate takes about 28 mA rms (1.45 pF charged in about 40 ps, twice a
# period): 5 um of metal 2 (30 mA rms). A group's gate strap is 0.5 um of metal 1 (3 mA rms).
set BUS_H    5.0
# vcg: the CG's gate-channel charge (about 9 pC each turn-on) flows in and out each period, about
# 60 mA rms in all: 5 um of metal 2 and metal 3 on each side (about 100 mA rms for both sides);
# each row's gate contact rows carry metal 1 and metal 2 (0.9 um, about 5 mA rms from each end).
set VCG_W    5.0

set out build/layout
file mkdir $out

# ---- helpers: paint in um; vias with their metals grown around ----
proc f {v} { return [format %.3f $v] }
proc r {layer x1 y1 x2 y2} {
    box [f [expr {min($x1,$x2)}]]um [f [expr {min($y1,$y2)}]]um \
        [f [expr {max($x1,$x2)}]]um [f [expr {max($y1,$y2)}]]um
    paint $layer
}
proc via {kind x1 y1 x2 y2} {
    set lo [dict get {v1 m1 v2 m2 v3 m3} $kind]
    set hi [dict get {v1 m2 v2 m3 v3 m4} $kind]
    set cut [dict get {v1 via1 v2 via2 v3 via3} $kind]
    set g [dict get {v1 0.06 v2 0.07 v3 0.07} $kind]
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    r $lo [expr {$xa-$g}] [expr {$ya-$g}] [expr {$xb+$g}] [expr {$yb+$g}]
    r $hi [expr {$xa-$g}] [expr {$ya-$g}] [expr {$xb+$g}] [expr {$yb+$g}]
    r $cut $xa $ya $xb $yb
}
proc lab {name layer x y {port 1}} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $name c $layer
    if {$port} { port make }
}
proc device {name gen params} {
    load $name -force
    box 0 0 0 0
    sky130::sky130_fd_pr__${gen}_draw [dict merge [sky130::sky130_fd_pr__${gen}_defaults] $params]
}
proc place {name x y} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    getcell $name child 0 0
}
# via1 onto every diffusion column of one parity (0: even, the outer columns; 1: odd)
proc columns {xc nf pitch parity y1 y2} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [expr {$xc + ($k - $nf/2.0)*$pitch}]
        # metal 1 as wide as the via (the finger's own is 0.23 um) and 0.06 um past its ends
        r m1 [expr {$x-0.13}] [expr {$y1-0.06}] [expr {$x+0.13}] [expr {$y2+0.06}]
        r via1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
    }
}

# ---- devices ----
# CS group: its tap ring has metal 1 on the top side only; the group's gate strap crosses the
# right side, and the bottom contacts' strap drops through the bottom side to the gate buses.
device radlet_sw_cs nfet_01v8 [list w $FW l $L_CS nf $NF_GRP guard 1 viagt 100 viagb 0 viagl 0 viagr 0 \
    viadrn +45 viasrc -45]
# CG row: metal 1 on the ring's top and bottom (shared with the next row), tied to the side straps.
device radlet_sw_cg nfet_g5v0d10v5 [list w $FW l $L_CG nf $NF_ROW guard 1 viagt 100 viagb 100 viagl 0 viagr 0 \
    viadrn +45 viasrc -45]
device radlet_sw_rbl res_high_po_0p35 [list w $R_W l $R_L]

load radlet_sw -force
# generator extents about each device's centre (um): CS tap ring +-3.055 x +-5.87 (ring centre
# line 2.97, top metal 1 at 5.67..5.90); CG tap ring +-60.065 x +-6.11 (centre line 5.965, metal 1
# at 5.85..6.08), thick-oxide marker +-6.295 in y; gate contacts at +-(5.16..5.39); bleeder
# +-0.95 x +-12.605, its terminals' metal 1 at +-(9.695..11.8).
set ycs 0.0
set ycg0 [expr {$ycs + 5.87 + $CS_CG + 6.295}]
set ycgN [expr {$ycg0 + ($N_ROW-1)*$ROW_DY}]
set xgrp0 [expr {-($N_GRP-1)/2.0*$GRP_DX}]
set xcg [expr {$NF_ROW*$P_CG/2.0 + 0.25}]    ;# half width of the CG's metal 2 straps
set xcs [expr {-$xgrp0 + $NF_GRP*$P_CS/2.0 + 0.25}]
set yga_t [expr {$ycs - 6.5}];  set yga_b [expr {$yga_t - $BUS_H}]
set ygb_t [expr {$yga_b - 0.5}]; set ygb_b [expr {$ygb_t - $BUS_H}]
set yvss_t [expr {$ygb_b - 1.0}]; set yvss_b [expr {$yvss_t - $STRAP_H}]
set yd_b [expr {$ycgN + 6.295 + 1.0}]; set yd_t [expr {$yd_b + $STRAP_H}]
set xvcg_i 60.6; set xvcg_o [expr {$xvcg_i + $VCG_W}]
set xss_i [expr {$xvcg_o + 0.8}]; set xss_o [expr {$xss_i + 2.0}]
set xres [expr {-$xss_o - 2.0}]            ;# bleeder centre, left of the vss side strap
set yres [expr {$ycs + 2.75 - 10.75}]       ;# its top terminal on the CS row's mid strap

# ---- CS row ----
for {set g 0} {$g < $N_GRP} {incr g} {
    set xg [expr {$xgrp0 + $g*$GRP_DX}]
    place radlet_sw_cs $xg $ycs
    # even (outer) columns: sources to vss; odd: drains to mid
    columns $xg $NF_GRP $P_CS 0 [expr {$ycs-$BAR_OUT}] [expr {$ycs-$BAR_IN}]
    columns $xg $NF_GRP $P_CS 1 [expr {$ycs+$BAR_IN}] [expr {$ycs+$BAR_OUT}]
    # gate: bars over both rows of gate contacts, joined by a strap over the ring's right side
    set xst [expr {$xg + 2.97}]
    r m1 [expr {$xg-1.9}] [expr {$ycs+5.16}] [expr {$xst+0.25}] [expr {$ycs+5.45}]
    r m1 [expr {$xg-2.38}] [expr {$ycs-5.45}] [expr {$xst+0.25}] [expr {$ycs-5.16}]
    if {$g % 2 == 0} { set yb $yga_b; set yt $yga_t } else { set yb $ygb_b; set yt $ygb_t }
    r m1 [expr {$xst-0.25}] $yb [expr {$xst+0.25}] [expr {$ycs+5.45}]
    via v1 [expr {$xst-0.13}] [expr {$yb+0.1}] [expr {$xst+0.13}] [expr {$yt-0.1}]
}
r m2 -$xcs [expr {$ycs-$BAR_OUT}] $xcs [expr {$ycs-$BAR_IN}]
r m2 [expr {$xres-0.4}] [expr {$ycs+$BAR_IN}] $xcs [expr {$ycs+$BAR_OUT}]
lab mid m2 0 [expr {$ycs+2.5}] 0
# the rings' top metal 1, one line across the row, out to the vss side straps
r m1 -$xss_o [expr {$ycs+5.67}] $xss_o [expr {$ycs+5.90}]
# gate buses (metal 2), one for each half
set xbus [expr {-$xgrp0 + 2.97 + 0.6}]     ;# past the last group's gate strap
r m2 -$xbus $yga_b $xbus $yga_t
r m2 -$xbus $ygb_b $xbus $ygb_t
lab ga m2 0 [expr {($yga_b+$yga_t)/2.0}]
lab gb m2 0 [expr {($ygb_b+$ygb_t)/2.0}]

# ---- CG rows ----
for {set i 0} {$i < $N_ROW} {incr i} {
    set y [expr {$ycg0 + $i*$ROW_DY}]
    place radlet_sw_cg 0 $y
    # even (outer) columns: sources to mid; odd: drains to d
    columns 0 $NF_ROW $P_CG 0 [expr {$y-$BAR_OUT}] [expr {$y-$BAR_IN}]
    columns 0 $NF_ROW $P_CG 1 [expr {$y+$BAR_IN}] [expr {$y+$BAR_OUT}]
    r m2 -$xcg [expr {$y-$BAR_OUT}] $xcg [expr {$y-$BAR_IN}]
    r m2 -$xcg [expr {$y+$BAR_IN}] $xcg [expr {$y+$BAR_OUT}]
    # gate contact rows: metal 1 with metal 2 over it, out to the vcg straps on both sides
    foreach sy {1 -1} {
        set ya [expr {$y + $sy*5.16}]; set yb [expr {$y + $sy*5.55}]
        r m1 -$xvcg_o $ya $xvcg_o $yb
        via v1 [expr {-$xvcg_o+0.1}] [expr {min($ya,$yb)+0.06}] [expr {$xvcg_o-0.1}] [expr {max($ya,$yb)-0.06}]
    }
    # ring metal 1 lines (top and bottom) out to the vss side straps
    foreach sy {1 -1} {
        r m1 -$xss_o [expr {$y + $sy*5.85}] $xss_o [expr {$y + $sy*6.08}]
    }
}
# vcg straps: metal 2 and metal 3 on both sides
set yv_b [expr {$ycg0 - 5.55}]; set yv_t [expr {$ycgN + 5.55}]
foreach sx {1 -1} {
    r m2 [expr {$sx*$xvcg_i}] $yv_b [expr {$sx*$xvcg_o}] $yv_t
    via v2 [expr {$sx*($xvcg_i+0.2)}] [expr {$yv_b+0.2}] [expr {$sx*($xvcg_o-0.2)}] [expr {$yv_t-0.2}]
}
lab vcg m3 [expr {($xvcg_i+$xvcg_o)/2.0}] [expr {($yv_b+$yv_t)/2.0}]

# ---- metal 3 stripes ----
set xs0 [expr {-($N_ST*$ST_P)/2.0 + $ST_W/2.0}]
for {set j 0} {$j < $N_ST} {incr j} {
    set xm [expr {$xs0 + $j*$ST_P}]               ;# mid stripe centre
    set xo [expr {$xm + $ST_P/2.0}]                ;# d (CG) or vss (CS) stripe centre
    set h [expr {$ST_W/2.0}]
    set hm [expr {$ST_WM/2.0}]
    # mid (metal 3): from the CS row's drain strap up to the top CG row's source strap; 21 of
    # 1.2 um in parallel carry 0.38 A rms and 0.17 A mean at 14.9 and 6.8 mA/um (Tj 90 C)
    r m3 [expr {$xm-$hm}] [expr {$ycs+$BAR_IN}] [expr {$xm+$hm}] [expr {$ycgN-$BAR_IN}]
    via v2 [expr {$xm-$hm+0.12}] [expr {$ycs+$BAR_IN+0.15}] [expr {$xm+$hm-0.12}] [expr {$ycs+$BAR_OUT-0.15}]
    # d (metal 4): from the lowest CG row's drain strap up into the d strap; 21 of 2 um in
    # parallel carry 0.63 A rms and 0.29 A mean (the supply's 0.15 A mean flows in at d)
    r m4 [expr {$xo-$h}] [expr {$ycg0+$BAR_IN}] [expr {$xo+$h}] $yd_t
    # vss (metal 3): from the vss strap up to the CS row's source strap; 21 of 2 um as for d
    r m3 [expr {$xo-$h}] $yvss_t [expr {$xo+$h}] [expr {$ycs-$BAR_IN}]
    via v2 [expr {$xo-$h+0.15}] [expr {$ycs-$BAR_OUT+0.15}] [expr {$xo+$h-0.15}] [expr {$ycs-$BAR_IN-0.15}]
    for {set i 0} {$i < $N_ROW} {incr i} {
        set y [expr {$ycg0 + $i*$ROW_DY}]
        via v2 [expr {$xm-$hm+0.12}] [expr {$y-$BAR_OUT+0.15}] [expr {$xm+$hm-0.12}] [expr {$y-$BAR_IN-0.15}]
        # d: via2 and via3 stacked on a metal 3 pad of the crossing
        via v2 [expr {$xo-$h+0.15}] [expr {$y+$BAR_IN+0.15}] [expr {$xo+$h-0.15}] [expr {$y+$BAR_OUT-0.15}]
        via v3 [expr {$xo-$h+0.15}] [expr {$y+$BAR_IN+0.15}] [expr {$xo+$h-0.15}] [expr {$y+$BAR_OUT-0.15}]
    }
}

# ---- d and vss straps (metal 3 + metal 4, via3 along them) ----
# Each 12 um tall across the block: 12 um of metal 3 and metal 4 in parallel carry 0.36 A rms
# and 0.16 A mean across any section (14.9 and 6.8 mA/um each, Tj 90 C), against 0.2 A rms and
# 0.15 A mean. The d strap is where the feed coil and C0 land (label d, metal 4).
set xw [expr {$xss_o}]
r m3 -$xw $yd_b $xw $yd_t
via v3 [expr {-$xw+0.3}] [expr {$yd_b+0.3}] [expr {$xw-0.3}] [expr {$yd_t-0.3}]
lab d m4 0 [expr {($yd_b+$yd_t)/2.0}]
set xwl [expr {$xres - 1.5}]
r m3 $xwl $yvss_b $xw $yvss_t
via v3 [expr {$xwl+0.3}] [expr {$yvss_b+0.3}] [expr {$xw-0.3}] [expr {$yvss_t-0.3}]
lab vss m4 0 [expr {($yvss_b+$yvss_t)/2.0}]

# ---- vss side straps (metal 1), down to the vss strap ----
set ytop [expr {$ycgN + 6.08}]
foreach sx {1 -1} {
    r m1 [expr {$sx*$xss_i}] [expr {$yvss_t-2.0}] [expr {$sx*$xss_o}] $ytop
    via v1 [expr {$sx*($xss_i+0.2)}] [expr {$yvss_t-1.9}] [expr {$sx*($xss_o-0.2)}] [expr {$yvss_t-0.3}]
    via v2 [expr {$sx*($xss_i+0.2)}] [expr {$yvss_t-1.9}] [expr {$sx*($xss_o-0.2)}] [expr {$yvss_t-0.3}]
}

# ---- bleeder: mid (top terminal, on the CS drain strap) to vss (bottom terminal) ----
place radlet_sw_rbl $xres $yres
set ytt [expr {$yres + 9.75}]; set ytb [expr {$yres - 9.75}]
via v1 [expr {$xres-0.13}] [expr {$ytt+0.2}] [expr {$xres+0.13}] [expr {$ytt+1.9}]
via v1 [expr {$xres-0.13}] [expr {$ytb-1.9}] [expr {$xres+0.13}] [expr {$ytb-0.2}]
r m2 [expr {$xres-0.4}] [expr {$ytb-2.0}] [expr {$xres+0.4}] [expr {$yvss_t-0.1}]
via v2 [expr {$xres-0.3}] [expr {$ytb-1.8}] [expr {$xres+0.3}] [expr {$ytb-0.5}]

select top cell
gds write $out/radlet_sw.gds
quit -noprompt
