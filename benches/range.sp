* Radlet range bench: the whole PA in both ranges, two transients in one deck, each from its own
* start: lo = 0 (high range), then lo = 1 (low range, lo at vdd). In each run the drive stops at
* 70 ns (ramped down over 2 ns) and the run goes on to 80 ns, so that the stress after the
* packet's end is recorded until the switch gates rest low.
* Figures (printed by the post script radlet/measure.py from range_hi.txt and range_lo.txt):
* step_db, pae_low_pct, vdrain_peak_v, vgd_hv_max_v, vd_cs_max_v, both powers.
.include ../cells/radlet_pa.spice

.param f0 = 2.4e9
.param vs_amp = 0.6325
.param t_off = 70e-9
.param losel = 0
bsrc src 0 v = {vs_amp} * min(min(time / 2e-9, 1), max(({t_off} + 2e-9 - time) / 2e-9, 0)) * sin(2 * pi * {f0} * time)
rsrc src rfin 50
xdut rfin rfout lo vddi 0 radlet_pa
* Range pin through 1 kohm: 0 V, then vdd
vlo lo_d 0 {losel * vdd}
rlo lo_d lo 1k
vsup vs 0 {vdd}
rlead vs vl 0.1
llead vl vddi 1n
vload rfout rfo 0
rload rfo 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt = 8
save v(rfout) i(vload) v(vs) i(vsup) v(src) v(rfin) v(vddi) v(xdut.d) v(xdut.xsw.mid) v(xdut.gs) v(xdut.ga) v(xdut.gb) v(xdut.vcg) v(xdut.xbank.gbank) v(xdut.xbank.n1) v(xdut.xbank.n2) v(xdut.xcgb.xpump.t1) v(xdut.xcgb.xpump.t2) v(xdut.xcgb.xpump.p1) v(xdut.xcgb.xpump.p2) v(xdut.xcgb.xref.rt) v(xdut.xcgb.xpump.w1) v(xdut.xcgb.xpump.w2) v(xdut.xcgb.xref.dn) v(xdut.xcgb.xref.rd) v(xdut.xcgb.xref.g) v(xdut.xcgb.xref.lob)
* One pass for each range, each from its own start: losel = 0 writes range_hi.txt, 1 range_lo.txt
foreach sel 0 1
  alterparam losel = $sel
  reset
  tran 1p 80n 0 2p
  if $sel = 0
    set range = hi
  else
    set range = lo
  end
  * Every g5v0d10v5 device: gate-to-drain and gate-to-source (the larger of the two is judged)
  let hv_cg_gd = v(xdut.vcg) - v(xdut.d)
  let hv_cg_gs = v(xdut.vcg) - v(xdut.xsw.mid)
  let hv_bank1_gd = v(xdut.xbank.gbank) - v(xdut.xbank.n1)
  let hv_bank2_gd = v(xdut.xbank.gbank) - v(xdut.xbank.n2)
  let hv_bank_gs = v(xdut.xbank.gbank)
  * vcg pump (radlet_cgpump): output switches mp1, mp2 (gates on the clock phases p2, p1, drains
  * on the flying nodes t1, t2, sources on vcg), the cross-gated well switches of each (gates on
  * vcg and on the flying node), the CG replica, the ladder's diode. The input switches are
  * thin-oxide nfet_01v8 and are not g5v0d10v5 devices.
  let hv_pump_p1_gd = v(xdut.xcgb.xpump.p2) - v(xdut.xcgb.xpump.t1)
  let hv_pump_p1_gs = v(xdut.xcgb.xpump.p2) - v(xdut.vcg)
  let hv_pump_p2_gd = v(xdut.xcgb.xpump.p1) - v(xdut.xcgb.xpump.t2)
  let hv_pump_p2_gs = v(xdut.xcgb.xpump.p1) - v(xdut.vcg)
  let hv_pump_w1_gd = v(xdut.vcg) - v(xdut.xcgb.xpump.w1)
  let hv_pump_w1_gs = v(xdut.vcg) - v(xdut.xcgb.xpump.t1)
  let hv_pump_w1b_gd = v(xdut.xcgb.xpump.t1) - v(xdut.xcgb.xpump.w1)
  let hv_pump_w2_gd = v(xdut.vcg) - v(xdut.xcgb.xpump.w2)
  let hv_pump_w2_gs = v(xdut.vcg) - v(xdut.xcgb.xpump.t2)
  let hv_pump_w2b_gd = v(xdut.xcgb.xpump.t2) - v(xdut.xcgb.xpump.w2)
  let hv_replica_gs = v(xdut.vcg) - v(xdut.xcgb.xref.rt)
  let hv_tap_diode_gs = v(xdut.xcgb.xref.dn)
  * The low range's reference (radlet_cgref): its replica (gate vcg, drain rd, source vss), the
  * pull-down (gate g, drain vcg, source vss), the pull-up (gate lob, drain vcg, source vdd)
  let hv_lref_rep_gd = v(xdut.vcg) - v(xdut.xcgb.xref.rd)
  let hv_lref_rep_gs = v(xdut.vcg)
  let hv_lref_pd_gd = v(xdut.xcgb.xref.g) - v(xdut.vcg)
  let hv_lref_pd_gs = v(xdut.xcgb.xref.g)
  let hv_lref_pu_gd = v(xdut.xcgb.xref.lob) - v(xdut.vcg)
  let hv_lref_pu_gs = v(xdut.xcgb.xref.lob) - v(vddi)
  set file = range_{$range}.txt
  wrdata $file v(rfout) i(vload) v(vs) i(vsup) v(src) v(rfin) v(vddi) v(xdut.d) v(xdut.xsw.mid) v(xdut.gs) v(xdut.ga) v(xdut.gb) hv_cg_gd hv_cg_gs hv_bank1_gd hv_bank2_gd hv_bank_gs hv_pump_p1_gd hv_pump_p1_gs hv_pump_p2_gd hv_pump_p2_gs hv_pump_w1_gd hv_pump_w1_gs hv_pump_w1b_gd hv_pump_w2_gd hv_pump_w2_gs hv_pump_w2b_gd hv_replica_gs hv_tap_diode_gs hv_lref_rep_gd hv_lref_rep_gs hv_lref_pd_gd hv_lref_pd_gs hv_lref_pu_gd hv_lref_pu_gs
end
.endc
.end
