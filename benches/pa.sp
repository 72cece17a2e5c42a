* Radlet pa bench: the whole PA in the high range (lo = 0), 0 dBm at 2.4 GHz, run to settled.
* Figures (printed by the post script radlet/measure.py from pa.txt): pout_dbm, pae_pct,
* psupply_mw, s11_db, vdd_ripple_mv; from .meas lines: vcg_v and vcg_ripple_v, the cascode gate
* bias and its peak-to-peak ripple over the last 4 ns; vcg_early_v, its lowest value from 20 ns on.
* The PA's leaf cells and wire loads are this deck's own instances (radlet_pa_body.spice, the body
* of radlet_pa), on nodes named as radlet_pa's ports and inner nets (vdd, d, x, gin, ga, vcg), so
* that .probe reaches each cell's ports; every other bench instantiates radlet_pa as xdut.
* Loss figures (radlet/measure.py): the power each part takes over the settled window: each leaf
* cell's power at all its ports (p_*, from its probed port currents and the port nodes), the
* switch's drain current (i_swd) with mid for its CS/CG split, the coils' branch currents and the
* nodes d, x, gin; ga gives the CS's turn-on, where d and mid are read (vd_turnon_v,
* vmid_turnon_v).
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
* vcg_early_v: lowest cascode gate bias from 20 ns after the drive starts to the end of the run
.meas tran vcg_early_v min v(vcg) from = 20n to = 80n

* Each leaf cell's port currents (0 V sources on all its ports: vectors xNAME:PORT#branch, the
* current into the cell at PORT). ngspice's .probe p(x...) was not used: its power node stopped
* the run at ff_hot ("Timestep too small; initial timepoint: trouble with node xibuf:power").
.probe i(xibuf) i(xpre) i(xlast) i(xsw) i(xcgb) i(xsc) i(xbank) i(xdecap)

.control
set wr_singlescale
set wr_vecnames
option numdgt = 8
save v(rfout) i(vload) v(vs) i(vsup) v(src) v(rfin) v(vdd) v(vcg)
* Loss and turn-on figures: the cells' port currents (vss ports left out: vss is ground), the
* nodes at their ports, coil currents
save xibuf:in#branch xibuf:out#branch xibuf:vdd#branch
save xpre:in#branch xpre:lo#branch xpre:outa#branch xpre:outb#branch xpre:ck#branch xpre:vdd#branch
save xlast:ina#branch xlast:inb#branch xlast:ga#branch xlast:gb#branch xlast:vdd#branch
save xsw:d#branch xsw:ga#branch xsw:gb#branch xsw:vcg#branch
save xcgb:vcg#branch xcgb:ck#branch xcgb:vdd#branch
save xsc:d#branch xsc:x#branch
save xbank:rfout#branch xbank:lo#branch xbank:vdd#branch
save xdecap#branch
save v(d) v(x) v(xsw.mid) v(gin) v(bo) v(pa) v(pb) v(ck) v(ga) v(gb) v(lo)
save i(l.xlfeed.lcoil) i(l.xls.lcoil) i(l.xlin.lcoil)
tran 1p 80n 0 2p
* Each cell's power at all its ports: the sum of port voltage times the current into the port
let p_ibuf = v(gin) * xibuf:in#branch + v(bo) * xibuf:out#branch + v(vdd) * xibuf:vdd#branch
let p_pre = v(bo) * xpre:in#branch + v(lo) * xpre:lo#branch + v(pa) * xpre:outa#branch + v(pb) * xpre:outb#branch + v(ck) * xpre:ck#branch + v(vdd) * xpre:vdd#branch
let p_last = v(pa) * xlast:ina#branch + v(pb) * xlast:inb#branch + v(ga) * xlast:ga#branch + v(gb) * xlast:gb#branch + v(vdd) * xlast:vdd#branch
let p_sw = v(d) * xsw:d#branch + v(ga) * xsw:ga#branch + v(gb) * xsw:gb#branch + v(vcg) * xsw:vcg#branch
let p_cgb = v(vcg) * xcgb:vcg#branch + v(ck) * xcgb:ck#branch + v(vdd) * xcgb:vdd#branch
let p_sc = v(d) * xsc:d#branch + v(x) * xsc:x#branch
let p_bank = v(rfout) * xbank:rfout#branch + v(lo) * xbank:lo#branch + v(vdd) * xbank:vdd#branch
let p_decap = v(vdd) * xdecap#branch
let i_swd = xsw:d#branch
wrdata pa.txt v(rfout) i(vload) v(vs) i(vsup) v(src) v(rfin) v(vdd) v(d) v(x) v(xsw.mid) v(gin) v(ga) i(l.xlfeed.lcoil) i(l.xls.lcoil) i(l.xlin.lcoil) p_ibuf p_pre p_last p_sw p_cgb p_sc p_bank p_decap i_swd
.endc
.end
