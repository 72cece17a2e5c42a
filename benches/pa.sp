* Radlet pa bench: the whole PA in the high range (lo = 0), 0 dBm at 2.4 GHz, run to settled.
* Figures (printed by the post script radlet/measure.py from pa.txt): pout_dbm, pae_pct,
* psupply_mw, s11_db, vdd_ripple_mv; from .meas lines: vcg_v and vcg_ripple_v, the cascode gate
* bias and its peak-to-peak ripple over the last 4 ns; vcg_early_v, its lowest value from 20 ns on.
* Loss figures (radlet/measure.py): the power each part takes over the settled window, from the
* coils' branch currents, the C_sh MIM's current (i_csh) and the labelled nodes d, x, mid, gin; ga
* gives the CS's turn-on, where d and mid are read (vd_turnon_v, vmid_turnon_v).
* Split of the power on vdd (loss_ibuf_mw, loss_drv_pre_mw, loss_bias_mw, loss_vdd_rest_mw, and
* the drivers and drv_last as remainders): i_vdd_ibuf, i_vdd_pre, i_vdd_bias and i_vdd_rest are the
* currents that the input buffer, radlet_drv_pre, radlet_cgbias and the bank take from vdd, each
* read at the cell's vdd port as the current of the top level's wire resistor that feeds it
* (rv_*), so that the bench runs on the schematics and on the extracted cells alike.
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
* vcg: its .meas lines, and written to pa.txt for the datasheet's waveform curve (tools/curves.py)
save v(rfout) i(vload) v(vs) i(vsup) v(src) v(rfin) v(vddi) v(xdut.vcg)
* Loss and turn-on figures: coil currents, C_sh's current, labelled nodes
save v(xdut.d) v(xdut.x) v(xdut.xsw.mid) v(xdut.gin) v(xdut.ga) i(l.xdut.xlfeed.lcoil) i(l.xdut.xls.lcoil) i(l.xdut.xlin.lcoil) @c.xdut.xsc.xcs1.c1[i]
* each block's supply current, at its vdd port (the top level's feed resistors)
save @r.xdut.rv_ibuf[i] @r.xdut.rv_pre[i] @r.xdut.rv_bias[i] @r.xdut.rv_bank[i]
tran 1p 80n 0 2p
let i_csh = @c.xdut.xsc.xcs1.c1[i]
let i_vdd_ibuf = @r.xdut.rv_ibuf[i]
let i_vdd_pre = @r.xdut.rv_pre[i]
let i_vdd_bias = @r.xdut.rv_bias[i]
let i_vdd_rest = @r.xdut.rv_bank[i]
wrdata pa.txt v(rfout) i(vload) v(vs) i(vsup) v(src) v(rfin) v(vddi) v(xdut.vcg) v(xdut.d) v(xdut.x) v(xdut.xsw.mid) v(xdut.gin) v(xdut.ga) i(l.xdut.xlfeed.lcoil) i(l.xdut.xls.lcoil) i(l.xdut.xlin.lcoil) i_csh i_vdd_ibuf i_vdd_pre i_vdd_bias i_vdd_rest
.endc
.end
