* drive: input L-section, radlet_ibuf, radlet_drv_pre and radlet_drv_last into the switch's gates.
* Fixture: 0 dBm available at 2.4 GHz from a 50 ohm source (open-circuit amplitude 0.6325 V),
* amplitude ramped over 2 ns, held, then stopped at t = 25 ns (a zero crossing, 0.1 ns ramp down);
* lo through 1 kohm; vdd from {vdd} through a 1 nH, 0.1 ohm lead. The gates (gs, ga, gb) are
* loaded by the switch itself, radlet_sw (in the project's configuration its extracted netlist, so
* that the gates carry the drawn switch's wiring), its drain held at {vdd} by its own source so that
* its current stays out of the driver's supply figure, its cascode gate on the bias cell's vcg; and
* by the top level's estimated wire loads. Run 1: lo = 0 (high range); run 2: lo = 1 (low range).
* Edges are judged at all three gates: edge_ps is the worst 20-80% edge of gs, ga and gb; skew_gs_ps
* is the largest offset of gs's edges from ga's at vdd/2 (high range). Low range: only gs switches;
* ga_lo_v and gb_lo_v are the highest ga and gb under drive, duty_lo_pct, gs_lo_max, gs_lo_min and
* edge_gs_lo_ps are gs's on-duty, levels and worst 20-80% edge.
* The top level, for the input coil (radlet_coil, lin); its radlet_pa is not instantiated
.include ../cells/radlet_pa.spice
.param losel=0

* Supply and its lead
vsup vsrc 0 {vdd}
rlead vsrc vl 0.1
llead vl vdd 1n
* Supply decoupling of the IP
xdecap vdd 0 radlet_decap

* RF source: 50 ohm, ramp up 0..2 ns, stop at 25 ns
bsrc src 0 v = 0.6325*min(time/2n,1)*max(0,min(1,(25n-time)/0.1n))*sin(2*3.14159265*2.4e9*time)
rsrc src rfin 50
* lo pin through 1 kohm
vlo lop 0 {losel*vdd}
rlo lop lo 1k

xlin rfin gin radlet_coil l={lin}
xibuf gin bo vdd 0 radlet_ibuf
xpre bo lo ps pa pb ck vdd 0 radlet_drv_pre
* ck loaded by the vcg pump itself (radlet_cgbias), on its own supply source so that drive_mw
* counts the input buffer and the driver chain (ck's own inverter included) and pump_mw the pump
xcgb vcg ck lo vddb 0 radlet_cgbias
vsupb vddb 0 {vdd}
xlast ps pa pb gs ga gb vdd 0 radlet_drv_last
* The switch as the gates' load, drain at {vdd} from its own source
vdsw dsw 0 {vdd}
xsw dsw gs ga gb vcg 0 radlet_sw
* estimated wire loads (as the top level's)
cw_gs gs 0 18f
cw_ga ga 0 12f
cw_gb gb 0 30f

.options method=gear
.control
save v(gs) v(ga) v(gb) v(vsrc) v(xibuf.g) i(vsup) i(vsupb)
tran 1p 55n 0 1p
let vd = v(vsrc)[0]
let v20 = 0.2*vd
let v50 = 0.5*vd
let v80 = 0.8*vd
* Settled window: 15 ns to 20 ns, twelve carrier periods
* Each 20-80% edge measured on one edge: the later crossing is searched from the earlier one;
* two rising and two falling edges at each gate
meas tran r20a when v(ga)=$&v20 rise=1 td=15n
meas tran r80a when v(ga)=$&v80 rise=1 td=$&r20a
meas tran r20b when v(ga)=$&v20 rise=1 td=$&r80a
meas tran r80b when v(ga)=$&v80 rise=1 td=$&r20b
meas tran f80a when v(ga)=$&v80 fall=1 td=15n
meas tran f20a when v(ga)=$&v20 fall=1 td=$&f80a
meas tran f80b when v(ga)=$&v80 fall=1 td=$&f20a
meas tran f20b when v(ga)=$&v20 fall=1 td=$&f80b
meas tran sr20a when v(gs)=$&v20 rise=1 td=15n
meas tran sr80a when v(gs)=$&v80 rise=1 td=$&sr20a
meas tran sr20b when v(gs)=$&v20 rise=1 td=$&sr80a
meas tran sr80b when v(gs)=$&v80 rise=1 td=$&sr20b
meas tran sf80a when v(gs)=$&v80 fall=1 td=15n
meas tran sf20a when v(gs)=$&v20 fall=1 td=$&sf80a
meas tran sf80b when v(gs)=$&v80 fall=1 td=$&sf20a
meas tran sf20b when v(gs)=$&v20 fall=1 td=$&sf80b
meas tran br20a when v(gb)=$&v20 rise=1 td=15n
meas tran br80a when v(gb)=$&v80 rise=1 td=$&br20a
meas tran br20b when v(gb)=$&v20 rise=1 td=$&br80a
meas tran br80b when v(gb)=$&v80 rise=1 td=$&br20b
meas tran bf80a when v(gb)=$&v80 fall=1 td=15n
meas tran bf20a when v(gb)=$&v20 fall=1 td=$&bf80a
meas tran bf80b when v(gb)=$&v80 fall=1 td=$&bf20a
meas tran bf20b when v(gb)=$&v20 fall=1 td=$&bf80b
let edge_ga = max(max(r80a - r20a, r80b - r20b), max(f20a - f80a, f20b - f80b))
let edge_gs = max(max(sr80a - sr20a, sr80b - sr20b), max(sf20a - sf80a, sf20b - sf80b))
let edge_gb = max(max(br80a - br20a, br80b - br20b), max(bf20a - bf80a, bf20b - bf80b))
let edge_ps = 1e12*max(edge_gs, max(edge_ga, edge_gb))
let edge_gs_ps = 1e12*edge_gs
let edge_ga_ps = 1e12*edge_ga
let edge_gb_ps = 1e12*edge_gb
let hi = v(ga) gt v50
meas tran hiavg avg hi from=15n to=20n
let duty_pct = 100*hiavg
meas tran iavg avg i(vsup) from=15n to=20n
let drive_mw = -1000*vd*iavg
meas tran ipump avg i(vsupb) from=15n to=20n
let pump_mw = -1000*vd*ipump
meas tran gmax max v(xibuf.g) from=15n to=20n
meas tran gmin min v(xibuf.g) from=15n to=20n
let gswing_v = (gmax-gmin)/2
meas tran gbmax_hi max v(gb) from=15n to=20n
meas tran gsa max v(gs) from=30n to=55n
meas tran gaa max v(ga) from=30n to=55n
meas tran gba max v(gb) from=30n to=55n
let gate_after_v = max(gsa,max(gaa,gba))
meas tran idle_hi avg i(vsup) from=50n to=55n
let idle_ma = -1000*idle_hi
* gs's edges against ga's at vdd/2 (the segment's path against the rest of half a): worst of two
* rising and two falling edges
meas tran sk_ra when v(ga)=$&v50 rise=1 td=15n
meas tran sk_rs when v(gs)=$&v50 rise=1 td=15n
meas tran sk_fa when v(ga)=$&v50 fall=1 td=15n
meas tran sk_fs when v(gs)=$&v50 fall=1 td=15n
meas tran sk_ra2 when v(ga)=$&v50 rise=2 td=15n
meas tran sk_rs2 when v(gs)=$&v50 rise=2 td=15n
meas tran sk_fa2 when v(ga)=$&v50 fall=2 td=15n
meas tran sk_fs2 when v(gs)=$&v50 fall=2 td=15n
let skew_gs_ps = 1e12*max(max(abs(sk_rs-sk_ra),abs(sk_fs-sk_fa)),max(abs(sk_rs2-sk_ra2),abs(sk_fs2-sk_fa2)))
print edge_ps edge_gs_ps edge_ga_ps edge_gb_ps skew_gs_ps duty_pct drive_mw pump_mw gswing_v gate_after_v idle_ma
alterparam losel=1
reset
tran 1p 55n 0 1p
let vd = v(vsrc)[0]
meas tran iavg_lo avg i(vsup) from=15n to=20n
let drive_lo_mw = -1000*vd*iavg_lo
meas tran gb_lo_v max v(gb) from=2n to=25n
meas tran ga_lo_v max v(ga) from=2n to=25n
* The segment's gate, the one gate that switches in the low range: its on-duty, its swing (it must
* still reach both rails) and its worst 20-80% edge over two rising and two falling edges
let vd50 = 0.5*v(vsrc)[0]
let vd20 = 0.2*v(vsrc)[0]
let vd80 = 0.8*v(vsrc)[0]
let hilo = v(gs) gt vd50
meas tran hiavg_lo avg hilo from=15n to=20n
let duty_lo_pct = 100*hiavg_lo
meas tran gs_lo_max max v(gs) from=15n to=20n
meas tran gs_lo_min min v(gs) from=15n to=20n
meas tran lr20a when v(gs)=$&vd20 rise=1 td=15n
meas tran lr80a when v(gs)=$&vd80 rise=1 td=$&lr20a
meas tran lr20b when v(gs)=$&vd20 rise=1 td=$&lr80a
meas tran lr80b when v(gs)=$&vd80 rise=1 td=$&lr20b
meas tran lf80a when v(gs)=$&vd80 fall=1 td=15n
meas tran lf20a when v(gs)=$&vd20 fall=1 td=$&lf80a
meas tran lf80b when v(gs)=$&vd80 fall=1 td=$&lf20a
meas tran lf20b when v(gs)=$&vd20 fall=1 td=$&lf80b
let edge_gs_lo_ps = 1e12*max(max(lr80a - lr20a, lr80b - lr20b), max(lf20a - lf80a, lf20b - lf80b))
meas tran gslo max v(gs) from=30n to=55n
meas tran galo max v(ga) from=30n to=55n
meas tran gblo max v(gb) from=30n to=55n
let gate_after_lo_v = max(gslo,max(galo,gblo))
print drive_lo_mw gb_lo_v ga_lo_v gs_lo_max gs_lo_min edge_gs_lo_ps gate_after_lo_v duty_lo_pct
.endc
.end
