# radlet_sw_rext: the two small cells of the switch's resistance study, and their extraction with
# wire resistance (Magic's extresist). Sourced by layout/radlet_sw.tcl when RADLET_SW_PART=rext,
# after its sizes, device cells and drawing procedures are defined, so that each cell is drawn
# with the switch's own generator parameters, columns, straps and stripe vias:
#   radlet_sw_rcs  one CS group (10 fingers of FW_CS, ring metal 1 at the bottom) with its two
#                  straps, its gate bars and strap, one mid and one vss stripe (metal 3) over it,
#                  side by side (in the switch the stripes run at 9 um, the groups at 7.6 um).
#   radlet_sw_rcg  one CG group (10 fingers of FW_CG, the switch's CG generator parameters) with
#                  its four straps and gate contact rows, one mid stripe (metal 3) from below and
#                  one d stripe (metal 4) from above.
# Ports: CS d (mid stripe's far end), s (vss stripe's far end), g (the end of the gate strap), b
# (ring); CG d (d stripe's far end), s (mid stripe's far end), g (left end of the gate rows), b.
# Writes build/rext/CELL.gds, CELL_c.spice (capacitance only) and CELL_r.spice (extresist), each
# a flat subcircuit of the same name.
# Run: RADLET_SW_PART=rext magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/\
#        sky130A.magicrc layout/radlet_sw.tcl      (from the project's root; `make rext`)

set rout [file normalize build/rext]
file mkdir $rout

# ---- CS group ----
load radlet_sw_rcs -force
set xst [cs_group radlet_sw_cs_up 0.0 0.0 1 6.0]
cs_straps 0.0 [expr {-$GRP_DX/2.0}] [expr {$GRP_DX/2.0}]
set hw [expr {$ST_WCS/2.0}]
set xm [expr {$hw + 0.15}];  set xv [expr {-$hw - 0.15}]   ;# the two stripes side by side over it
r m3 [expr {$xm-$hw}] [expr {$CS_IN}] [expr {$xm+$hw}] 6.0
via_m3 $xm $ST_WCS $CS_IN $CS_OUT
r m3 [expr {$xv-$hw}] -6.0 [expr {$xv+$hw}] [expr {-$CS_IN}]
via_m3 $xv $ST_WCS [expr {-$CS_OUT}] [expr {-$CS_IN}]
r m1 [expr {-$GRP_DX/2.0}] [expr {-$CS_E-0.90}] [expr {$GRP_DX/2.0}] [expr {-$CS_E-0.67}]
lab d m3 $xm 5.8
lab g m1 $xst 5.8
lab s m3 $xv -5.8
lab b m1 0.0 [expr {-$CS_E-0.785}]

# ---- CG group ----
device radlet_sw_cg10 nfet_g5v0d10v5 [list w $FW_CG l $L_CG nf 10 guard 1 viagt 100 viagb 100 \
    viagl 0 viagr 0 viadrn 100 viasrc 100]
load radlet_sw_rcg -force
place radlet_sw_cg10 0.0 0.0
set xg_out [expr {10*$P_CG/2.0 + 0.815 + 0.6}]
cg_row 0.0 10 $xg_out
set xm [expr {-$hw - 0.15}];  set xd [expr {1.3 + 0.15}]
set ye [expr {$CG_E + 3.0}]
r m3 [expr {$xm-$hw}] [expr {-$ye}] [expr {$xm+$hw}] [lindex $CG_M 1]
r m3 [expr {$xm-$ST_WMN/2.0}] [expr {-$ye}] [expr {$xm+$ST_WMN/2.0}] [lindex $CG_M 3]
via_m3 $xm $ST_WCS [lindex $CG_M 0] [lindex $CG_M 1]
via_m3 $xm 2.2 [lindex $CG_M 2] [lindex $CG_M 3]
r m4 [expr {$xd-$ST_WDN/2.0}] [lindex $CG_D 0] [expr {$xd+$ST_WDN/2.0}] $ye
r m4 [expr {$xd-$ST_WD/2.0}] [lindex $CG_D 2] [expr {$xd+$ST_WD/2.0}] $ye
via_m4 $xd 2.6 [lindex $CG_D 0] [lindex $CG_D 1]
via_m4 $xd $ST_WD [lindex $CG_D 2] [lindex $CG_D 3]
r m1 [expr {-$xg_out}] [expr {-$CG_E-1.08}] $xg_out [expr {-$CG_E-0.85}]
# the two gate rows joined at the left end (metal 2), as the vcg straps join them
r m2 [expr {-$xg_out-1.0}] [expr {-$CG_E-0.55}] [expr {-$xg_out+0.3}] [expr {$CG_E+0.55}]
lab d m4 $xd [expr {$ye-0.3}]
lab g m2 [expr {-$xg_out-0.5}] 0.0
lab s m3 $xm [expr {-$ye+0.3}]
lab b m1 0.0 [expr {-$CG_E-0.965}]

# ---- extraction: each cell flattened twice (CELL_c, CELL_r; the labels keep their port order,
# d g s b), one capacitance only, one with wire resistance (ext2sim's net list feeds extresist) ----
cd $rout
foreach cell {radlet_sw_rcs radlet_sw_rcg} {
    load $cell
    select top cell
    gds write $cell.gds
    foreach kind {c r} {
        load $cell
        select top cell
        flatten ${cell}_$kind
        load ${cell}_$kind
        select top cell
        extract all
        ext2spice hierarchy off
        ext2spice format ngspice
        ext2spice cthresh 0
        ext2spice subcircuit top on
        if {$kind eq "r"} {
            ext2sim labels on
            ext2sim
            extresist tolerance 1
            extresist all
            ext2spice extresist on
        } else {
            ext2spice extresist off
        }
        ext2spice -o ${cell}_$kind.spice
    }
}
