* Radlet pa bench: the whole PA in the high range (lo = 0), 0 dBm at 2.4 GHz, run to settled.
* Figures (printed by the post script radlet/measure.py from pa.txt): pout_dbm, pae_pct,
* psupply_mw, s11_db, vdd_ripple_mv; from .meas lines: vcg_v and vcg_ripple_v, the cascode gate
* bias and its peak-to-peak ripple over the last 4 ns; vcg_early_v, its lowest value from 20 ns on.
* Loss figures (radlet/measure.py): the power each part takes over the settled window, from the
* coils' branch currents, the C_sh MIM's current (i_csh) and the labelled nodes d, x, mid, gin; ga
* gives the CS's turn-on, where d and mid are read (vd_turnon_v, vmid_turnon_v).
.include ../cells/radlet_pa.spice

.param f0 = 2.4e9
* 0 dBm available from 50 ohm: open-circuit amplitude sqrt(8 * 50 * 1 mW) = 0.632 V
.param vs_amp = 0.6325
* Source: amplitude ramped over 2 ns, then held
bsrc src 0 v = {vs_amp} * min(time / 2e-9, 1) * sin(2 * pi * {f0} * time)
rsrc src rfin 50
xdut rfin rfout lo vddi 0 radlet_pa
* Range pin low (high range) through 1 kohm
vlo lo_d 0 0
rlo lo_d lo 1k
* Supply from {vdd} through a 1 nH, 0.1 ohm lead
vsup vs 0 {vdd}
rlead vs vl 0.1
llead vl vddi 1n
* 50 ohm load, with a 0 V ammeter
vload rfout rfo 0
rload rfo 0 50

.meas tran vcg_v avg v(xdut.vcg) from = 76n to = 80n
.meas tran vcg_ripple_v pp v(xdut.vcg) from = 76n to = 80n
* vcg_early_v: lowest cascode gate bias from 20 ns after the drive starts to the end of the run
.meas tran vcg_early_v min v(xdut.vcg) from = 20n to = 80n

.control
set wr_singlescale
set wr_vecnames
option numdgt = 8
save v(rfout) i(vload) v(vs) i(vsup) v(src) v(rfin) v(vddi) v(xdut.vcg)
* Loss and turn-on figures: coil currents, C_sh's current, labelled nodes
save v(xdut.d) v(xdut.x) v(xdut.xsw.mid) v(xdut.gin) v(xdut.ga) i(l.xdut.xlfeed.lcoil) i(l.xdut.xls.lcoil) i(l.xdut.xlin.lcoil) @c.xdut.xsc.xcs1.c1[i]
tran 1p 80n 0 2p
let i_csh = @c.xdut.xsc.xcs1.c1[i]
wrdata pa.txt v(rfout) i(vload) v(vs) i(vsup) v(src) v(rfin) v(vddi) v(xdut.d) v(xdut.x) v(xdut.xsw.mid) v(xdut.gin) v(xdut.ga) i(l.xdut.xlfeed.lcoil) i(l.xdut.xls.lcoil) i(l.xdut.xlin.lcoil) i_csh
.endc
.end
