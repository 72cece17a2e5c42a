* Radlet pa bench: the whole PA in the high range (lo = 0), 0 dBm at 2.4 GHz, run to settled.
* Figures (printed by the post script radlet/measure.py from pa.txt): pout_dbm, pae_pct,
* psupply_mw, s11_db, vdd_ripple_mv; from .meas lines: vcg_v and vcg_ripple_v, the cascode gate
* bias and its peak-to-peak ripple over the last 4 ns; vcg_early_v, its lowest value from 20 ns on.
* Loss figures (radlet/measure.py): the power each part takes over the settled window, from the
* coils' branch currents, the C_sh MIM's current (i_csh) and the labelled nodes d, x, mid, gin; ga
* gives the CS's turn-on, where d and mid are read (vd_turnon_v, vmid_turnon_v).
* Split of the power on vdd (loss_ibuf_mw, loss_drv_pre_mw, loss_bias_mw, loss_vdd_rest_mw, and
* the drivers and drv_last as remainders): i_vdd_ibuf, i_vdd_pre, i_vdd_bias, i_vdd_rest are the
* currents that the input buffer, radlet_drv_pre, radlet_cgbias, and the decap with the bank take
* from vdd, summed over each one's elements on vdd: resistor and MIM currents, and each MOS
* device's conduction current. ngspice-45 gives a BSIM4 device's [id] with its sign lost when the
* device conducts in reverse (a pfet whose drain is above vdd), so each is |[id]| times the sign of
* its drain-source voltage: (a gt b) - (a lt b). The bank's names (x31, x683, xm4, xm6, cw*) are
* Magic's (extracted netlist); the charge currents of the MOS devices are not saved.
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
* input buffer: its quiet-supply resistor Rq
save @c.xdut.xibuf.xrq.xc0.c0[i] @r.xdut.xibuf.xrq.rhead[i]
* radlet_drv_pre: the divider's upper resistor and the pfets
save @c.xdut.xpre.xrb1.xc0.c0[i] @m.xdut.xpre.xck0p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre.xck1p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre.xck2p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre.xckp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre.xl1p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre.xs1p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre.xs2p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre.xs3ap.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre.xs3bh.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpre.xs3bp.msky130_fd_pr__pfet_01v8[id] @r.xdut.xpre.xrb1.rhead[i] v(xdut.ck) v(xdut.pa) v(xdut.pb) v(xdut.xpre.ck0) v(xdut.xpre.ck1) v(xdut.xpre.ck2) v(xdut.xpre.lob) v(xdut.xpre.n1) v(xdut.xpre.n2)
* radlet_cgbias: ladder, load and floor resistors, pfets, xme1, the input switches, the vcg decap (MIMs to vdd)
save @c.xdut.xcgb.xcd1.c1[i] @c.xdut.xcgb.xcd2.c1[i] @c.xdut.xcgb.xcd3.c1[i] @c.xdut.xcgb.xcd4.c1[i] @c.xdut.xcgb.xra.xc0.c0[i] @c.xdut.xcgb.xrf.xc0.c0[i] @c.xdut.xcgb.xrl.xc0.c0[i] @m.xdut.xcgb.xcap.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcgb.xcap1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcgb.xcap2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcgb.xcbp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcgb.xcqp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcgb.xep.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcgb.xi1p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcgb.xi2p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcgb.xkap.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcgb.xkbp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcgb.xme1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcgb.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcgb.xmn2.msky130_fd_pr__nfet_01v8[id] @r.xdut.xcgb.xra.rhead[i] @r.xdut.xcgb.xrf.rhead[i] @r.xdut.xcgb.xrl.rhead[i] v(xdut.xcgb.ca) v(xdut.xcgb.cpa) v(xdut.xcgb.cpb) v(xdut.xcgb.cq) v(xdut.xcgb.cs) v(xdut.xcgb.en) v(xdut.xcgb.p1) v(xdut.xcgb.p2) v(xdut.xcgb.t1) v(xdut.xcgb.t2)
* decap (MIMs; the MOS capacitor's gate carries charge current only) and the bank (hold resistors, gate inverter pfets, Magic's wire C on vdd)
save @c.xdut.xbank.cw12[i] @c.xdut.xbank.cw15[i] @c.xdut.xbank.cw21[i] @c.xdut.xbank.cw23[i] @c.xdut.xbank.cw4[i] @c.xdut.xbank.cw9[i] @c.xdut.xbank.x31.x0.xc0.c0[i] @c.xdut.xbank.x683.x0.xc0.c0[i] @c.xdut.xdecap.xcm1.c1[i] @c.xdut.xdecap.xcm2.c1[i] @c.xdut.xdecap.xcm3.c1[i] @c.xdut.xdecap.xcm4.c1[i] @m.xdut.xbank.xm4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbank.xm6.msky130_fd_pr__pfet_01v8[id] @r.xdut.xbank.x31.x0.rhead[i] @r.xdut.xbank.x683.x0.rhead[i] v(xdut.xbank.gbank)
tran 1p 80n 0 2p
let i_csh = @c.xdut.xsc.xcs1.c1[i]
let i_vdd_ibuf = @r.xdut.xibuf.xrq.rhead[i] + @c.xdut.xibuf.xrq.xc0.c0[i]
let i_vdd_pre = @r.xdut.xpre.xrb1.rhead[i] + @c.xdut.xpre.xrb1.xc0.c0[i] + abs(@m.xdut.xpre.xl1p.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.xpre.lob)) - (v(vddi) lt v(xdut.xpre.lob))) + abs(@m.xdut.xpre.xs1p.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.xpre.n1)) - (v(vddi) lt v(xdut.xpre.n1))) + abs(@m.xdut.xpre.xs2p.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.xpre.n2)) - (v(vddi) lt v(xdut.xpre.n2))) + abs(@m.xdut.xpre.xs3ap.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.pa)) - (v(vddi) lt v(xdut.pa))) + abs(@m.xdut.xpre.xs3bp.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.pb)) - (v(vddi) lt v(xdut.pb))) + abs(@m.xdut.xpre.xs3bh.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.pb)) - (v(vddi) lt v(xdut.pb))) + abs(@m.xdut.xpre.xck0p.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.xpre.ck0)) - (v(vddi) lt v(xdut.xpre.ck0))) + abs(@m.xdut.xpre.xck1p.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.xpre.ck1)) - (v(vddi) lt v(xdut.xpre.ck1))) + abs(@m.xdut.xpre.xck2p.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.xpre.ck2)) - (v(vddi) lt v(xdut.xpre.ck2))) + abs(@m.xdut.xpre.xckp.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.ck)) - (v(vddi) lt v(xdut.ck)))
let i_vdd_bias = @r.xdut.xcgb.xra.rhead[i] + @c.xdut.xcgb.xra.xc0.c0[i] + @r.xdut.xcgb.xrl.rhead[i] + @c.xdut.xcgb.xrl.xc0.c0[i] + @r.xdut.xcgb.xrf.rhead[i] + @c.xdut.xcgb.xrf.xc0.c0[i] + abs(@m.xdut.xcgb.xep.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.xcgb.en)) - (v(vddi) lt v(xdut.xcgb.en))) + abs(@m.xdut.xcgb.xcap1.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.xcgb.ca)) - (v(vddi) lt v(xdut.xcgb.ca))) + abs(@m.xdut.xcgb.xcap2.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.xcgb.ca)) - (v(vddi) lt v(xdut.xcgb.ca))) + abs(@m.xdut.xcgb.xcqp.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.xcgb.cq)) - (v(vddi) lt v(xdut.xcgb.cq))) + abs(@m.xdut.xcgb.xcap.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.xcgb.cpa)) - (v(vddi) lt v(xdut.xcgb.cpa))) + abs(@m.xdut.xcgb.xcbp.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.xcgb.cpb)) - (v(vddi) lt v(xdut.xcgb.cpb))) + abs(@m.xdut.xcgb.xkap.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.xcgb.cpa)) - (v(vddi) lt v(xdut.xcgb.cpa))) + abs(@m.xdut.xcgb.xkbp.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.xcgb.cpb)) - (v(vddi) lt v(xdut.xcgb.cpb))) + abs(@m.xdut.xcgb.xi1p.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.xcgb.p1)) - (v(vddi) lt v(xdut.xcgb.p1))) + abs(@m.xdut.xcgb.xi2p.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.xcgb.p2)) - (v(vddi) lt v(xdut.xcgb.p2))) + abs(@m.xdut.xcgb.xme1.msky130_fd_pr__nfet_01v8[id]) * ((v(vddi) gt v(xdut.xcgb.cs)) - (v(vddi) lt v(xdut.xcgb.cs))) + abs(@m.xdut.xcgb.xmn1.msky130_fd_pr__nfet_01v8[id]) * ((v(vddi) gt v(xdut.xcgb.t1)) - (v(vddi) lt v(xdut.xcgb.t1))) + abs(@m.xdut.xcgb.xmn2.msky130_fd_pr__nfet_01v8[id]) * ((v(vddi) gt v(xdut.xcgb.t2)) - (v(vddi) lt v(xdut.xcgb.t2))) - @c.xdut.xcgb.xcd1.c1[i] - @c.xdut.xcgb.xcd2.c1[i] - @c.xdut.xcgb.xcd3.c1[i] - @c.xdut.xcgb.xcd4.c1[i]
let i_vdd_rest = @c.xdut.xdecap.xcm1.c1[i] + @c.xdut.xdecap.xcm2.c1[i] + @c.xdut.xdecap.xcm3.c1[i] + @c.xdut.xdecap.xcm4.c1[i] + @r.xdut.xbank.x31.x0.rhead[i] + @c.xdut.xbank.x31.x0.xc0.c0[i] + @r.xdut.xbank.x683.x0.rhead[i] + @c.xdut.xbank.x683.x0.xc0.c0[i] + abs(@m.xdut.xbank.xm4.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.xbank.gbank)) - (v(vddi) lt v(xdut.xbank.gbank))) + abs(@m.xdut.xbank.xm6.msky130_fd_pr__pfet_01v8[id]) * ((v(vddi) gt v(xdut.xbank.gbank)) - (v(vddi) lt v(xdut.xbank.gbank))) + @c.xdut.xbank.cw23[i] - @c.xdut.xbank.cw4[i] - @c.xdut.xbank.cw9[i] - @c.xdut.xbank.cw12[i] - @c.xdut.xbank.cw15[i] - @c.xdut.xbank.cw21[i]
wrdata pa.txt v(rfout) i(vload) v(vs) i(vsup) v(src) v(rfin) v(vddi) v(xdut.vcg) v(xdut.d) v(xdut.x) v(xdut.xsw.mid) v(xdut.gin) v(xdut.ga) i(l.xdut.xlfeed.lcoil) i(l.xdut.xls.lcoil) i(l.xdut.xlin.lcoil) i_csh i_vdd_ibuf i_vdd_pre i_vdd_bias i_vdd_rest
.endc
.end
