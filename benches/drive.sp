* drive: input L-section, radlet_ibuf, radlet_drv_pre and radlet_drv_last into the switch's gates.
* Fixture: 0 dBm available at 2.4 GHz from a 50 ohm source (open-circuit amplitude 0.6325 V),
* amplitude ramped over 2 ns, held, then stopped at t = 25 ns (a zero crossing, 0.1 ns ramp down);
* lo through 1 kohm; vdd from {vdd} through a 1 nH, 0.1 ohm lead. Each gate (ga, gb) is loaded by
* a kit nfet_01v8 of the switch's half size (W = 1000, L = 0.15, nf = 100), drain held at {vdd} by
* its own source so its current stays out of the driver's supply figure, and by the top level's
* 30 fF estimated wire load. Run 1: lo = 0 (high range); run 2: lo = 1 (low range).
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
xpre bo lo pa pb ck vdd 0 radlet_drv_pre
* ck loaded by the vcg pump itself (radlet_cgbias), on its own supply source so that drive_mw
* counts the input buffer and the driver chain (ck's own inverter included) and pump_mw the pump
xcgb vcg ck vddb 0 radlet_cgbias
vsupb vddb 0 {vdd}
xlast pa pb ga gb vdd 0 radlet_drv_last
* Switch gate loads: one half each, drain at {vdd} from its own source
vdsw dsw 0 {vdd}
xswa dsw ga 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1000 nf=100 ad=145 as=147.9 pd=1029 ps=1050
xswb dsw gb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1000 nf=100 ad=145 as=147.9 pd=1029 ps=1050
* estimated wire load
cw_ga ga 0 30f
* estimated wire load
cw_gb gb 0 30f

.options method=gear
.control
save v(ga) v(gb) v(vsrc) v(xibuf.g) i(vsup) i(vsupb)
tran 1p 55n 0 1p
let vd = v(vsrc)[0]
let v20 = 0.2*vd
let v50 = 0.5*vd
let v80 = 0.8*vd
* Settled window: 15 ns to 20 ns, twelve carrier periods
* Each 20-80% edge measured on one edge: the later crossing is searched from the earlier one
meas tran r20a when v(ga)=$&v20 rise=1 td=15n
meas tran r80a when v(ga)=$&v80 rise=1 td=$&r20a
meas tran r20b when v(ga)=$&v20 rise=1 td=$&r80a
meas tran r80b when v(ga)=$&v80 rise=1 td=$&r20b
meas tran f80a when v(ga)=$&v80 fall=1 td=15n
meas tran f20a when v(ga)=$&v20 fall=1 td=$&f80a
meas tran f80b when v(ga)=$&v80 fall=1 td=$&f20a
meas tran f20b when v(ga)=$&v20 fall=1 td=$&f80b
let tr1 = r80a - r20a
let tr2 = r80b - r20b
let tf1 = f20a - f80a
let tf2 = f20b - f80b
let edge_ps = 1e12*max(max(tr1,tr2),max(tf1,tf2))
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
meas tran gaa max v(ga) from=30n to=55n
meas tran gba max v(gb) from=30n to=55n
let gate_after_v = max(gaa,gba)
meas tran idle_hi avg i(vsup) from=50n to=55n
let idle_ma = -1000*idle_hi
print edge_ps duty_pct drive_mw pump_mw gswing_v gate_after_v idle_ma
alterparam losel=1
reset
tran 1p 55n 0 1p
let vd = v(vsrc)[0]
meas tran iavg_lo avg i(vsup) from=15n to=20n
let drive_lo_mw = -1000*vd*iavg_lo
meas tran gb_lo_v max v(gb) from=2n to=25n
let vd50 = 0.5*v(vsrc)[0]
let hilo = v(ga) gt vd50
meas tran hiavg_lo avg hilo from=15n to=20n
let duty_lo_pct = 100*hiavg_lo
meas tran galo max v(ga) from=30n to=55n
meas tran gblo max v(gb) from=30n to=55n
let gate_after_lo_v = max(galo,gblo)
print drive_lo_mw gb_lo_v gate_after_lo_v duty_lo_pct
.endc
.end
