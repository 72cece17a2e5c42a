# radlet_drv_last: Radlet's last driver stage, drawn from the kit's device generators.
# Two equal inverter halves, a (left) and b (right), drawn as mirror images about x = 0:
# pfet on top in its n-well, nfet below, the output plate (ga or gb, metal 2) between them,
# vdd rail on top and vss rail at the bottom, the input strap (ina or inb) on the outer side.
# Each output leaves on metal 4 over the vdd rail at the top edge, where the switch's gate buses
# are meant to be.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/radlet_drv_last.tcl      (from the project's root; writes build/layout/)

# ---- sizes (cells/radlet_drv_last.spice; the circuit's sizes, not the layout's) ----
set L        0.15   ;# both devices, thin oxide
set FW       10.0   ;# finger width of every device (the schematic's ad/as/pd/ps assume 10 um)
set NF_P     32     ;# pfet fingers: 320 um, 3.2 times the nfet for equal edges into the switch gate
set NF_N     10     ;# nfet fingers: 100 um
# ---- layout choices ----
set PITCH    0.48   ;# contacted finger pitch of the kit's generator at L 0.15 (diffusion columns)
set GAP_PN   1.5    ;# n-well edge to the nfet's tap ring (n-well to p+ tap and n+ diffusion rules)
set GAP_AB   3.0    ;# between the two halves' n-wells (n-well spacing 1.27 um)
set BAR_IN   0.3    ;# inner edge of the source and drain straps from the device centre line
set BAR_OUT  4.8    ;# outer edge (the m1 fingers end at +-5.0)
# Rails: metal 2 and metal 3 in parallel, 4 um tall. The stage's mean supply current is
# C V f = 1.48 pF * 1.8 V * 2.4 GHz = 6.4 mA a half, 12.8 mA both; the kit's mean current
# density (Tj 90 C) is 2.8 mA/um for m2 and 6.8 mA/um for m3: 4 um of both carry 38 mA.
set RAIL_H   4.0
set RAIL_GAP 1.5    ;# device ring to rail

set out build/layout
file mkdir $out

# ---- helpers: paint in um; vias with their metals grown 0.06 um around ----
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
proc lab {name layer x y} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $name c $layer
    port make
}
proc device {name gen params} {
    load $name -force
    box 0 0 0 0
    sky130::sky130_fd_pr__${gen}_draw [dict merge [sky130::sky130_fd_pr__${gen}_defaults] $params]
}
proc place {name x y orient} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    getcell $name $orient child 0 0
}
# via1 onto every diffusion column of one parity (0: even, the outer columns; 1: odd)
proc columns {xc nf pitch parity y1 y2} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [expr {$xc + ($k - $nf/2.0)*$pitch}]
        via v1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
    }
}

# ---- devices (ring: the generator's tap ring, with its metal on the side that a rail takes) ----
# nfet ring ties the substrate to vss (its bottom side has metal 1); pfet ring ties the n-well to
# vdd (its top side). Each contact column's metal 1 covers only the half where its own strap
# runs (the generator's even columns are its drains: viadrn), so that no output finger's metal
# runs beside a supply finger's: on the first cut, with full-height metal 1, ga had 68 fF to vdd.
device radlet_drv_last_n nfet_01v8 \
    [list w $FW l $L nf $NF_N guard 1 viagb 100 viagt 0 viagl 0 viagr 0 \
    viadrn +45 viasrc -45]
set pdict [list w $FW l $L nf $NF_P guard 1 viagt 100 viagb 0 viagl 0 viagr 0 \
    viadrn -45 viasrc +45]
device radlet_drv_last_p pfet_01v8 $pdict

load radlet_drv_last -force
# generator extents (um, about the device centre): nfet tap ring +-3.055 x +-5.87, pfet
# n-well +-8.515 x +-6.095; gate contacts at +-(5.16..5.39) (nfet) and +-(5.205..5.435) (pfet)
set NW_X 8.515; set NW_Y 6.095
set RN_Y 5.87
set yn 0.0
set yp [expr {$yn + $RN_Y + $GAP_PN + $NW_Y}]
set xpa [expr {$GAP_AB/2.0 + $NW_X}]
set yvss [expr {$yn - 5.9 - $RAIL_GAP}]         ;# top of the vss rail
set yvdd [expr {$yp + $NW_Y + $RAIL_GAP}]       ;# bottom of the vdd rail
set xedge [expr {$xpa + $NW_X + 2.0}]

foreach {half s orient inp outp} {a -1 h ina ga b 1 0 inb gb} {
    set xc [expr {$s*$xpa}]
    place radlet_drv_last_n $xc $yn $orient
    place radlet_drv_last_p $xc $yp $orient
    set nx [expr {$NF_N*$PITCH/2.0 + 0.2}]   ;# half width of the nfet straps
    set px [expr {$NF_P*$PITCH/2.0 + 0.2}]
    # nfet: even (outer) columns are sources to vss, odd columns drains to the output
    columns $xc $NF_N $PITCH 0 [expr {$yn-$BAR_OUT}] [expr {$yn-$BAR_IN}]
    columns $xc $NF_N $PITCH 1 [expr {$yn+$BAR_IN}] [expr {$yn+$BAR_OUT}]
    # vss plate: from the source strap down to the rail, 5.2 um wide
    r m2 [expr {$xc-$nx}] [expr {$yn-$BAR_IN}] [expr {$xc+$nx}] [expr {$yvss-0.1}]
    # the ring's bottom metal 1 into the vss plate
    r m1 [expr {$xc-2.9}] [expr {$yn-5.98}] [expr {$xc+2.9}] [expr {$yn-5.62}]
    via v1 [expr {$xc-2.4}] [expr {$yn-5.94}] [expr {$xc+2.4}] [expr {$yn-5.66}]
    # pfet: even (outer) columns are sources to vdd, odd columns drains to the output
    columns $xc $NF_P $PITCH 0 [expr {$yp+$BAR_IN}] [expr {$yp+$BAR_OUT}]
    columns $xc $NF_P $PITCH 1 [expr {$yp-$BAR_OUT}] [expr {$yp-$BAR_IN}]
    r m2 [expr {$xc-$px}] [expr {$yp+$BAR_IN}] [expr {$xc+$px}] [expr {$yvdd+0.1}]
    r m1 [expr {$xc-8.2}] [expr {$yp+5.68}] [expr {$xc+8.2}] [expr {$yp+6.02}]
    via v1 [expr {$xc-7.9}] [expr {$yp+5.69}] [expr {$xc+7.9}] [expr {$yp+5.97}]
    # output plate (metal 2): pfet drain strap, down over both gate rows to the nfet drain strap
    r m2 [expr {$xc-$px}] [expr {$yp-$BAR_OUT}] [expr {$xc+$px}] [expr {$yp-$BAR_IN}]
    r m2 [expr {$xc-$nx}] [expr {$yn+$BAR_IN}] [expr {$xc+$nx}] [expr {$yp-$BAR_IN}]
    # the output leaves upward to the block's top edge, toward the switch's gate bus: via2 and
    # via3 on the output plate between the two devices, then 3 um of metal 4 over the pfet and the
    # vdd rail (about 28 mA rms of gate current: 45 mA rms at the kit's 14.9 mA/um)
    set ym [expr {($yn+$yp)/2.0}]
    via v2 [expr {$xc-1.2}] [expr {$ym-1.0}] [expr {$xc+1.2}] [expr {$ym+1.0}]
    via v3 [expr {$xc-1.2}] [expr {$ym-1.0}] [expr {$xc+1.2}] [expr {$ym+1.0}]
    r m4 [expr {$xc-1.5}] [expr {$ym-1.07}] [expr {$xc+1.5}] [expr {$yvdd+$RAIL_H+1.0}]
    lab $outp m4 $xc [expr {$yvdd+$RAIL_H+0.5}]
    # input: gate bars over each row of gate contacts, out over the ring's side to one strap
    set xs [expr {$xc + $s*($NW_X + 0.6)}]     ;# strap on the outer side of the half
    set xi [expr {$xc - $s*($NF_P*$PITCH/2.0)}] ;# inner end of the pfet's bars
    set xni [expr {$xc - $s*($NF_N*$PITCH/2.0)}]
    r m1 $xni [expr {$yn+5.16}] [expr {$xs}] [expr {$yn+5.45}]
    r m1 $xni [expr {$yn-5.45}] [expr {$xs}] [expr {$yn-5.16}]
    r m1 $xi [expr {$yp+5.205}] [expr {$xs}] [expr {$yp+5.48}]
    r m1 $xi [expr {$yp-5.48}] [expr {$xs}] [expr {$yp-5.205}]
    r m1 [expr {$xs-0.25}] [expr {$yn-5.45}] [expr {$xs+0.25}] [expr {$yp+5.48}]
    lab $inp m1 $xs [expr {($yn+$yp)/2.0}]
}
# rails across both halves: metal 2 and metal 3, joined by a via 2 array along their length
r m2 -$xedge [expr {$yvss-$RAIL_H}] $xedge $yvss
r m3 -$xedge [expr {$yvss-$RAIL_H}] $xedge $yvss
via v2 [expr {-$xedge+0.3}] [expr {$yvss-$RAIL_H+0.3}] [expr {$xedge-0.3}] [expr {$yvss-0.3}]
r m2 -$xedge $yvdd $xedge [expr {$yvdd+$RAIL_H}]
r m3 -$xedge $yvdd $xedge [expr {$yvdd+$RAIL_H}]
via v2 [expr {-$xedge+0.3}] [expr {$yvdd+0.3}] [expr {$xedge-0.3}] [expr {$yvdd+$RAIL_H-0.3}]
lab vss m3 0 [expr {$yvss-$RAIL_H/2.0}]
lab vdd m3 0 [expr {$yvdd+$RAIL_H/2.0}]

select top cell

gds write $out/radlet_drv_last.gds
quit -noprompt
