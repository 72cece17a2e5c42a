# radlet_drv_last: Radlet's last driver stage, drawn from the kit's device generators.
# Three inverters side by side, left to right: the segment inverter s (ins -> gs), the rest of
# half a (ina -> ga) and half b (inb -> gb). Each inverter: pfet on top in its n-well, nfet
# below, the output plate between them; one vss rail along the bottom and one vdd rail along the
# top (metal 2 and metal 3) serve all three.
# Where each net is fed:
#   vdd  the top rail (label on metal 3); each pfet's source plate (metal 2) runs up into it
#   vss  the bottom rail (label on metal 3); each nfet's source plate runs down into it
#   gs, ga, gb  metal 4, 3 um wide, from the middle of each output plate up over the pfet and
#        the vdd rail to the top edge (labels there), toward the switch's gate buses
#   ins, ina, inb  metal 4, 2 um wide, from the bottom edge (labels there) over the vss rail up
#        to each inverter's input strap, a metal 1 + metal 2 column on the inverter's left side
#        that feeds its four gate bars
# Devices (Radlet design notes, Layout): fingers of 10 um; every contact column has metal 1
# over its whole height (viasrc/viadrn 100), so that no channel current runs along the local
# interconnect (12.8 ohm/sq); every gate finger is contacted at both ends (the generator's
# min_allc 0, with poly and local interconnect bars joining each row's contacts).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/radlet_drv_last.tcl      (from the project's root; writes build/layout/)

# ---- sizes (cells/radlet_drv_last.spice; the circuit's sizes, not the layout's) ----
set L        0.15   ;# every device, thin oxide
set FW       10.0   ;# finger width of every device (the schematic's ad/as/pd/ps use 10 um)
# inverter: name, input, output, nfet fingers, pfet fingers (W = fingers x FW)
set INVS {
    s ins gs  6 19
    a ina ga  4 13
    b inb gb 10 32
}
# ---- layout choices ----
set PITCH    0.48   ;# contacted finger pitch of the kit's generator at L 0.15
set GAP_PN   1.5    ;# nfet tap ring to the pfet's n-well (n-well to p+ tap and n+ diffusion)
# Source and drain metal 2 straps, each over the outer part of its half: nfets 3 um (9 via1
# cuts a column as drawn, 2.6 mA: b's five drain columns carry its 8.6 mA mean through 45
# cuts), pfets 2 um (6 cuts a column, 1.7 mA; b's 16 drain columns, 96 cuts)
set STRAP_N  3.0
set STRAP_P  2.0
# Gate R of an inverter with N fingers fed at both ends: (poly 48.2 ohm/sq x 10 / 0.15 / 12 =
# 268 ohm, two poly contacts of 152 ohm in parallel, 76 ohm, mcon 5 ohm) / N: s 13.9 ohm
# (N 25), a 20.5 ohm (17), b 8.3 ohm (42); against each input's switching C (drv_last_cur bench,
# tt, cin_*_ff: s 343, a 237, b 576 fF) an RC of 4.8, 4.9 and 4.8 ps. At one end (the
# generator's default at L 0.15, poly R/3 and one contact) b would be 29 ohm, 17 ps.
# Currents (drv_last_cur bench, ff_hot, the switch's schematic as its load; tt is lower):
# supply mean s 5.2, a 3.5, b 8.6 mA (all 17.3), rms 11.1, 7.5, 18.4 mA, peak 32, 22, 52 mA;
# output rms 12.2, 8.1, 20.2 mA; input rms 4.9, 3.4, 8.0 mA. Kit limits (sky130_fd_sc_hd tech
# LEF, Tj 90 C): metal 1 and 2 2.8 mA/um mean, 6.1 mA/um rms; metal 3 and 4 6.8 and 14.9 mA/um;
# via1 0.29 mA, via2 and via3 0.48 mA a cut (mean).
set RAIL_H   4.0    ;# rails, metal 2 + metal 3: 38 mA mean, 84 mA rms (all three: 17.3, 37)
set RAIL_GAP 1.0    ;# device ring to rail
set OUT_W    3.0    ;# output metal 4: 44.7 mA rms (b: 20.2)
set IN_W     2.0    ;# input metal 4: 29.8 mA rms (b: 8.0)
set STRAP_W  1.0    ;# input strap, metal 1 + metal 2: 12.2 mA rms (b: 8.0)
# gate bars: 0.53 um of metal 1, 3.2 mA rms; b's pfet bars carry 320/420 of its input current,
# half each: 3.0 mA rms at the strap
set SLOT_GAP 0.6    ;# n-well (or nfet ring) edge to the next inverter's input strap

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
# A device from the kit's generator, every finger's gate contacted at both ends: min_allc 0
# makes the generator draw a poly contact at both ends of every finger, which at the 0.48 um
# pitch leaves 0.15 um between neighbouring contacts' poly and local interconnect; the bars
# painted over each row join them (poly and li of the gate net only).
# pad: the gate contacts' centre from the device centre (w/2 + 0.275 nfet, + 0.32 pfet)
proc device {name gen nf pad params} {
    global PITCH
    load $name -force
    box 0 0 0 0
    sky130::sky130_fd_pr__${gen}_draw [dict merge [sky130::sky130_fd_pr__${gen}_defaults] $params]
    set hx [expr {($nf-1)*$PITCH/2.0 + 0.165}]
    foreach s {1 -1} {
        set yc [expr {$s*$pad}]
        r poly -$hx [expr {$yc-0.165}] $hx [expr {$yc+0.165}]
        r li -$hx [expr {$yc-0.085}] $hx [expr {$yc+0.085}]
    }
}
proc place {name x y} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    getcell $name 0 child 0 0
}
# via1 onto every diffusion column of one parity (0: even, the outer columns; 1: odd), with the
# metals grown 0.06 um around (the cuts sit on Magic's global grid, not on the column's centre)
proc columns {xc nf pitch parity y1 y2} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [expr {$xc + ($k - $nf/2.0)*$pitch}]
        via v1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
    }
}

# ---- devices ----
# Ring (the generator's tap ring): metal 1 only on its right side (viagr), tied there to the
# device's source plate; the gate bars leave over the ring's left side (local interconnect
# only) to the input strap. Contact columns: metal 1 over the whole height (viasrc/viadrn 100).
# Even columns (the generator's drains, the outer ones) are sources, odd columns drains.
foreach {nm in outp nfn nfp} $INVS {
    device radlet_drv_last_n$nm nfet_01v8 $nfn [expr {$FW/2.0 + 0.275}] [list w $FW l $L \
        nf $nfn guard 1 min_allc 0 viagb 0 viagt 0 viagl 0 viagr 100 viadrn 100 viasrc 100]
    device radlet_drv_last_p$nm pfet_01v8 $nfp [expr {$FW/2.0 + 0.32}] [list w $FW l $L \
        nf $nfp guard 1 min_allc 0 viagb 0 viagt 0 viagl 0 viagr 100 viadrn 100 viasrc 100]
}

load radlet_drv_last -force
# generator extents (um, about the device centre): nfet tap ring +-(nf*0.24+0.655) x
# +-(FW/2+0.87), its right side's metal 1 centred 0.085 inside the outer edge; pfet ring
# +-(nf*0.24+0.655) x +-(FW/2+0.915), n-well 0.18 um beyond; gate contacts' metal 1 from
# FW/2+0.16 (nfet) and FW/2+0.205 (pfet) to 0.23 um farther out; contact columns' metal 1 +-FW/2.
set RN_Y [expr {$FW/2.0 + 0.87}]; set RP_Y [expr {$FW/2.0 + 0.915}]; set NW_E 0.18
set GN [expr {$FW/2.0 + 0.16}]; set GP [expr {$FW/2.0 + 0.205}]
# gate bars: 0.53 um of metal 1 from the contacts' row outward, clear of the tap ring's local
# interconnect (metal 1 over it is input-to-supply C); the straps' outer edge 0.45 um inside
# the columns' ends, away from the gate bars (their fringe is Miller and input C)
set GBN [expr {$FW/2.0 + 0.69}]; set GBP [expr {$FW/2.0 + 0.735}]
set S1 [expr {$FW/2.0 - 0.45}]
set SN [expr {$S1 - $STRAP_N}]; set SP [expr {$S1 - $STRAP_P}]  ;# their inner edges
set yn 0.0
set yp [expr {$yn + $RN_Y + $GAP_PN + $RP_Y + $NW_E}]
set yvss [expr {$yn - $RN_Y - $RAIL_GAP}]                 ;# top of the vss rail
set yvdd [expr {$yp + $RP_Y + $NW_E + $RAIL_GAP}]         ;# bottom of the vdd rail
set ybot [expr {$yvss - $RAIL_H}]
set ytop [expr {$yvdd + $RAIL_H}]
set ym [expr {($yn + $RN_Y + $yp - $RP_Y - $NW_E)/2.0}]   ;# between the nfet ring and the n-well

set PLACES [dict create yn $yn yp $yp ym $ym yvss $yvss yvdd $yvdd]
set xleft 0.0
set x 0.5           ;# left edge of the next inverter's slot (the input's metal 4 is 2 um wide)
foreach {nm in outp nfn nfp} $INVS {
    set rn [expr {$nfn*$PITCH/2.0 + 0.655}]      ;# nfet ring half width
    set rp [expr {$nfp*$PITCH/2.0 + 0.655}]      ;# pfet ring half width
    set hw [expr {max($rn, $rp + $NW_E)}]
    set xs [expr {$x + $STRAP_W/2.0}]            ;# input strap centre
    set xc [expr {$xs + $STRAP_W/2.0 + 0.6 + $hw}]
    set x  [expr {$xc + $hw + $SLOT_GAP}]
    place radlet_drv_last_n$nm $xc $yn
    place radlet_drv_last_p$nm $xc $yp
    dict set PLACES $nm [dict create xs $xs xc $xc rn $rn rp $rp]
    set nx [expr {$nfn*$PITCH/2.0 + 0.2}]       ;# half width of the nfet's straps
    set px [expr {$nfp*$PITCH/2.0 + 0.2}]
    # nfet: sources (even columns) on the lower strap, drains (odd) on the upper strap, each
    # strap over the outer part of its half, so that little of it lies over the other net's
    # columns; the column's metal 1 carries the current along the finger to it
    columns $xc $nfn $PITCH 0 [expr {$yn-$S1+0.06}] [expr {$yn-$SN-0.06}]
    columns $xc $nfn $PITCH 1 [expr {$yn+$SN+0.06}] [expr {$yn+$S1-0.06}]
    # vss plate: the source strap down to the rail, out to the ring's right side (via1 there)
    r m2 [expr {$xc-$nx}] [expr {$yn-$SN}] [expr {$xc+$rn}] [expr {$yvss-0.1}]
    via v1 [expr {$xc+$rn-0.215}] [expr {$yn-$FW/2.0-0.5}] [expr {$xc+$rn+0.045}] [expr {$yn-$SN-0.06}]
    # pfet: sources (even columns) on the upper strap, drains (odd) on the lower strap
    columns $xc $nfp $PITCH 0 [expr {$yp+$SP+0.06}] [expr {$yp+$S1-0.06}]
    columns $xc $nfp $PITCH 1 [expr {$yp-$S1+0.06}] [expr {$yp-$SP-0.06}]
    r m2 [expr {$xc-$px}] [expr {$yp+$SP}] [expr {$xc+$rp}] [expr {$yvdd+0.1}]
    via v1 [expr {$xc+$rp-0.215}] [expr {$yp+$SP+0.06}] [expr {$xc+$rp+0.045}] [expr {$yp+$FW/2.0+0.5}]
    # output plate: both drain straps on metal 2 and metal 3, joined on metal 3 alone over both
    # devices' inner gate bars (metal 3 over metal 1 has a quarter of metal 2's C a square um:
    # less output-to-input C); via2 along both straps
    foreach lay {m2 m3} {
        r $lay [expr {$xc-$px}] [expr {$yp-$S1}] [expr {$xc+$px}] [expr {$yp-$SP}]
        r $lay [expr {$xc-$nx}] [expr {$yn+$SN}] [expr {$xc+$nx}] [expr {$yn+$S1}]
    }
    r m3 [expr {$xc-$nx}] [expr {$yn+$SN}] [expr {$xc+$nx}] [expr {$yp-$SP}]
    via v2 [expr {$xc-$px+0.1}] [expr {$yp-$S1+0.1}] [expr {$xc+$px-0.1}] [expr {$yp-$SP-0.1}]
    via v2 [expr {$xc-$nx+0.1}] [expr {$yn+$SN+0.1}] [expr {$xc+$nx-0.1}] [expr {$yn+$S1-0.1}]
    # the output leaves upward: via3 on the plate between the devices (3 x 4 um, about 70
    # cuts), then metal 4 over the pfet and the vdd rail to the top edge
    set hv [expr {min($OUT_W/2.0, $nx-0.1)}]
    via v3 [expr {$xc-$hv}] [expr {$ym-2.0}] [expr {$xc+$hv}] [expr {$ym+2.0}]
    r m4 [expr {$xc-$OUT_W/2.0}] [expr {$ym-2.07}] [expr {$xc+$OUT_W/2.0}] $ytop
    lab $outp m4 $xc [expr {$ytop-0.5}]
    # gate bars: metal 1 over each row of gate contacts, from the input strap on the left to
    # the row's last contact
    set xnr [expr {$xc + ($nfn-1)*$PITCH/2.0 + 0.145}]
    set xpr [expr {$xc + ($nfp-1)*$PITCH/2.0 + 0.145}]
    r m1 $xs [expr {$yn+$GN}] $xnr [expr {$yn+$GBN}]
    r m1 $xs [expr {$yn-$GBN}] $xnr [expr {$yn-$GN}]
    r m1 $xs [expr {$yp+$GP}] $xpr [expr {$yp+$GBP}]
    r m1 $xs [expr {$yp-$GBP}] $xpr [expr {$yp-$GP}]
    # input strap: metal 1 + metal 2 (via1 along it), the bars' left ends to the input's metal 4
    set sx0 [expr {$xs-$STRAP_W/2.0}]; set sx1 [expr {$xs+$STRAP_W/2.0}]
    r m1 $sx0 [expr {$yn-$GBN}] $sx1 [expr {$yp+$GBP}]
    r m2 $sx0 [expr {$yn-$GBN}] $sx1 [expr {$yp+$GBP}]
    via v1 [expr {$sx0+0.06}] [expr {$yn-$GBN+0.06}] [expr {$sx1-0.06}] [expr {$yp+$GBP-0.06}]
    # the input's metal 4 from the bottom edge up over the vss rail to the strap, via2 + via3
    # along the strap's lower part (beside the nfet)
    via v2 [expr {$sx0+0.07}] [expr {$yn-$RN_Y}] [expr {$sx1-0.07}] [expr {$yn+1.0}]
    via v3 [expr {$sx0+0.07}] [expr {$yn-$RN_Y}] [expr {$sx1-0.07}] [expr {$yn+1.0}]
    r m4 [expr {$xs-$IN_W/2.0}] $ybot [expr {$xs+$IN_W/2.0}] [expr {$yn+1.07}]
    lab $in m4 $xs [expr {$ybot+0.5}]
}
set xright [expr {$x - $SLOT_GAP + 0.5}]
# rails across the block: metal 2 and metal 3, joined by a via2 array along their length
foreach {y0 y1 net} [list $ybot $yvss vss $yvdd $ytop vdd] {
    r m2 $xleft $y0 $xright $y1
    r m3 $xleft $y0 $xright $y1
    via v2 [expr {$xleft+0.3}] [expr {$y0+0.3}] [expr {$xright-0.3}] [expr {$y1-0.3}]
    lab $net m3 [expr {($xleft+$xright)/2.0}] [expr {($y0+$y1)/2.0}]
}

select top cell
gds write $out/radlet_drv_last.gds
# where the devices stand, for the resistance extraction's cut-outs (layout/radlet_rx.tcl)
set fh [open $out/radlet_drv_last.places w]; puts $fh $PLACES; close $fh
quit -noprompt
