* Radlet pa bench: the whole PA in the high range (lo = 0), 0 dBm at 2.4 GHz, run to settled.
* Figures (printed by the post script radlet/measure.py from pa.txt): pout_dbm, pae_pct,
* psupply_mw, s11_db, vdd_ripple_mv; from .meas lines: vcg_v and vcg_ripple_v, the cascode gate
* bias and its peak-to-peak ripple over the last 4 ns.
* The PA's leaf cells and wire loads are this deck's own instances (radlet_pa_body.spice, the body
* of radlet_pa), on nodes named as radlet_pa's ports and inner nets (vdd, d, x, gin, ga, vcg), so
* that .probe p(x...) gives each cell's power at all its ports; every other bench instantiates
* radlet_pa as xdut.
* Loss figures (radlet/measure.py): the power each part takes over the settled window: each leaf
* cell's probed power (p_*), the switch's drain current (i_swd) with mid for its CS/CG split, the
* coils' branch currents and the nodes d, x, gin; ga gives the CS's turn-on, where d and mid are
* read (vd_turnon_v, vmid_turnon_v).
.include ../cells/radlet_pa.spice

.param f0 = 2.4e9
* 0 dBm available from 50 ohm: open-circuit amplitude sqrt(8 * 50 * 1 mW) = 0.632 V
.param vs_amp = 0.6325
* Source: amplitude ramped over 2 ns, then held
bsrc src 0 v = {vs_amp} * min(time / 2e-9, 1) * sin(2 * pi * {f0} * time)
rsrc src rfin 50
* The PA, flat: its leaf cells, coils and wire loads; its vss is ground through a 0 V source
.include ../cells/radlet_pa_body.spice
vgnd vss 0 0
* Range pin low (high range) through 1 kohm
vlo lo_d 0 0
rlo lo_d lo 1k
* Supply from {vdd} through a 1 nH, 0.1 ohm lead
vsup vs 0 {vdd}
rlead vs vl 0.1
llead vl vdd 1n
* 50 ohm load, with a 0 V ammeter
vload rfout rfo 0
rload rfo 0 50

.meas tran vcg_v avg v(vcg) from = 76n to = 80n
.meas tran vcg_ripple_v pp v(vcg) from = 76n to = 80n

* Each leaf cell's power at all its ports (vector xNAME:power), and the switch's drain current
.probe p(xibuf) p(xpre) p(xlast) p(xsw) p(xcgb) p(xsc) p(xbank) p(xdecap)
.probe i(xsw,1)

.control
set wr_singlescale
set wr_vecnames
option numdgt = 8
save v(rfout) i(vload) v(vs) i(vsup) v(src) v(rfin) v(vdd) v(vcg)
* Loss and turn-on figures: cell powers, the switch's drain current, coil currents, nodes
save xibuf:power xpre:power xlast:power xsw:power xcgb:power xsc:power xbank:power xdecap:power
save xsw:d#branch
save v(d) v(x) v(xsw.mid) v(gin) v(ga) i(l.xlfeed.lcoil) i(l.xls.lcoil) i(l.xlin.lcoil)
tran 1p 80n 0 2p
let p_ibuf = xibuf:power
let p_pre = xpre:power
let p_last = xlast:power
let p_sw = xsw:power
let p_cgb = xcgb:power
let p_sc = xsc:power
let p_bank = xbank:power
let p_decap = xdecap:power
let i_swd = xsw:d#branch
wrdata pa.txt v(rfout) i(vload) v(vs) i(vsup) v(src) v(rfin) v(vdd) v(d) v(x) v(xsw.mid) v(gin) v(ga) i(l.xlfeed.lcoil) i(l.xls.lcoil) i(l.xlin.lcoil) p_ibuf p_pre p_last p_sw p_cgb p_sc p_bank p_decap i_swd
.endc
.end
