* Radlet range bench: the whole PA in both ranges, two transients in one deck, each from its own
* start: lo = 0 (high range), then lo = 1 (low range, lo at vdd). In each run the drive stops at
* 70 ns (ramped down over 2 ns) and the run goes on to 80 ns, so that the stress after the
* packet's end is recorded until the switch gates rest low.
* Figures (printed by the post script radlet/measure.py from range_hi.txt and range_lo.txt):
* step_db, pae_low_pct, vdrain_peak_v, vgd_hv_max_v, vd_cs_max_v, both powers. The nodes after
* the gates are those of every g5v0d10v5 device's gate, drain and source (vcg, the bank's gate and
* switch nodes, the vcg pump's phases, flying nodes and wells, the high range's replica's source,
* the ladder's diode, the low range's replica's drain, its amplifier's output g, lob, the bias's
* vdd and the transient pull-up's mid node): radlet/measure.py's HV_PAIRS forms each device's
* gate-to-drain and gate-to-source.
* Also each block's supply current at its vdd port, for overhead_low_mw (input buffer, driver chain,
* last stage and cascode bias in the low range), and vcg, for the low range's vcg figures.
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
* One pass for each range, each from its own start: losel = 0 writes range_hi.txt, 1 range_lo.txt
foreach sel 0 1
  alterparam losel = $sel
  reset
  * each block's supply current at its vdd port (the top level's feed resistors): the input
  * buffer, the driver chain, the last stage and the cascode bias, for the low range's overhead;
  * saved after each reset, which drops a device's saved currents (and a save after it replaces
  * the list, so the whole list is given here)
  save v(rfout) i(vload) v(vs) i(vsup) v(src) v(rfin) v(vddi) v(xdut.d) v(xdut.xsw.mid) v(xdut.gs) v(xdut.ga) v(xdut.gb) v(xdut.vcg) v(xdut.xbank.gbank) v(xdut.xbank.n1) v(xdut.xbank.n2) v(xdut.xcgb.xpump.p2) v(xdut.xcgb.xpump.t1) v(xdut.xcgb.xpump.p1) v(xdut.xcgb.xpump.t2) v(xdut.xcgb.xpump.w1) v(xdut.xcgb.xpump.w2) v(xdut.xcgb.xref.rt) v(xdut.xcgb.xref.dn) v(xdut.xcgb.xref.rd) v(xdut.xcgb.xref.g) v(xdut.xcgb.xref.lob) v(xdut.vdd_bias) v(xdut.xcgb.xref.us) v(xdut.xcgb.xref.wu) v(lo)
  save @r.xdut.rv_ibuf[i] @r.xdut.rv_pre[i] @r.xdut.rv_last[i] @r.xdut.rv_bias[i]
  tran 1p 80n 0 2p
  if $sel = 0
    set range = hi
  else
    set range = lo
  end
  let i_vdd_ibuf = @r.xdut.rv_ibuf[i]
  let i_vdd_pre = @r.xdut.rv_pre[i]
  let i_vdd_last = @r.xdut.rv_last[i]
  let i_vdd_bias = @r.xdut.rv_bias[i]
  set file = range_{$range}.txt
  wrdata $file i_vdd_ibuf i_vdd_pre i_vdd_last i_vdd_bias v(rfout) i(vload) v(vs) i(vsup) v(src) v(rfin) v(vddi) v(xdut.d) v(xdut.xsw.mid) v(xdut.gs) v(xdut.ga) v(xdut.gb) v(xdut.vcg) v(xdut.xbank.gbank) v(xdut.xbank.n1) v(xdut.xbank.n2) v(xdut.xcgb.xpump.p2) v(xdut.xcgb.xpump.t1) v(xdut.xcgb.xpump.p1) v(xdut.xcgb.xpump.t2) v(xdut.xcgb.xpump.w1) v(xdut.xcgb.xpump.w2) v(xdut.xcgb.xref.rt) v(xdut.xcgb.xref.dn) v(xdut.xcgb.xref.rd) v(xdut.xcgb.xref.g) v(xdut.xcgb.xref.lob) v(xdut.vdd_bias) v(xdut.xcgb.xref.us) v(xdut.xcgb.xref.wu) v(lo)
end
.endc
.end
