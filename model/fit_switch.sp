* fit_switch: radlet_sw alone, for the switch parameters of the Radlet behavioural model.
* Includes fit_cells.spice (the kit header with the corner's vdd, the cells, the top level).
* Three analyses, each on its own instances (one circuit; the instances share only vcg's source):
*  1. On-resistance: 0 to 0.4 A (the Class-E peak) pushed into d by a current source held at
*     1 A/V by the swept source vi; gates at {vdd} from a source. Instance a: ga on, gb at 0;
*     instance b: gb on, ga at 0; instance ab: both on (the high range's stack, for reference).
*     Writes fit_sw_ron.txt: vi (the current in A), v(da), v(db), v(dab), v(gh) (= vdd), v(vcg).
*  2. Gate state: d held at 50 mV, gb at 0, ga = {vdd} * v(gn) with gn swept 0 to 1.
*     Writes fit_sw_gate.txt: gn, v(gsw), i(vdg) (the current into d is -i(vdg)).
*  3. Drain C with the gates at 0: 13 instances, d at 0 to 6 V in 0.5 V steps, each from its own
*     source with a 1 V AC part; C = -Im(i)/(2 pi f) at 2.4 GHz. A one-point .dc writes the DC
*     voltages (fit_sw_cdv.txt), the .ac the currents (fit_sw_cd.txt), both in instance order.
* vcg from an ideal source at {vcg}, which is also the AC ground of the CG's gate.
.include fit_cells.spice
* cascode gate bias, middle of its 2.2 to 2.6 V operating range (the caller rewrites this line)
.param vcg=2.4

vcgs vcg 0 {vcg}
vgh gh 0 {vdd}

* 1. on-resistance: current 1 A/V * v(si) into each d
vi si 0 0
gia 0 da si 0 1
gib 0 db si 0 1
giab 0 dab si 0 1
xswa da gh 0 vcg 0 radlet_sw
xswb db 0 gh vcg 0 radlet_sw
xswab dab gh gh vcg 0 radlet_sw

* 2. gate state at V(d) = 50 mV
vgn gn 0 0
egs gsw 0 gn 0 {vdd}
vdg dg 0 0.05
xswg dg gsw 0 vcg 0 radlet_sw

* 3. drain C, gates off
vc1 c1 0 dc 0 ac 1
vc2 c2 0 dc 0.5 ac 1
vc3 c3 0 dc 1 ac 1
vc4 c4 0 dc 1.5 ac 1
vc5 c5 0 dc 2 ac 1
vc6 c6 0 dc 2.5 ac 1
vc7 c7 0 dc 3 ac 1
vc8 c8 0 dc 3.5 ac 1
vc9 c9 0 dc 4 ac 1
vc10 c10 0 dc 4.5 ac 1
vc11 c11 0 dc 5 ac 1
vc12 c12 0 dc 5.5 ac 1
vc13 c13 0 dc 6 ac 1
xc1 c1 0 0 vcg 0 radlet_sw
xc2 c2 0 0 vcg 0 radlet_sw
xc3 c3 0 0 vcg 0 radlet_sw
xc4 c4 0 0 vcg 0 radlet_sw
xc5 c5 0 0 vcg 0 radlet_sw
xc6 c6 0 0 vcg 0 radlet_sw
xc7 c7 0 0 vcg 0 radlet_sw
xc8 c8 0 0 vcg 0 radlet_sw
xc9 c9 0 0 vcg 0 radlet_sw
xc10 c10 0 0 vcg 0 radlet_sw
xc11 c11 0 0 vcg 0 radlet_sw
xc12 c12 0 0 vcg 0 radlet_sw
xc13 c13 0 0 vcg 0 radlet_sw

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vi 0 0.4 0.01
wrdata fit_sw_ron.txt v(da) v(db) v(dab) v(gh) v(vcg)
dc vgn 0 1 0.025
wrdata fit_sw_gate.txt v(gsw) i(vdg)
dc vi 0 0 1
wrdata fit_sw_cdv.txt v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13)
ac lin 1 2.4g 2.4g
wrdata fit_sw_cd.txt i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vc6) i(vc7) i(vc8) i(vc9) i(vc10) i(vc11) i(vc12) i(vc13)
.endc
.end
