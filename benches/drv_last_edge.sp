* drv_last_edge: radlet_drv_last alone, driven through a real driver edge, into the drawn switch's gates.
* The inputs are driven as in the top level, each by a kit inverter of the size of the
* radlet_drv_pre stage that drives it: ins by s3s's (pfet 38.4 um, nfet 24 um), ina by s3a's (pfet
* 28 um, nfet 16.5 um), inb by s3b's (pfet 63 um, nfet 36 um), each fed by a 40 ps edge at 2.4 GHz
* with 45% on-duty at the gate (55% at the s3 input). The outputs (gs, ga, gb) are loaded by the drawn switch, radlet_sw as
* extracted from its layout (build/merged/radlet_sw.spice, made by `make extract`), so that the
* gates carry the switch's gate wiring as drawn; its drain is held at {vdd} and its cascode gate at
* 2.4 V, each by its own source, so that their currents stay out of the stage; and by the top
* level's estimated wire loads. The stage's supply is {vdd} from a source (this bench judges the
* stage's edge, not the supply).
* Prints edge_ps: the worst 20-80% edge, rising or falling, at gs, ga and gb over a settled period.
.include ../build/merged/radlet_sw.spice
vsup vdd 0 {vdd}
vin src 0 pulse(0 {vdd} 0 40p 40p 189p 416.67p)
* s3s-sized driver of ins
xsn is src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xsp is src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=38.4 nf=4 ad=5.568 as=8.352 pd=39.56 ps=59.34
* s3a-sized driver of ina
xpn ia src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16.5 nf=2 ad=2.3925 as=4.785 pd=17.08 ps=34.16
xpp ia src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=28 nf=3 ad=5.41333 as=5.41333 pd=38.4933 ps=38.4933
* s3b-sized driver of inb
xqn ib src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xqp ib src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=63 nf=8 ad=9.135 as=11.4187 pd=65.32 ps=81.65
xdut is ia ib gs ga gb vdd 0 radlet_drv_last
* the drawn switch as the load, drain and cascode gate each from its own source
vdsw dsw 0 {vdd}
vcgs vcg 0 2.4
xsw dsw gs ga gb vcg 0 radlet_sw
* estimated wire loads between the stage and the switch (top level)
cw_gs gs 0 18f
cw_ga ga 0 12f
cw_gb gb 0 30f
* Settled window: periods 4 and 5 (from 1.25 ns); thresholds from the supply's value
.options method=gear
.control
save v(gs) v(ga) v(gb) v(vdd)
tran 0.5p 2.5n 0 0.5p
let vd = v(vdd)[0]
let v20 = 0.2*vd
let v80 = 0.8*vd
* each edge: its 80% (or 20%) crossing, then the first 20% (or 80%) crossing after it
meas tran rs20 when v(gs)=$&v20 rise=1 td=1.25n
meas tran rs80 when v(gs)=$&v80 rise=1 td=$&rs20
meas tran fs80 when v(gs)=$&v80 fall=1 td=1.25n
meas tran fs20 when v(gs)=$&v20 fall=1 td=$&fs80
meas tran ra20 when v(ga)=$&v20 rise=1 td=1.25n
meas tran ra80 when v(ga)=$&v80 rise=1 td=$&ra20
meas tran fa80 when v(ga)=$&v80 fall=1 td=1.25n
meas tran fa20 when v(ga)=$&v20 fall=1 td=$&fa80
meas tran rb20 when v(gb)=$&v20 rise=1 td=1.25n
meas tran rb80 when v(gb)=$&v80 rise=1 td=$&rb20
meas tran fb80 when v(gb)=$&v80 fall=1 td=1.25n
meas tran fb20 when v(gb)=$&v20 fall=1 td=$&fb80
let trs = rs80-rs20
let tfs = fs20-fs80
let tra = ra80-ra20
let tfa = fa20-fa80
let trb = rb80-rb20
let tfb = fb20-fb80
let edge_ps = 1e12*max(max(max(trs,tfs),max(tra,tfa)),max(trb,tfb))
let edge_gs_ps = 1e12*max(trs,tfs)
let edge_ga_ps = 1e12*max(tra,tfa)
let edge_gb_ps = 1e12*max(trb,tfb)
print edge_ps edge_gs_ps edge_ga_ps edge_gb_ps
.endc
.end
