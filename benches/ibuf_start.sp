* ibuf_start: start-up of radlet_ibuf's self-bias. The supply ramps from 0 to {vdd} in 10 ns
* (1 ns to 11 ns) through a 1 nH, 0.1 ohm lead, with no drive: rfin is held at 0 V by the 50 ohm
* source through the input coil. The buffer is loaded by radlet_drv_pre, which is loaded by
* radlet_drv_last and the switch's two gate halves (kit nfet_01v8 W = 1000, L = 0.15, drain at
* {vdd} by its own source) with their 30 fF wire loads; lo is 0 through 1 kohm.
* settle_ns: time after the IP's vdd first reaches 90% of {vdd} until the buffer's gate and output
* both stay within 2% of {vdd} of their values at the end of the run (120 ns).
* Also printed: the switch gates and the supply current at the end of the run (idle, no drive).
* The top level, for the input coil (radlet_coil, lin); its radlet_pa is not instantiated
.include ../cells/radlet_pa.spice

vsup vsrc 0 pwl(0 0 1n 0 11n {vdd})
rlead vsrc vl 0.1
llead vl vdd 1n
* Supply decoupling of the IP
xdecap vdd 0 radlet_decap

* No drive: the 50 ohm source at 0 V
vsrc_rf src 0 0
rsrc src rfin 50
vlo lop 0 0
rlo lop lo 1k

xlin rfin gin radlet_coil l={lin}
xibuf gin bo vdd 0 radlet_ibuf
xpre bo lo ps pa pb ck vdd 0 radlet_drv_pre
* ck loaded by the vcg pump (radlet_cgbias)
xcgb vcg ck lo vdd 0 radlet_cgbias
xlast ps pa pb gs ga gb vdd 0 radlet_drv_last
vdsw dsw 0 {vdd}
xsws dsw gs 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=600 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98
xswa dsw ga 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
xswb dsw gb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1000 nf=100 ad=145 as=147.9 pd=1029 ps=1050
* estimated wire load
cw_gs gs 0 18f
* estimated wire load
cw_ga ga 0 12f
* estimated wire load
cw_gb gb 0 30f

.control
save v(vdd) v(vsrc) v(xibuf.g) v(bo) v(gs) v(ga) v(gb) i(vsup)
tran 10p 120n 0 20p uic
let vd = vecmax(v(vsrc))
let v90 = 0.9*vd
meas tran t90 when v(vdd)=$&v90 rise=1
meas tran gfin find v(xibuf.g) at=120n
meas tran ofin find v(bo) at=120n
let band = 0.02*vd
let outg = abs(v(xibuf.g) - gfin) gt band
let outo = abs(v(bo) - ofin) gt band
let outany = (outg + outo) gt 0
let tlast = vecmax(time * outany)
let settle_ns = 1e9*max(tlast - t90, 0)
meas tran gate_v max v(ga) from=110n to=120n
meas tran gbmax max v(gb) from=110n to=120n
meas tran gsmax max v(gs) from=110n to=120n
meas tran iend avg i(vsup) from=110n to=120n
let idle_ma = -1000*iend
let gate_v = max(gate_v, max(gbmax, gsmax))
let bias_v = gfin
print settle_ns gate_v idle_ma bias_v
.endc
.end
