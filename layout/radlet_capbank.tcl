# radlet_capbank: the range bank at rfout, drawn from the kit's device generators.
# Two halves mirrored about x = 0: half 1 (left, node n1) and half 2 (right, node n2). Each half:
# the g5v0d10v5 switch in rows over the vss strap, stripes over the rows (n1 on metal 3, up to
# the MIMs' bottom plate; vss on metal 4, down to the vss strap), two MIMs above, their top
# plates on the rfout strap (metal 4 + metal 5) across the top; the hold resistor from the vdd
# line to the MIMs' bottom plate. Centre column: the lo pull-down (four res_high_po segments in series), the
# gbank inverter, and the gbank line out to each half's gate strap.
# Where each net is fed:
#   rfout  the strap across the top (metal 4 + metal 5, 8 um; label on metal 5 at x = 0). Fed
#          at its centre, each half's current runs about 40 um of it: 0.089 ohm a half, 0.044
#          ohm for both (0.0177 ohm/sq); fed along its length, next to nothing
#   vss    the strap across the bottom (metal 3 + metal 4 + metal 5, 6 um; label on metal 5 at
#          x = 0): about 0.03 ohm for both halves fed at its centre
#   vdd    the line between the hold resistors' top terminals (metal 2, 2 um; label at x = 0)
#   lo     the metal 1 strap left of the centre column (label there), to the inverter's gates
#          and the pull-down
# Switch (Radlet design notes, Layout): every contact column has metal 1 over its whole height
# (viasrc/viadrn 100), so that the channel current runs in metal, not in 10 um of local
# interconnect (12.8 ohm/sq); each column reaches its row's metal 2 strap through the outer
# 1 um of its half, so that a strap lies over few of the other net's columns (every femtofarad
# from n1 to vss or gbank is off-state residual C).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/radlet_capbank.tcl      (from the project's root; writes build/layout/)

# ---- sizes (cells/radlet_capbank.spice; the circuit's sizes, not the layout's) ----
# The MIMs are the network's (they may be resized with the design script): every position
# below follows MIM_W and MIM_L.
set MIM_W    15.7   ;# bank MIM, 4 x 15.7 x 15.7 um (about 0.505 pF each; the network's C_bank as drawn)
set MIM_L    15.7
set FW       10.0   ;# switch finger width (the schematic's ad/as/pd/ps assume 10 um)
set L_SW     0.5
set NF_ROW   70     ;# switch fingers a row
set N_ROW    5      ;# rows a half: 5 x 70 x 10 um = 3500 um
set RH_L     5.5    ;# hold resistor (res_high_po, w 0.35), about 5 kohm
set RPD_SEG  50.0   ;# lo pull-down: four segments of 50 um (200 um, about 180 kohm)
set RPD_N    4
set RPD_DX   2.5    ;# pull-down segments' pitch (their tap rings 0.85 um apart)
set WP 24; set NFP 4 ;# gbank inverter pfet: 24 um in 4 fingers of 6 um
set WN 8;  set NFN 2 ;# nfet: 8 um in 2 fingers of 4 um
# ---- layout choices ----
set P_SW     0.79   ;# contacted finger pitch of nfet_g5v0d10v5 at L 0.5
set P_LV     0.48   ;# the same for the thin-oxide devices at L 0.15
set ROW_DY   11.93  ;# switch rows: neighbouring tap rings drawn on one another
set XH       40.0   ;# centre of each half
set BAR_IN   3.55   ;# source and drain metal 2 straps: 3.55 to 4.55 um off the row's centre,
set BAR_OUT  4.55   ;# over the outer part of each half (3 via1 cuts a contact column)
# Currents, high range (the bank's AC current; its DC is the hold resistors' 0.36 mA each and
# the inverter's leakage): rfout at 3.27 V peak (pa bench at tt, 20.28 dBm into 50 ohm, README)
# on the on bank's 2.10 pF (bank_rc, tt) is 103 mA peak, 73 mA rms; the straps are sized for
# 81 mA rms (3.1 V peak on 2.46 pF, signoff/radlet_capbank.toml), 41 mA rms a half. Kit limits
# (sky130_fd_sc_hd tech LEF, Tj 90 C): metal 1 and 2 2.8 mA/um mean, 6.1 mA/um rms; metal 3 and
# 4 6.8 and 14.9 mA/um; metal 5 10.17 and 22.34 mA/um; via1 0.29 mA, via2 and via3 0.48 mA,
# via4 2.49 mA a cut (mean).
#   rfout strap, metal 4 + metal 5, 8 um: 298 mA rms
#   MIM top-plate tabs, metal 4, 14.4 um: 215 mA rms (20 mA each)
#   n1 (n2) stripes, metal 3, 4 x 4 um a half: 238 mA rms (41 mA); vss stripes, metal 4, the same
#   row straps, metal 2, 1 um: 6.1 mA rms; a segment between two stripes carries 1 mA
#   (a row's 8 mA to four stripes of each net, from both sides)
#   stripe to strap crossings: 20 a net a half, 2 mA rms each on 18 via2 cuts (and 9 via3 on
#   the vss stripes)
#   contact columns: 0.23 mA rms each (41 mA over 175 columns of a net) on 3 via1 cuts
#   vss strap, metal 3 + metal 4 + metal 5, 6 um: 313 mA rms (81 mA)
#   vdd line, metal 2, 2 um: 5.6 mA mean (0.72 mA); gbank line, metal 2, 1 um: only the gates'
#   charge when lo changes (lo is static)
# Stripes: wider ones lower the bank's series R (0.047 ohm/sq) and add n1-to-vss C where they
# cross the other net's straps and columns: 4 x 4 um of each net a half, about 0.063 ohm for n1
# and vss together (both halves, the rows' currents taken off along the stripes), against
# 0.17 ohm for the 3 x 2 um before (design notes, Layout).
set ST_W     4.0
set ST_P     13.8   ;# pitch of n stripes (a vss stripe halfway between)
set N_ST     4      ;# stripes of each net a half
set VSS_H    6.0
set RF_H     8.0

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
    set lo [dict get {v1 m1 v2 m2 v3 m3 v4 m4} $kind]
    set hi [dict get {v1 m2 v2 m3 v3 m4 v4 m5} $kind]
    set cut [dict get {v1 via1 v2 via2 v3 via3 v4 via4} $kind]
    set g [dict get {v1 0.06 v2 0.07 v3 0.07 v4 0.31} $kind]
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
proc place {name x y {orient 0}} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    getcell $name $orient child 0 0
}
proc columns {xc nf pitch parity y1 y2} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [expr {$xc + ($k - $nf/2.0)*$pitch}]
        r m1 [expr {$x-0.13}] [expr {$y1-0.06}] [expr {$x+0.13}] [expr {$y2+0.06}]
        r via1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
    }
}

# ---- devices ----
# Switch row: even columns (outer, the generator's drains) to vss in the lower half, odd columns
# to n1 in the upper half; each column's metal 1 only over its own half (less n1-to-vss C).
device radlet_capbank_sw nfet_g5v0d10v5 [list w $FW l $L_SW nf $NF_ROW guard 1 \
    viagt 100 viagb 100 viagl 0 viagr 0 viadrn 100 viasrc 100]
device radlet_capbank_mim cap_mim_m3_1 [list w $MIM_W l $MIM_L bconnect 0]
device radlet_capbank_rh res_high_po_0p35 [list w 0.35 l $RH_L]
device radlet_capbank_rpd res_high_po_0p35 [list w 0.35 l $RPD_SEG]
device radlet_capbank_in nfet_01v8 [list w [expr {$WN/double($NFN)}] l 0.15 nf $NFN guard 1 \
    viagb 100 viagt 0 viagl 0 viagr 0]
device radlet_capbank_ip pfet_01v8 [list w [expr {$WP/double($NFP)}] l 0.15 nf $NFP guard 1 \
    viagt 100 viagb 0 viagl 0 viagr 0]

load radlet_capbank -force
# generator extents about each device's centre (um): switch row tap ring +-(NF_ROW*0.79/2+0.815)
# x +-6.11, ring centre line 5.965 (metal 1 5.85..6.08), thick-oxide marker +-6.295 in y, gate
# contacts +-(5.16..5.39); MIM bottom plate (metal 3) +-(MIM/2+0.93) x +-(MIM/2+0.2), top plate's
# metal 4 from -(MIM/2+0.535) to MIM/2-0.925 in x, +-(MIM/2-0.195) in y; hold resistor terminals'
# and the pull-down segments' terminals' metal 1 +-(L/2-0.055 .. L/2+2.05), 0.25 um wide;
# each segment's tap ring +-0.825 x +-(L/2+2.73).
set xrow [expr {$NF_ROW*$P_SW/2.0}]
set yvss_t -1.0; set yvss_b [expr {$yvss_t - $VSS_H}]
set y0 [expr {6.295 + 1.0}]
set yN [expr {$y0 + ($N_ROW-1)*$ROW_DY}]
set xmim [expr {$MIM_W/2.0 + 0.93}]         ;# half width of a MIM's bottom plate
set ymim_b [expr {$yN + 6.295 + 8.0}]       ;# bottom edge of the MIMs' bottom plate
set ymim_c [expr {$ymim_b + $MIM_L/2.0 + 0.2}]
set ytop [expr {$ymim_c + $MIM_L/2.0 + 0.2}]
set yrf_b [expr {$ytop + 0.6}]; set yrf_t [expr {$yrf_b + $RF_H}]
set xg [expr {$XH - $xrow - 0.815 - 1.0}]   ;# gate strap of each half, inner side
set xedge [expr {$XH + $xrow + 2.0}]

foreach {half s nnode} {1 -1 n1 2 1 n2} {
    set xc [expr {$s*$XH}]
    # switch rows
    for {set i 0} {$i < $N_ROW} {incr i} {
        set y [expr {$y0 + $i*$ROW_DY}]
        place radlet_capbank_sw $xc $y
        columns $xc $NF_ROW $P_SW 0 [expr {$y-$BAR_OUT}] [expr {$y-$BAR_IN}]
        columns $xc $NF_ROW $P_SW 1 [expr {$y+$BAR_IN}] [expr {$y+$BAR_OUT}]
        r m2 [expr {$xc-$xrow-0.25}] [expr {$y-$BAR_OUT}] [expr {$xc+$xrow+0.25}] [expr {$y-$BAR_IN}]
        r m2 [expr {$xc-$xrow-0.25}] [expr {$y+$BAR_IN}] [expr {$xc+$xrow+0.25}] [expr {$y+$BAR_OUT}]
        # gate contact rows (metal 1) in to the gate strap
        foreach sy {1 -1} {
            r m1 [expr {$s*$xg}] [expr {$y+$sy*5.16}] [expr {$xc+$s*($xrow+0.1)}] [expr {$y+$sy*5.5}]
        }
    }
    r m1 [expr {$s*$xg-0.3*$s}] [expr {$y0-5.5}] [expr {$s*$xg+0.3*$s}] [expr {$yN+5.5}]
    # stripes: n stripe (metal 3) from the lowest row's drain strap up into the MIMs' plate;
    # vss stripe (metal 4) from the vss strap up to the top row's source strap, tied to every
    # ring line. vss takes metal 4 so that it lies beside no n stripe on one layer and crosses
    # the n straps from farther up: every femtofarad from n1 to ground is off-state residual C.
    set xs0 [expr {$xc - ($N_ST*$ST_P)/2.0 + $ST_W/2.0}]
    set h [expr {$ST_W/2.0}]
    for {set j 0} {$j < $N_ST} {incr j} {
        set xn [expr {$xs0 + $j*$ST_P}]
        set xv [expr {$xn + $ST_P/2.0}]
        r m3 [expr {$xn-$h}] [expr {$y0+$BAR_IN}] [expr {$xn+$h}] [expr {$ymim_b+1.0}]
        r m4 [expr {$xv-$h}] $yvss_b [expr {$xv+$h}] [expr {$yN+6.2}]
        for {set i 0} {$i < $N_ROW} {incr i} {
            set y [expr {$y0 + $i*$ROW_DY}]
            via v2 [expr {$xn-$h+0.15}] [expr {$y+$BAR_IN+0.15}] [expr {$xn+$h-0.15}] [expr {$y+$BAR_OUT-0.15}]
            via v2 [expr {$xv-$h+0.15}] [expr {$y-$BAR_OUT+0.15}] [expr {$xv+$h-0.15}] [expr {$y-$BAR_IN-0.15}]
            via v3 [expr {$xv-$h+0.15}] [expr {$y-$BAR_OUT+0.15}] [expr {$xv+$h-0.15}] [expr {$y-$BAR_IN-0.15}]
        }
        # each tap ring line (metal 1) up to the vss stripe: via1, via2 and via3, each as tall
        # as one cut needs (Magic writes no cut into a smaller area, and says nothing: via3's
        # 0.2 um cut with 0.06 um around is 0.32 um)
        for {set i 0} {$i <= $N_ROW} {incr i} {
            set yl [expr {$y0 - 5.965 + $i*$ROW_DY}]
            via v1 [expr {$xv-0.8}] [expr {$yl-0.13}] [expr {$xv+0.8}] [expr {$yl+0.13}]
            via v2 [expr {$xv-0.8}] [expr {$yl-0.14}] [expr {$xv+0.8}] [expr {$yl+0.14}]
            via v3 [expr {$xv-0.8}] [expr {$yl-0.16}] [expr {$xv+0.8}] [expr {$yl+0.16}]
        }
    }
    # MIMs: two side by side on one bottom plate (metal 3), the node n1 (n2)
    # the right half's MIMs mirrored, so that each half's top-plate contact faces the same way
    set mo [expr {$s == 1 ? "h" : "0"}]
    foreach k {-1 1} {
        place radlet_capbank_mim [expr {$xc + $k*($xmim+0.2)}] $ymim_c $mo
    }
    r m3 [expr {$xc-2*$xmim-0.2}] $ymim_b [expr {$xc+2*$xmim+0.2}] $ytop
    lab $nnode m3 [expr {$xc}] [expr {$ymim_b+0.5}] 0
    # top plates up to the rfout strap (metal 4 tabs over the top plates' own metal 4)
    foreach k {-1 1} {
        set xm [expr {$xc + $k*($xmim+0.2)}]
        r m4 [expr {$xm-$s*$MIM_W/2.0}] [expr {$ymim_c+$MIM_L/2.0-1.0}] [expr {$xm+$s*($MIM_W/2.0-1.2)}] $yrf_t
    }
    # hold resistor: vdd (top terminal) to the MIMs' bottom plate (bottom terminal)
    set xr [expr {$s*($XH - 2*$xmim - 0.2 - 3.0)}]
    set yr [expr {$ymim_b + 6.0}]
    place radlet_capbank_rh $xr $yr
    set rt [expr {$RH_L/2.0}]
    via v1 [expr {$xr-0.13}] [expr {$yr+$rt+0.3}] [expr {$xr+0.13}] [expr {$yr+$rt+2.2}]
    via v1 [expr {$xr-0.13}] [expr {$yr-$rt-2.2}] [expr {$xr+0.13}] [expr {$yr-$rt-0.3}]
    r m2 $xr [expr {$yr-$rt-2.2}] [expr {$s*($XH-2*$xmim+0.8)}] [expr {$yr-$rt-1.0}]
    via v2 [expr {$s*($XH-2*$xmim+0.1)}] [expr {$yr-$rt-2.1}] [expr {$s*($XH-2*$xmim+0.7)}] [expr {$yr-$rt-1.1}]
    r m2 [expr {$xr-0.4}] [expr {$yr+$rt+0.3}] [expr {$xr+0.4}] [expr {$ytop+0.0}]
}
# rfout strap (metal 4 + metal 5, via4 along it) across both halves
r m4 -$xedge $yrf_b $xedge $yrf_t
r m5 -$xedge $yrf_b $xedge $yrf_t
via v4 [expr {-$xedge+0.5}] [expr {$yrf_b+0.5}] [expr {$xedge-0.5}] [expr {$yrf_t-0.5}]
lab rfout m5 0 [expr {($yrf_b+$yrf_t)/2.0}]
# vss strap (metal 3 + metal 4 + metal 5), across the block
r m3 -$xedge $yvss_b $xedge $yvss_t
via v3 [expr {-$xedge+0.3}] [expr {$yvss_b+0.3}] [expr {$xedge-0.3}] [expr {$yvss_t-0.3}]
r m5 -$xedge $yvss_b $xedge $yvss_t
via v4 [expr {-$xedge+0.5}] [expr {$yvss_b+0.5}] [expr {$xedge-0.5}] [expr {$yvss_t-0.5}]
lab vss m5 0 [expr {($yvss_b+$yvss_t)/2.0}]

# ---- centre column ----
# vdd line (metal 2) between the hold resistors' top terminals, over the inverter's pfet
set yvdd_b [expr {$ytop - 2.0}]; set yvdd_t $ytop
set xvdd [expr {$XH - 2*$xmim - 0.2 - 2.5}]
r m2 -$xvdd $yvdd_b $xvdd $yvdd_t
lab vdd m2 0 [expr {($yvdd_b+$yvdd_t)/2.0}]
# gbank inverter: nfet below, pfet above
set yin [expr {$yN + 6.295 + 4.0}]
set yip [expr {$yin + 3.0 + 1.5 + 4.1}]
place radlet_capbank_in 0 $yin
place radlet_capbank_ip 0 $yip
set hn [expr {$WN/double($NFN)/2.0}]; set hp [expr {$WP/double($NFP)/2.0}]
columns 0 $NFN $P_LV 0 [expr {$yin-$hn+0.2}] [expr {$yin-0.3}]
columns 0 $NFN $P_LV 1 [expr {$yin+0.3}] [expr {$yin+$hn-0.2}]
columns 0 $NFP $P_LV 0 [expr {$yip+0.3}] [expr {$yip+$hp-0.2}]
columns 0 $NFP $P_LV 1 [expr {$yip-$hp+0.2}] [expr {$yip-0.3}]
# gbank: the drains' plate (metal 2), and the gbank line to both gate straps
r m2 -0.7 [expr {$yin+0.3}] 0.7 [expr {$yip-0.3}]
r m2 -1.3 [expr {$yip-$hp+0.2}] 1.3 [expr {$yip-0.3}]
set ygb [expr {$yin+0.3}]
r m2 -$xg $ygb $xg [expr {$ygb+1.0}]
foreach s {-1 1} {
    r m1 [expr {$s*$xg-0.3}] [expr {$yN+5.0}] [expr {$s*$xg+0.3}] [expr {$ygb+1.0}]
    via v1 [expr {$s*$xg-0.13}] [expr {$ygb+0.1}] [expr {$s*$xg+0.13}] [expr {$ygb+0.9}]
}
lab gbank m2 [expr {-$xg+1.0}] [expr {$ygb+0.5}] 0
# pfet sources and ring to vdd
r m2 -1.3 [expr {$yip+0.3}] 1.3 $yvdd_t
r m1 -1.5 [expr {$yip+3.68}] 1.5 [expr {$yip+4.0}]
via v1 -1.3 [expr {$yip+3.70}] 1.3 [expr {$yip+3.98}]
# nfet sources and ring to vss: metal 2 out to a vss column (metal 3) down to the vss strap
set xvl 6.2
r m2 -0.9 [expr {$yin-$hn+0.2}] [expr {$xvl+0.8}] [expr {$yin-0.3}]
r m1 -1.0 [expr {$yin-2.98}] 1.0 [expr {$yin-2.62}]
via v1 -0.8 [expr {$yin-2.94}] 0.8 [expr {$yin-2.66}]
r m2 -0.9 [expr {$yin-2.94}] 0.9 [expr {$yin-$hn+0.2}]
r m3 [expr {$xvl-0.75}] $yvss_t [expr {$xvl+0.75}] [expr {$yin-0.3}]
via v2 [expr {$xvl-0.6}] [expr {$yin-$hn+0.3}] [expr {$xvl+0.6}] [expr {$yin-0.4}]
# lo: gate bars of both devices, a strap on the left, down to the pull-down's terminal
set xlo -5.6
r m1 $xlo [expr {$yin+2.16}] 0.5 [expr {$yin+2.45}]
r m1 $xlo [expr {$yin-2.45}] 0.5 [expr {$yin-2.16}]
r m1 $xlo [expr {$yip+3.205}] 1.0 [expr {$yip+3.48}]
r m1 $xlo [expr {$yip-3.48}] 1.0 [expr {$yip-3.205}]
set yrpd [expr {$yvss_t + 2.5 + $RPD_SEG/2.0 + 2.855}]
set yt0 [expr {$yrpd - $RPD_SEG/2.0 - 2.05}]   ;# bottom of the segments' lower terminals
r m1 [expr {$xlo-0.3}] [expr {$yt0+0.2}] [expr {$xlo+0.3}] [expr {$yip+3.48}]
lab lo m1 $xlo [expr {$yin}]
# four straight segments in series, jumpered on metal 1: 1 top to 2 top, 2 bottom to 3 bottom,
# 3 top to 4 top; segment 1's bottom is lo, segment 4's bottom is vss
set rt [expr {$RPD_SEG/2.0}]
for {set q 0} {$q < $RPD_N} {incr q} {
    place radlet_capbank_rpd [expr {($q - ($RPD_N-1)/2.0)*$RPD_DX}] $yrpd
}
for {set q 0} {$q < $RPD_N-1} {incr q} {
    set xa [expr {($q - ($RPD_N-1)/2.0)*$RPD_DX}]
    set xb [expr {$xa + $RPD_DX}]
    if {$q % 2 == 0} { set yj [expr {$yrpd+$rt+1.0}] } else { set yj [expr {$yrpd-$rt-1.0}] }
    r m1 [expr {$xa-0.125}] [expr {$yj-0.3}] [expr {$xb+0.125}] [expr {$yj+0.3}]
}
set x1 [expr {-($RPD_N-1)/2.0*$RPD_DX}]
r m1 [expr {$xlo-0.3}] [expr {$yt0+0.4}] [expr {$x1+0.125}] [expr {$yt0+1.0}]
r m1 [expr {-$x1-0.125}] [expr {$yt0+0.4}] [expr {$xvl+0.5}] [expr {$yt0+1.0}]
via v1 [expr {$xvl-0.4}] [expr {$yt0+0.3}] [expr {$xvl+0.4}] [expr {$yt0+1.1}]
via v2 [expr {$xvl-0.4}] [expr {$yt0+0.3}] [expr {$xvl+0.4}] [expr {$yt0+1.1}]

select top cell
gds write $out/radlet_capbank.gds
# where the switch rows stand, for the resistance extraction's cut-out (layout/radlet_rx.tcl)
set fh [open $out/radlet_capbank.places w]
puts $fh [dict create xh $XH y0 $y0 row_dy $ROW_DY xrow $xrow]
close $fh
quit -noprompt
