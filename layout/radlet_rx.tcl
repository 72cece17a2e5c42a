# radlet_rx: one finger group of each device type the drawn blocks use, cut out of the drawn
# layouts with its own straps, and extracted by Magic twice: capacitance only, and with wire
# resistance (extresist). Outside CI: `make rx` runs this after `make layout`, then
# tools/rx_table.py simulates the netlists at tt (Radlet design notes, Layout).
#   rx_n   half b's nfet of radlet_drv_last (10 fingers of 10 um): from its output plate (d, metal
#          3, where the output's via3 stands) through the drain strap, the columns and the
#          channel to its source plate's edge at the vss rail (s, metal 2); gate g on the strap
#   rx_p   half b's pfet (32 fingers of 10 um): output plate (d) to the vdd rail's edge (s)
#   rx_hv  one bank switch row of radlet_capbank (70 fingers of 10 um, nfet_g5v0d10v5, L 0.5)
#          with the stripes over it: the n2 stripes (metal 3) joined above the row (d), the vss
#          stripes (metal 4) joined below it (s)
# Each cut keeps everything drawn inside its box (the devices, their straps and plates, the
# stripes) and nothing outside; labels d, g, s are the only ports.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#        layout/radlet_rx.tcl      (from the project's root, after make layout; writes build/rx/)

set out build/rx
file mkdir $out

proc f {v} { return [format %.3f $v] }
proc r {layer x1 y1 x2 y2} {
    box [f [expr {min($x1,$x2)}]]um [f [expr {min($y1,$y2)}]]um \
        [f [expr {max($x1,$x2)}]]um [f [expr {max($y1,$y2)}]]um
    paint $layer
}
proc lab {name layer x y} {
    box [f $x]um [f $y]um [f $x]um [f $y]um
    label $name c $layer
    port make
}
# the drawn cell flattened into a new cell, everything outside the box x1 y1 x2 y2 erased
proc cut {src name x1 y1 x2 y2} {
    load $src
    flatten $name
    load $name
    select top cell
    box [f [expr {$x1-500}]]um [f [expr {$y1-500}]]um [f [expr {$x2+500}]]um [f [expr {$y2+500}]]um
    erase labels
    foreach {a b c d} [list -500 -500 500 $y1  -500 $y2 500 500  -500 $y1 $x1 $y2  $x2 $y1 500 $y2] {
        box [f [expr {$a < -400 ? $x1-500 : $a}]]um [f [expr {$b < -400 ? $y1-500 : $b}]]um \
            [f [expr {$c > 400 ? $x2+500 : $c}]]um [f [expr {$d > 400 ? $y2+500 : $d}]]um
        erase *
    }
}
# capacitance-only and extresist netlists of the cell in build/rx/
proc extract_both {name} {
    global out
    load $name
    select top cell
    set here [pwd]
    cd $out
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o ${name}_c.spice
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
    ext2spice -o ${name}_r.spice
    ext2spice extresist off
    cd $here
}

gds read build/layout/radlet_drv_last.gds
gds read build/layout/radlet_capbank.gds
set fh [open build/layout/radlet_drv_last.places]; set dl [read $fh]; close $fh
set fh [open build/layout/radlet_capbank.places]; set cb [read $fh]; close $fh

# ---- last stage, half b ----
set b [dict get $dl b]
set xs [dict get $b xs]; set xc [dict get $b xc]
set yn [dict get $dl yn]; set yp [dict get $dl yp]; set ym [dict get $dl ym]
set yvss [dict get $dl yvss]; set yvdd [dict get $dl yvdd]
set xr [expr {$xc + [dict get $b rp] + 0.4}]
# nfet: from below its source plate's end at the rail to the middle of the output plate
cut radlet_drv_last rx_n [expr {$xs-0.6}] $yvss $xr $ym
lab s m2 $xc [expr {$yvss+0.05}]
lab d m3 $xc [expr {$ym-0.05}]
lab g m1 $xs $yn
# pfet: from the middle of the output plate to its source plate's end at the vdd rail
cut radlet_drv_last rx_p [expr {$xs-0.6}] $ym $xr $yvdd
lab s m2 $xc [expr {$yvdd-0.05}]
lab d m3 $xc [expr {$ym+0.05}]
lab g m1 $xs $yp

# ---- bank, half 2, the lowest row ----
set xh [dict get $cb xh]; set y0 [dict get $cb y0]; set dy [dict get $cb row_dy]
set xw [expr {[dict get $cb xrow] + 1.2}]
# the row's box: its lower tap ring line (vss, with the vss stripes' via stack on it) inside,
# its upper one (shared with the next row) outside, so that the joining bars touch only their
# own net
set ylo [expr {$y0 - $dy/2.0 - 0.3}]; set yhi [expr {$y0 + $dy/2.0 - 0.4}]
cut radlet_capbank rx_hv [expr {$xh-$xw-2.0}] $ylo [expr {$xh+$xw}] $yhi
# the stripes, cut at the box's edges, joined there: n2 (metal 3) above, vss (metal 4) below
r m3 [expr {$xh-$xw}] $yhi [expr {$xh+$xw}] [expr {$yhi+2.0}]
r m4 [expr {$xh-$xw}] [expr {$ylo-2.0}] [expr {$xh+$xw}] $ylo
lab d m3 $xh [expr {$yhi+1.0}]
lab s m4 $xh [expr {$ylo-1.0}]
# the row's gate strap, on the half's inner side (radlet_capbank.tcl: xg)
lab g m1 [expr {$xh - [dict get $cb xrow] - 1.815}] $y0

foreach name {rx_n rx_p rx_hv} {
    extract_both $name
    gds write $out/$name.gds
}
quit -noprompt
