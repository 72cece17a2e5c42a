* Radlet range_change bench: the whole PA through a change of range between packets, both ways,
* two transients in one deck, each from its own start.
* Pass "up" (change.txt): a high-range packet (lo = 0) from 0 to 42 ns, ramped up over 2 ns and
* down over 2 ns; the pin lo rises to vdd over 1 ns at 45 ns (a CMOS pin edge, through its
* 1 kohm); a low-range packet from 50 ns, ramped up over 2 ns, to the end of the run at 200 ns.
* Pass "down" (change_down.txt): the same with the ranges the other way round: a low-range packet,
* lo falling to 0 at 45 ns, a high-range packet from 50 ns. There is no drive, so no ck, between
* the packets: the high-range packet's vcg pump starts from the low range's vcg.
* Figures (printed by the post script radlet/change.py): settle_ns and settle_down_ns, the time
* from the change of lo until the new range's output stays within 0.1 dB of its final level (mean
* over the run's last 10 ns, which must agree with the 10 ns before within 0.05 dB); vcg_early_down_v,
* the lowest vcg from 20 ns after the high-range packet's start in the down pass; the drain, the
* CS drain (mid) and every g5v0d10v5 device's gate-to-drain and gate-to-source maxima over both
* whole runs (the nodes after v(xdut.xsw.mid) are those of radlet/measure.py's HV_PAIRS).
.include ../cells/radlet_pa.spice

.param f0 = 2.4e9
* 0 dBm available from 50 ohm: open-circuit amplitude sqrt(8 * 50 * 1 mW) = 0.632 V
.param vs_amp = 0.6325
* 0: lo rises at 45 ns (pass up); 1: lo falls at 45 ns (pass down)
.param down = 0
bsrc src 0 v = {vs_amp} * (min(min(time / 2e-9, 1), max((42e-9 - time) / 2e-9, 0)) + min(max((time - 50e-9) / 2e-9, 0), 1)) * sin(2 * pi * {f0} * time)
rsrc src rfin 50
xdut rfin rfout lo vddi 0 radlet_pa
* Range pin: its first level until 45 ns, then the other over a 1 ns edge, through 1 kohm
blo lo_d 0 v = {vdd} * ({down} + (1 - 2 * {down}) * min(max((time - 45e-9) / 1e-9, 0), 1))
rlo lo_d lo 1k
* Supply from {vdd} through a 1 nH, 0.1 ohm lead
vsup vs 0 {vdd}
rlead vs vl 0.1
llead vl vddi 1n
* 50 ohm load, with a 0 V ammeter
vload rfout rfo 0
rload rfo 0 50

.control
set wr_singlescale
set wr_vecnames
option numdgt = 8
save v(rfout) v(lo) v(src) v(xdut.d) v(xdut.xsw.mid) v(xdut.vcg) v(xdut.xbank.gbank) v(xdut.xbank.n1) v(xdut.xbank.n2) v(xdut.xcgb.xpump.p2) v(xdut.xcgb.xpump.t1) v(xdut.xcgb.xpump.p1) v(xdut.xcgb.xpump.t2) v(xdut.xcgb.xpump.w1) v(xdut.xcgb.xpump.w2) v(xdut.xcgb.xref.rt) v(xdut.xcgb.xref.dn) v(xdut.xcgb.xref.rd) v(xdut.xcgb.xref.g) v(xdut.xcgb.xref.lob) v(xdut.vdd_bias) v(xdut.xcgb.xref.us) v(xdut.xcgb.xref.wu)
foreach sel 0 1
  alterparam down = $sel
  reset
  tran 2p 200n 0 2p
  if $sel = 0
    set file = change.txt
  else
    set file = change_down.txt
  end
  wrdata $file v(rfout) v(lo) v(src) v(xdut.d) v(xdut.xsw.mid) v(xdut.vcg) v(xdut.xbank.gbank) v(xdut.xbank.n1) v(xdut.xbank.n2) v(xdut.xcgb.xpump.p2) v(xdut.xcgb.xpump.t1) v(xdut.xcgb.xpump.p1) v(xdut.xcgb.xpump.t2) v(xdut.xcgb.xpump.w1) v(xdut.xcgb.xpump.w2) v(xdut.xcgb.xref.rt) v(xdut.xcgb.xref.dn) v(xdut.xcgb.xref.rd) v(xdut.xcgb.xref.g) v(xdut.xcgb.xref.lob) v(xdut.vdd_bias) v(xdut.xcgb.xref.us) v(xdut.xcgb.xref.wu)
end
.endc
.end
