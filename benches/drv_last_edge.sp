* drv_last_edge: radlet_drv_last alone, driven through a real driver edge, into the switch's gate halves.
* Each input (ina, inb) is driven by a kit inverter of the size of radlet_drv_pre's s3 (pfet 64 um,
* two stacked nfets of 64 um, the lower one's gate at vdd), itself fed by a 40 ps edge at 2.4 GHz
* with 45% on-duty at the gate (55% at the s3 input). Each output (ga, gb) is loaded by a kit
* nfet_01v8 of the switch's half size (W = 1000, L = 0.15, nf = 100; drain held at {vdd} by its own
* source so that its current stays out of the stage) and by the top level's 30 fF wire estimate.
* The stage's supply is {vdd} from a source (this bench judges the stage's edge, not the supply).
* Prints edge_ps: the worst 20-80% edge, rising or falling, at ga and gb over two settled periods.
vsup vdd 0 {vdd}
* s3-sized drivers ahead of each half
vin src 0 pulse(0 {vdd} 0 40p 40p 189p 416.67p)
xpn ia src na 0 sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xpm na vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xpp ia src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xqn ib src nb 0 sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xqm nb vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xqp ib src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xdut ia ib ga gb vdd 0 radlet_drv_last
* switch gate halves, drains at {vdd} from their own source
vdsw dsw 0 {vdd}
xswa dsw ga 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1000 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58
xswb dsw gb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1000 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58
* estimated wire loads between the stage and the switch (top level)
cw_ga ga 0 30f
cw_gb gb 0 30f
* Settled window: periods 4 and 5 (from 1.25 ns); thresholds from the supply's value
.options method=gear
.control
save v(ga) v(gb) v(vdd)
tran 0.5p 2.5n 0 0.5p
let vd = v(vdd)[0]
let v20 = 0.2*vd
let v80 = 0.8*vd
* each edge: its 80% (or 20%) crossing, then the first 20% (or 80%) crossing after it
meas tran ra20 when v(ga)=$&v20 rise=1 td=1.25n
meas tran ra80 when v(ga)=$&v80 rise=1 td=$&ra20
meas tran fa80 when v(ga)=$&v80 fall=1 td=1.25n
meas tran fa20 when v(ga)=$&v20 fall=1 td=$&fa80
meas tran rb20 when v(gb)=$&v20 rise=1 td=1.25n
meas tran rb80 when v(gb)=$&v80 rise=1 td=$&rb20
meas tran fb80 when v(gb)=$&v80 fall=1 td=1.25n
meas tran fb20 when v(gb)=$&v20 fall=1 td=$&fb80
let tra = ra80-ra20
let tfa = fa20-fa80
let trb = rb80-rb20
let tfb = fb20-fb80
let edge_ps = 1e12*max(max(tra,tfa),max(trb,tfb))
let rise_ps = 1e12*tra
let fall_ps = 1e12*tfa
print edge_ps rise_ps fall_ps
.endc
.end
