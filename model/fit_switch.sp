* fit_switch: radlet_sw alone, for the switch parameters of the Radlet behavioural model.
* Includes fit_cells.spice (the kit header with the corner's vdd, the cells, the top level).
* Two modes, by losel (the caller rewrites its line): losel = 0 for the high range's set, where
* half a is the segment and the rest driven together (gs and ga) and half b is gb; losel = 1 for
* the low range's, where only the segment (gs) is driven and ga and gb rest at 0, at the low
* range's vcg. Three analyses, each on its own instances (one circuit; the instances share only
* vcg's source):
*  1. On-resistance: a current pushed into d by a source of {iscale} A/V held by the swept source
*     vi (0 to 1 V): 0 to 0.4 A (the Class-E peak) in the high range's mode, 0 to 0.1 A in the low
*     range's, where the cascode's own limit at a low vcg is 0.15 to 0.21 A (tt, vcg 1.45 to
*     1.69 V) and the chords are taken at a quarter of the high range's currents. Gates at {vdd} from a source.
*     losel = 0: instance a: half a (gs and ga) on, gb at 0; instance b: gb on, gs and ga at 0;
*     instance ab: all three on (the high range's stack). losel = 1: instance a: gs alone; b: ga
*     alone (the rest of half a); ab: gs and ga (so that the common-gate device's share can be
*     split off as in the high range). Writes fit_sw_ron.txt: vi, v(da), v(db), v(dab), v(gh)
*     (= vdd), v(vcg), v(im) (the current into each d, A).
*  2. Gate state: d held at 50 mV, ga = {vdd} * v(gn) with gn swept 0 to 1 on the driven gates
*     (gs and ga at losel = 0, gs alone at losel = 1), the others at 0; and the saturated current
*     of the same instance with d held at 2 V (above mid's ceiling, as while the drain rises at
*     turn-off, and in the low range's saturated common-gate device). Writes fit_sw_gate.txt: gn,
*     v(gsw), i(vdg), i(vds) (the currents into d are -i(vdg), -i(vds)).
*  3. Drain C with the gates at 0: 33 instances, d at 0 to 2.4 V every 0.1 V (where the CG turns
*     off and C steps down) and 2.5 to 6 V every 0.5 V, each from its own source with a 1 V AC
*     part; C = -Im(i)/(2 pi f) at 2.4 GHz. A one-point .dc writes the DC voltages
*     (fit_sw_cdv.txt), the .ac the currents (fit_sw_cd.txt), both in instance order.
* vcg from an ideal source at {vcg}, which is also the AC ground of the CG's gate.
.include fit_cells.spice
* cascode gate bias, middle of its 2.2 to 2.6 V operating range (the caller rewrites this line)
.param vcg=2.4
* range of the parameter set: 0 high range, 1 low range (the caller rewrites this line)
.param losel=0
* current into d per volt of vi: 0.4 A at the end of the sweep in the high range, 0.1 A in the low
.param iscale={0.4 - 0.3*losel}

vcgs vcg 0 {vcg}
vgh gh 0 {vdd}
* the gates that a mode drives: gha (ga of instance a, ab) in the high range only; ghb (gb of
* instance b, ab) in the high range only; ghr (ga of instance b) in the low range only
vgha gha 0 {vdd*(1-losel)}
vghb ghb 0 {vdd*(1-losel)}
vghr ghr 0 {vdd*losel}

* 1. on-resistance: current {iscale} A/V * v(si) into each d
vi si 0 0
gia 0 da si 0 {iscale}
gib 0 db si 0 {iscale}
giab 0 dab si 0 {iscale}
* the current itself, as a column of the table
bim im 0 v = {iscale}*v(si)
xswa da gh gha 0 vcg 0 radlet_sw
xswb db 0 ghr ghb vcg 0 radlet_sw
xswab dab gh gh ghb vcg 0 radlet_sw

* 2. gate state at V(d) = 50 mV: gs swept, ga with it in the high range only
vgn gn 0 0
egs gsw 0 gn 0 {vdd}
ega gswa 0 gn 0 {vdd*(1-losel)}
vdg dg 0 0.05
xswg dg gsw gswa 0 vcg 0 radlet_sw
* and saturated, d at 2 V
vds dsat 0 2
xsws dsat gsw gswa 0 vcg 0 radlet_sw

* 3. drain C, gates off: 0 to 2.4 V every 0.1 V (the cascode's step), 2.5 to 6 V every 0.5 V
vc1 c1 0 dc 0 ac 1
vc2 c2 0 dc 0.1 ac 1
vc3 c3 0 dc 0.2 ac 1
vc4 c4 0 dc 0.3 ac 1
vc5 c5 0 dc 0.4 ac 1
vc6 c6 0 dc 0.5 ac 1
vc7 c7 0 dc 0.6 ac 1
vc8 c8 0 dc 0.7 ac 1
vc9 c9 0 dc 0.8 ac 1
vc10 c10 0 dc 0.9 ac 1
vc11 c11 0 dc 1 ac 1
vc12 c12 0 dc 1.1 ac 1
vc13 c13 0 dc 1.2 ac 1
vc14 c14 0 dc 1.3 ac 1
vc15 c15 0 dc 1.4 ac 1
vc16 c16 0 dc 1.5 ac 1
vc17 c17 0 dc 1.6 ac 1
vc18 c18 0 dc 1.7 ac 1
vc19 c19 0 dc 1.8 ac 1
vc20 c20 0 dc 1.9 ac 1
vc21 c21 0 dc 2 ac 1
vc22 c22 0 dc 2.1 ac 1
vc23 c23 0 dc 2.2 ac 1
vc24 c24 0 dc 2.3 ac 1
vc25 c25 0 dc 2.4 ac 1
vc26 c26 0 dc 2.5 ac 1
vc27 c27 0 dc 3 ac 1
vc28 c28 0 dc 3.5 ac 1
vc29 c29 0 dc 4 ac 1
vc30 c30 0 dc 4.5 ac 1
vc31 c31 0 dc 5 ac 1
vc32 c32 0 dc 5.5 ac 1
vc33 c33 0 dc 6 ac 1
xc1 c1 0 0 0 vcg 0 radlet_sw
xc2 c2 0 0 0 vcg 0 radlet_sw
xc3 c3 0 0 0 vcg 0 radlet_sw
xc4 c4 0 0 0 vcg 0 radlet_sw
xc5 c5 0 0 0 vcg 0 radlet_sw
xc6 c6 0 0 0 vcg 0 radlet_sw
xc7 c7 0 0 0 vcg 0 radlet_sw
xc8 c8 0 0 0 vcg 0 radlet_sw
xc9 c9 0 0 0 vcg 0 radlet_sw
xc10 c10 0 0 0 vcg 0 radlet_sw
xc11 c11 0 0 0 vcg 0 radlet_sw
xc12 c12 0 0 0 vcg 0 radlet_sw
xc13 c13 0 0 0 vcg 0 radlet_sw
xc14 c14 0 0 0 vcg 0 radlet_sw
xc15 c15 0 0 0 vcg 0 radlet_sw
xc16 c16 0 0 0 vcg 0 radlet_sw
xc17 c17 0 0 0 vcg 0 radlet_sw
xc18 c18 0 0 0 vcg 0 radlet_sw
xc19 c19 0 0 0 vcg 0 radlet_sw
xc20 c20 0 0 0 vcg 0 radlet_sw
xc21 c21 0 0 0 vcg 0 radlet_sw
xc22 c22 0 0 0 vcg 0 radlet_sw
xc23 c23 0 0 0 vcg 0 radlet_sw
xc24 c24 0 0 0 vcg 0 radlet_sw
xc25 c25 0 0 0 vcg 0 radlet_sw
xc26 c26 0 0 0 vcg 0 radlet_sw
xc27 c27 0 0 0 vcg 0 radlet_sw
xc28 c28 0 0 0 vcg 0 radlet_sw
xc29 c29 0 0 0 vcg 0 radlet_sw
xc30 c30 0 0 0 vcg 0 radlet_sw
xc31 c31 0 0 0 vcg 0 radlet_sw
xc32 c32 0 0 0 vcg 0 radlet_sw
xc33 c33 0 0 0 vcg 0 radlet_sw

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vi 0 1 0.025
wrdata fit_sw_ron.txt v(da) v(db) v(dab) v(gh) v(vcg) v(im)
dc vgn 0 1 0.025
wrdata fit_sw_gate.txt v(gsw) i(vdg) i(vds)
dc vi 0 0 1
wrdata fit_sw_cdv.txt v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16) v(c17) v(c18) v(c19) v(c20) v(c21) v(c22) v(c23) v(c24) v(c25) v(c26) v(c27) v(c28) v(c29) v(c30) v(c31) v(c32) v(c33)
ac lin 1 2.4g 2.4g
wrdata fit_sw_cd.txt i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vc6) i(vc7) i(vc8) i(vc9) i(vc10) i(vc11) i(vc12) i(vc13) i(vc14) i(vc15) i(vc16) i(vc17) i(vc18) i(vc19) i(vc20) i(vc21) i(vc22) i(vc23) i(vc24) i(vc25) i(vc26) i(vc27) i(vc28) i(vc29) i(vc30) i(vc31) i(vc32) i(vc33)
.endc
.end
