# radlet_sw: the cascode switch of the Radlet Class-E stage, drawn from the kit's device generators.
# From the bottom up: the vss strap; common-source row 1; the three gate buses (gb, gs, ga);
# common-source row 2; the common-gate nfet_g5v0d10v5 in one row; the d strap on top, where
# the feed coil and C0 land. Each CS row holds 25 groups of 10 fingers; the groups of the segment
# (gs), the rest of half a (ga) and half b (gb) are interleaved along both rows. Stripes run up
# over the rows, alternating: mid (metal 3, CS drains to CG sources) with d (metal 4, CG drains to
# the d strap) over the CG row, and with vss (metal 3) over the CS rows and the buses. vcg straps
# on both sides of the CG row, vss side straps outside them tie the tap rings. The bleeder
# (res_high_po) stands at the left, from row 2's mid strap down to the vss strap.
#
# Where each port is fed:
#   d    the d strap along the top edge (metal 3 + metal 4, label at its centre): the feed coil
#        and C0 land on it from above, near x = 0.
#   vss  the vss strap along the bottom edge (metal 2 + metal 3 over the whole width, metal 4
#        outside the gate window |x| < 12.5 um; label on metal 3 at x = 30 um): ground lands on
#        its metal 4 on both sides of the window, each side taking about half the current.
#   vcg  the metal 2 + metal 3 straps on both sides of the CG row (label on the right one).
#   gs, ga, gb  metal 4 tabs 6 um wide that rise from the bottom edge, over the vss strap and CS
#        row 1, to their buses: gs at x = -9 um, ga at x = 0, gb at x = +9 um (the last stage's
#        metal-4 outputs, which leave its top edge, continue straight into them).
#
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/radlet_sw.tcl      (from the project's root; writes build/layout/)
# With RADLET_SW_PART=rext in the environment it draws instead the two small cells of the
# resistance study (one CS group, one CG group of 10 fingers, each with the switch's straps and a
# stretch of its stripes) into build/rext/ (layout/radlet_sw_rext.tcl, `make rext`).

# ---- sizes (cells/radlet_sw.spice; the circuit's sizes, not the layout's) ----
set FW_CS    4.0    ;# CS finger width: each gate is contacted at both ends (see cs_group), about
                    ;# 0.84 ohm of poly and contacts for a 1000 um half (see the gate buses);
                    ;# 4 um lies inside one of the kit model's width bins (3 to 5 um), where
                    ;# 5 um would sit on a bin's edge
set FW_CG    25.0   ;# CG finger width: fewer, longer fingers hold less C at d (fewer finger ends
                    ;# beside the gate contacts): with one strap a net, 3.26 pF at 4 V against
                    ;# 3.42 pF with 10 um and 3.71 pF with 5 um fingers (sw_cd, tt, each drawn
                    ;# in full); 25 um keeps every point of the diffusion within 15 um of the
                    ;# ring's tap (latch-up rule LU.2); the gate is contacted at both ends
set L_CS     0.15   ;# common-source groups, thin oxide
set L_CG     0.5    ;# common gate, the kit's least length for g5v0d10v5
set NF_GRP   10     ;# CS fingers a group: 40 um
set N_GRP    25     ;# CS groups a row, two rows: 15 of gs (600 um), 10 of ga (400 um), 25 of gb
# Group order along each row (s: gs, a: ga, b: gb): five repeats of "bsbabsbabs" over the two
# rows, so row 1 holds 13 b, 7 s, 5 a and row 2 12 b, 8 s, 5 a, each spread along the row.
set ROW1     "bsbabsbabsbsbabsbabsbsbab"
set ROW2     "sbabsbsbabsbabsbsbabsbabs"
set NF_ROW   240    ;# CG fingers, all in one row: 6000 um
set R_W      0.35   ;# bleeder res_high_po width
set R_L      19.5   ;# bleeder length (about 20 kohm)
# ---- layout choices ----
set P_CS     0.48   ;# contacted finger pitch of the kit's generator, nfet_01v8 at L 0.15
set P_CG     0.79   ;# the same for nfet_g5v0d10v5 at L 0.5
set GRP_DX   7.6    ;# CS group pitch: 25 groups span the CG row's width (rings 1.49 um apart)
set CS_E [expr {$FW_CS/2.0}] ;# CS finger's half width: the generator's group scales from it
set CG_E [expr {$FW_CG/2.0}] ;# CG finger's half width: the generator's row scales from it
set CS_CG    1.5    ;# CS tap ring to the CG's thick-oxide marker
# Source and drain metal: the generator's metal 1 covers every contact column over its whole
# height (viasrc/viadrn 100), so no current runs along the columns in li1 (12.8 ohm/sq). The metal
# 2 straps sit over the fingers and take via1 from their own columns only. CS: vss below the
# row's centre line, mid above. CG: two straps a net, mid, d, mid, d up the 25 um fingers, so
# that no more than 35% of a column's current runs along its metal 1 (0.23 um) to a strap:
# 0.49 mA of a d column's 1.42 mA mean (the row's 0.17 A over its 120 d columns), 2.2 mA/um
# against metal 1's 2.8 mA/um; with one strap a net 60% ran past the strap's edge (3.7 mA/um).
# Each strap is 1.6 um tall (four via1 cuts a column; 0.22 mA a cut at the strap that takes
# 62% of it, against 0.29 mA), which keeps each column's crossings of the other net's straps small: C at d
# 3.30 pF at 4 V against 3.43 pF with 2 to 2.5 um straps mid, d, mid, d, mid (sw_cd, tt).
set CS_IN    0.2    ;# CS straps: from 0.2 to 1.9 um off the row's centre (fingers +-2.0 um)
set CS_OUT   1.9
set CG_M     {-10.05 -8.45 2.2 3.8}   ;# CG mid straps (y ranges off the row's centre, um; the
set CG_D     {-3.8 -2.2 8.45 10.05}   ;# d straps; the fingers span +-12.5 um)
# Current (the Class-E peak 0.4 A, about 0.2 A rms; the supply's mean current through d, mid and
# vss about 0.17 A at 85 C). The kit's limits (its tech LEF, Tj 90 C): m1 and m2 2.8 mA/um mean,
# 6.1 mA/um rms; m3 and m4 6.8 mA/um mean, 14.9 mA/um rms; via1 0.29 mA, via2 and via3 0.48 mA
# a cut (mean).
#   Stripes: 21 pairs at 9 um. d is 2 um of metal 4 from the CG row's lowest d strap up (42 um:
#   4.0 mA/um mean). mid and vss, which carry the whole current below the CG row, are 2.9 um wide:
#   21 x 2.9 um carry the whole 0.17 A at 2.8 mA/um mean and the 0.2 A rms at 3.3 mA/um. Over
#   the gate buses each carries one CS row's half (85 mA): 1.8 um, 2.2 mA/um, narrower there so
#   that mid's crossings of the gate buses stay small (Miller C on the gates).
#   Straps: d (top) 10 um of metal 3 + metal 4 (4.3 mA/um mean on either side of its feed),
#   vss (bottom) 12 um of metal 2 + metal 3 + metal 4 (metal 3 and 4 3.0 mA/um, metal 2 1.1);
#   each takes at most half the current on either side of its feed (85 mA mean, 0.1 A rms).
set ST_P     9.0    ;# pitch of a mid stripe and its neighbour (d over the CG row, vss over the CS)
set N_ST     21
set ST_WD    2.0    ;# d (metal 4) from the upper d strap up
set ST_WDN   1.4    ;# d between its two straps (the lower strap's 62%: 3.6 mA/um mean)
set ST_WMN   1.2    ;# mid between its two straps (the upper strap's 62%: 4.2 mA/um mean)
set ST_WCS   2.9    ;# mid and vss over the CS rows (metal 3; under 3 um, whose spacing is 0.3 um)
set ST_WB    1.8    ;# mid and vss over the gate buses
set D_H      10.0   ;# d strap, metal 3 + metal 4
set VSS_H    12.0   ;# vss strap, metal 2 + metal 3 (+ metal 4 outside the gate window)
# Gate buses: metal 2, 4 um tall, 193 um long (0.125 ohm/sq: about 0.5 ohm from a tab at the
# middle to the groups spread along it). Each CS group's two gate bars (metal 1 over the
# generator's contacts at both ends) join a metal 1 strap over the ring's side that runs on to
# its bus (0.6 um in the row, 1 um beyond).
# Each tab's current (about 28 mA rms for half b) splits both ways along its bus: 3.5 mA/um rms
# against metal 2's 6.1 mA/um. Gate resistance (the kit's typical values: poly 48.2 ohm/sq, licon
# on poly 152 ohm, mcon 9.3 ohm): a 4 um finger contacted at both ends has 1285/12 = 107 ohm of
# distributed poly, 21 ohm of poly at its ends and 81 ohm of contacts, 209 ohm; a group 20.9 ohm,
# about 23 ohm with its bars and strap. With about 0.5 ohm of bus and 0.6 ohm of tab and via
# stack: gb 2.0 ohm, gs 2.6 ohm, ga 3.4 ohm; on 1.45 + 0.35 pF, 0.87 + 0.26 and 0.58 + 0.22 pF
# (the kit model's gate and the extracted wiring, signoff extract), 3.6, 2.9 and 2.7 ps. Magic's
# extresist, which lumps each finger's poly at its middle, gives 33 ohm a group (sw_rext bench,
# make rext, tt).
set BUS_H    4.0
set BUS_GAP  0.6
set BUSES    {b s a}      ;# from CS row 1 upward: gb, gs, ga
set TAB_W    6.0
set TAB_X    {s -9.0 a 0.0 b 9.0}
# vcg: the CG's gate-channel charge (about 9 pC each turn-on) flows in and out each period, about
# 60 mA rms in all: 5 um of metal 2 and metal 3 on each side; the row's gate contact rows carry
# metal 1 and metal 2 (0.9 um, about 15 mA rms from each end).
set VCG_W    5.0

if {[info exists ::env(RADLET_SW_PART)]} { set part $::env(RADLET_SW_PART) } else { set part full }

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
# CS group (40 um): metal 1 over every contact column's whole height. Its tap ring has metal 1
# on one side only, the side away from its gate bus (cs_up: bottom, for row 1, whose gates go
# up; cs_dn: top, for row 2); the group's gate strap crosses the other side.
foreach {cell gt gb} {radlet_sw_cs_up 0 100 radlet_sw_cs_dn 100 0} {
    device $cell nfet_01v8 [list w $FW_CS l $L_CS nf $NF_GRP guard 1 viagt $gt viagb $gb \
        viagl 0 viagr 0 viadrn 100 viasrc 100]
}
# CG row: metal 1 over every contact column's whole height; metal 1 on the ring's top and
# bottom (shared with the next row), tied to the side straps.
device radlet_sw_cg nfet_g5v0d10v5 [list w $FW_CG l $L_CG nf $NF_ROW guard 1 viagt 100 viagb 100 \
    viagl 0 viagr 0 viadrn 100 viasrc 100]
device radlet_sw_rbl res_high_po_0p35 [list w $R_W l $R_L]

# generator extents about each device's centre (um): CS group tap ring +-3.055 x +-(CS_E+0.87)
# (ring centre line 2.97 x CS_E+0.785, its metal 1 side at CS_E + 0.67..0.90), fingers +-CS_E,
# gate contacts' metal 1 at +-(CS_E + 0.16..0.39), alternate fingers at each end; CG tap ring +-(NF_ROW*0.395 + 0.815) x
# +-(CG_E+1.11) (metal 1 at CG_E + 0.85..1.08), thick-oxide marker +-(CG_E+1.295) in y, gate
# contacts at +-(CG_E + 0.16..0.39), fingers +-CG_E; bleeder +-0.95 x +-12.605, its terminals' metal 1 at
# +-(9.695..11.8).

# One CS group at (xg, y): via1 from its columns to the two straps, its gate bars joined by the
# strap over the ring's right side, which runs on (dir +1 up, -1 down) to y_to.
proc cs_group {cell xg y dir y_to} {
    global NF_GRP P_CS CS_IN CS_OUT CS_E
    place $cell $xg $y
    # even (outer) columns: sources to vss (lower strap); odd: drains to mid (upper strap)
    columns $xg $NF_GRP $P_CS 0 [expr {$y-$CS_OUT+0.12}] [expr {$y-$CS_IN-0.12}]
    columns $xg $NF_GRP $P_CS 1 [expr {$y+$CS_IN+0.12}] [expr {$y+$CS_OUT-0.12}]
    # gate contacted at both ends: at each end a poly bar joins the fingers' ends (the generator
    # contacts alternate fingers at alternate ends), with a contact on every finger under a li1
    # bar and mcon into the metal 1 gate bar
    set x0 [expr {$xg - ($NF_GRP-1)/2.0*$P_CS}]
    foreach sy {1 -1} {
        set ya [expr {$y + $sy*($CS_E+0.13)}]; set yb [expr {$y + $sy*($CS_E+0.44)}]
        r poly [expr {$x0-0.165}] $ya [expr {$x0+($NF_GRP-1)*$P_CS+0.165}] $yb
        set ya [expr {$y + $sy*($CS_E+0.19)}]; set yb [expr {$y + $sy*($CS_E+0.36)}]
        r li [expr {$x0-0.165}] $ya [expr {$x0+($NF_GRP-1)*$P_CS+0.165}] $yb
        # the generator's own contacts: odd fingers at the top, even ones at the bottom
        for {set k [expr {$sy > 0 ? 0 : 1}]} {$k < $NF_GRP} {incr k 2} {
            set x [expr {$x0 + $k*$P_CS}]
            r pc [expr {$x-0.085}] $ya [expr {$x+0.085}] $yb
            r mcon [expr {$x-0.085}] $ya [expr {$x+0.085}] $yb
        }
    }
    set xst [expr {$xg + 2.97}]
    set yg1 [expr {$CS_E+0.16}]; set yg2 [expr {$CS_E+0.45}]
    r m1 [expr {$xg-2.305}] [expr {$y+$yg1}] [expr {$xst+0.3}] [expr {$y+$yg2}]
    r m1 [expr {$xg-2.305}] [expr {$y-$yg2}] [expr {$xst+0.3}] [expr {$y-$yg1}]
    r m1 [expr {$xst-0.3}] [expr {$y-$yg2}] [expr {$xst+0.3}] [expr {$y+$yg2}]
    # beyond the group's bars: 1 um wide out to the bus
    r m1 [expr {$xst-0.5}] [expr {$y+$dir*($CS_E+0.4)}] [expr {$xst+0.5}] $y_to
    return $xst
}

# The CS straps of a row at y, from x1 to x2
proc cs_straps {y x1 x2} {
    global CS_IN CS_OUT
    r m2 $x1 [expr {$y-$CS_OUT}] $x2 [expr {$y-$CS_IN}]
    r m2 $x1 [expr {$y+$CS_IN}] $x2 [expr {$y+$CS_OUT}]
}

# The CG row at (0, y) with nf fingers: via1 to its straps, the straps, its gate contact rows
# out to +-xg_out (metal 1 + metal 2)
proc cg_row {y nf xg_out} {
    global P_CG CG_D CG_M CG_E
    # even (outer) columns: sources to the mid straps; odd: drains to the d straps
    set xs [expr {$nf*$P_CG/2.0 + 0.25}]
    foreach {parity straps} [list 0 $CG_M 1 $CG_D] {
        foreach {a b} $straps {
            columns 0 $nf $P_CG $parity [expr {$y+$a+0.12}] [expr {$y+$b-0.12}]
            r m2 -$xs [expr {$y+$a}] $xs [expr {$y+$b}]
        }
    }
    foreach sy {1 -1} {
        set ya [expr {$y + $sy*($CG_E+0.16)}]; set yb [expr {$y + $sy*($CG_E+0.55)}]
        r m1 -$xg_out $ya $xg_out $yb
        via v1 [expr {-$xg_out+0.1}] [expr {min($ya,$yb)+0.06}] [expr {$xg_out-0.1}] [expr {max($ya,$yb)-0.06}]
    }
}

# Stripe vias: mid (metal 3) on a mid strap; d (metal 4) on a d strap through a metal 3 pad;
# vss (metal 3) on a vss strap. (x: stripe centre, w: stripe width, y1..y2: the strap)
proc via_m3 {x w y1 y2} {
    via v2 [expr {$x-$w/2.0+0.12}] [expr {$y1+0.15}] [expr {$x+$w/2.0-0.12}] [expr {$y2-0.15}]
}
proc via_m4 {x w y1 y2} {
    via v2 [expr {$x-$w/2.0+0.15}] [expr {$y1+0.15}] [expr {$x+$w/2.0-0.15}] [expr {$y2-0.15}]
    via v3 [expr {$x-$w/2.0+0.15}] [expr {$y1+0.15}] [expr {$x+$w/2.0-0.15}] [expr {$y2-0.15}]
}

if {$part eq "rext"} {
    source [file join [file dirname [info script]] radlet_sw_rext.tcl]
    quit -noprompt
}

set out build/layout
file mkdir $out
load radlet_sw -force

# ---- vertical plan (um; CS row 1's centre at y = 0) ----
set yc1 0.0
set ybus0 [expr {$yc1 + $CS_E + 1.5}]
set nbus [llength $BUSES]
set ybusN [expr {$ybus0 + $nbus*$BUS_H + ($nbus-1)*$BUS_GAP}]
set yc2 [expr {$ybusN + $CS_E + 1.5}]
set ycg [expr {$yc2 + $CS_E + 0.87 + $CS_CG + $CG_E + 1.295}]
set yd_b [expr {$ycg + $CG_E + 1.295 + 1.0}]; set yd_t [expr {$yd_b + $D_H}]
set yvss_t [expr {$yc1 - $CS_E - 0.995 - 1.0}]; set yvss_b [expr {$yvss_t - $VSS_H}]
foreach g $BUSES {
    set k [lsearch $BUSES $g]
    set bus_b($g) [expr {$ybus0 + $k*($BUS_H+$BUS_GAP)}]
    set bus_t($g) [expr {$bus_b($g) + $BUS_H}]
}
# ---- horizontal plan ----
set xs0 [expr {-($N_ST-1)/2.0*$ST_P - $ST_P/4.0}]   ;# first mid stripe's centre
set xst_out [expr {-$xs0 + $ST_WCS/2.0}]            ;# outer edge of the outermost stripes
# CS straps and gate buses: past the outermost group's gate strap on either row
set xcs_out [expr {($N_GRP-1)/2.0*$GRP_DX + $GRP_DX/4.0 + 3.6}]
set xcgr [expr {$NF_ROW*$P_CG/2.0 + 0.815}]         ;# CG tap ring's outer edge
set xvcg_i [expr {$xcgr + 0.535}]; set xvcg_o [expr {$xvcg_i + $VCG_W}]
set xss_i [expr {$xvcg_o + 0.8}]; set xss_o [expr {$xss_i + 2.0}]
set xres [expr {-$xss_o - 2.0}]            ;# bleeder centre, left of the vss side strap

# ---- CS rows ----
# Row 1 sits a quarter pitch left of centre, row 2 a quarter pitch right: row 2's gate straps
# then fall half a group between row 1's, so that the two rows' straps never meet in the bus band.
set dq [expr {$GRP_DX/4.0}]
foreach {row yr cell dir seq dx} [list 1 $yc1 radlet_sw_cs_up 1 $ROW1 -$dq \
                                       2 $yc2 radlet_sw_cs_dn -1 $ROW2 $dq] {
    for {set g 0} {$g < $N_GRP} {incr g} {
        set xg [expr {($g - ($N_GRP-1)/2.0)*$GRP_DX + $dx}]
        set net [string index $seq $g]
        if {$dir > 0} { set yto [expr {$bus_t($net) - 0.05}] } else { set yto [expr {$bus_b($net) + 0.05}] }
        set xst [cs_group $cell $xg $yr $dir $yto]
        via v1 [expr {$xst-0.37}] [expr {$bus_b($net)+0.15}] [expr {$xst+0.37}] [expr {$bus_t($net)-0.15}]
    }
    cs_straps $yr -$xcs_out $xcs_out
}
# the rings' metal 1 side, one line across each row, out to the vss side straps
r m1 -$xss_o [expr {$yc1-$CS_E-0.90}] $xss_o [expr {$yc1-$CS_E-0.67}]
r m1 -$xss_o [expr {$yc2+$CS_E+0.67}] $xss_o [expr {$yc2+$CS_E+0.90}]
lab mid m2 0 [expr {$yc1+($CS_IN+$CS_OUT)/2.0}] 0

# ---- gate buses (metal 2) and their tabs (metal 4, from the bottom edge) ----
set xbus $xcs_out
foreach g $BUSES {
    r m2 -$xbus $bus_b($g) $xbus $bus_t($g)
    set xt [dict get $TAB_X $g]
    r m4 [expr {$xt-$TAB_W/2.0}] $yvss_b [expr {$xt+$TAB_W/2.0}] $bus_t($g)
    # via2 and via3 stacked on a metal 3 pad between two stripes
    via v2 [expr {$xt-0.5}] [expr {$bus_b($g)+0.2}] [expr {$xt+0.5}] [expr {$bus_t($g)-0.2}]
    via v3 [expr {$xt-0.5}] [expr {$bus_b($g)+0.2}] [expr {$xt+0.5}] [expr {$bus_t($g)-0.2}]
    lab g$g m4 $xt [expr {$yvss_b+1.0}]
}

# ---- CG row ----
place radlet_sw_cg 0 $ycg
cg_row $ycg $NF_ROW $xvcg_o
# ring metal 1 lines (top and bottom) out to the vss side straps
foreach sy {1 -1} {
    r m1 -$xss_o [expr {$ycg + $sy*($CG_E+0.85)}] $xss_o [expr {$ycg + $sy*($CG_E+1.08)}]
}
# vcg straps: metal 2 and metal 3 on both sides
set yv_b [expr {$ycg - $CG_E - 0.55}]; set yv_t [expr {$ycg + $CG_E + 0.55}]
foreach sx {1 -1} {
    r m2 [expr {$sx*$xvcg_i}] $yv_b [expr {$sx*$xvcg_o}] $yv_t
    via v2 [expr {$sx*($xvcg_i+0.2)}] [expr {$yv_b+0.2}] [expr {$sx*($xvcg_o-0.2)}] [expr {$yv_t-0.2}]
}
lab vcg m3 [expr {($xvcg_i+$xvcg_o)/2.0}] [expr {($yv_b+$yv_t)/2.0}]

# ---- stripes ----
set yA [expr {$yc1 + $CS_E + 1.0}]            ;# CS row 1 | gate buses
set yB [expr {$yc2 - $CS_E - 1.0}]            ;# gate buses | CS row 2
for {set j 0} {$j < $N_ST} {incr j} {
    set xm [expr {$xs0 + $j*$ST_P}]               ;# mid stripe centre
    set xo [expr {$xm + $ST_P/2.0}]                ;# d (CG row) or vss (CS rows) stripe centre
    # mid (metal 3): wide over the CS rows and up to the CG row's lower mid strap, narrow over
    # the buses and between the two mid straps, where it runs beside d (d to mid C)
    r m3 [expr {$xm-$ST_WCS/2.0}] [expr {$yc1+$CS_IN}] [expr {$xm+$ST_WCS/2.0}] $yA
    r m3 [expr {$xm-$ST_WB/2.0}] $yA [expr {$xm+$ST_WB/2.0}] $yB
    r m3 [expr {$xm-$ST_WCS/2.0}] $yB [expr {$xm+$ST_WCS/2.0}] [expr {$ycg+[lindex $CG_M 1]}]
    r m3 [expr {$xm-$ST_WMN/2.0}] $yB [expr {$xm+$ST_WMN/2.0}] [expr {$ycg+[lindex $CG_M 3]}]
    # vss (metal 3): from the vss strap up to CS row 2's vss strap
    r m3 [expr {$xo-$ST_WCS/2.0}] [expr {$yvss_t-0.5}] [expr {$xo+$ST_WCS/2.0}] $yA
    r m3 [expr {$xo-$ST_WB/2.0}] $yA [expr {$xo+$ST_WB/2.0}] $yB
    r m3 [expr {$xo-$ST_WCS/2.0}] $yB [expr {$xo+$ST_WCS/2.0}] [expr {$yc2-$CS_IN}]
    foreach yr [list $yc1 $yc2] {
        via_m3 $xm $ST_WCS [expr {$yr+$CS_IN}] [expr {$yr+$CS_OUT}]
        via_m3 $xo $ST_WCS [expr {$yr-$CS_OUT}] [expr {$yr-$CS_IN}]
    }
    # d (metal 4): from the lowest CG row's d strap up into the d strap
    # d (metal 4): narrow between its two straps, 2 um from the upper one up into the d strap
    r m4 [expr {$xo-$ST_WDN/2.0}] [expr {$ycg+[lindex $CG_D 0]}] [expr {$xo+$ST_WDN/2.0}] $yd_t
    r m4 [expr {$xo-$ST_WD/2.0}] [expr {$ycg+[lindex $CG_D 2]}] [expr {$xo+$ST_WD/2.0}] $yd_t
    # via2 (and via3 for d) on each strap, on pads wide enough for 12 to 18 cuts (4 mA each)
    via_m3 $xm $ST_WCS [expr {$ycg+[lindex $CG_M 0]}] [expr {$ycg+[lindex $CG_M 1]}]
    via_m3 $xm 2.2 [expr {$ycg+[lindex $CG_M 2]}] [expr {$ycg+[lindex $CG_M 3]}]
    via_m4 $xo 2.6 [expr {$ycg+[lindex $CG_D 0]}] [expr {$ycg+[lindex $CG_D 1]}]
    via_m4 $xo $ST_WD [expr {$ycg+[lindex $CG_D 2]}] [expr {$ycg+[lindex $CG_D 3]}]
}

# ---- d and vss straps ----
r m3 -$xss_o $yd_b $xss_o $yd_t
via v3 [expr {-$xss_o+0.3}] [expr {$yd_b+0.3}] [expr {$xss_o-0.3}] [expr {$yd_t-0.3}]
lab d m4 0 [expr {($yd_b+$yd_t)/2.0}]
set xwl [expr {$xres - 1.5}]
r m2 $xwl $yvss_b $xss_o $yvss_t
via v2 [expr {$xwl+0.3}] [expr {$yvss_b+0.3}] [expr {$xss_o-0.3}] [expr {$yvss_t-0.3}]
foreach {xa xb} [list $xwl -12.5 12.5 $xss_o] {
    via v3 [expr {$xa+0.3}] [expr {$yvss_b+0.3}] [expr {$xb-0.3}] [expr {$yvss_t-0.3}]
}
lab vss m3 30.0 [expr {($yvss_b+$yvss_t)/2.0}]

# ---- vss side straps (metal 1), down to the vss strap ----
set ytop [expr {$ycg + $CG_E + 1.08}]
foreach sx {1 -1} {
    r m1 [expr {$sx*$xss_i}] [expr {$yvss_t-2.0}] [expr {$sx*$xss_o}] $ytop
    via v1 [expr {$sx*($xss_i+0.2)}] [expr {$yvss_t-1.9}] [expr {$sx*($xss_o-0.2)}] [expr {$yvss_t-0.3}]
}

# ---- bleeder: mid (top terminal, on row 2's mid strap) to vss (bottom terminal) ----
set yres [expr {$yc2 + ($CS_IN+$CS_OUT)/2.0 - 10.75}]
place radlet_sw_rbl $xres $yres
set ytt [expr {$yres + 9.75}]; set ytb [expr {$yres - 9.75}]
via v1 [expr {$xres-0.13}] [expr {$ytt+0.2}] [expr {$xres+0.13}] [expr {$ytt+1.9}]
via v1 [expr {$xres-0.13}] [expr {$ytb-1.9}] [expr {$xres+0.13}] [expr {$ytb-0.2}]
r m2 [expr {$xres-0.4}] [expr {$yc2+$CS_IN}] -$xcs_out [expr {$yc2+$CS_OUT}]
r m2 [expr {$xres-0.4}] [expr {$yvss_t-0.1}] [expr {$xres+0.4}] [expr {$ytb-0.2}]

select top cell
gds write $out/radlet_sw.gds
quit -noprompt
