* Radlet range_change bench: the whole PA through a change of range between packets.
* A high-range packet (lo = 0) from 0 to 40 ns, ramped up over 2 ns and down over 2 ns; the pin lo
* rises to vdd over 1 ns at 45 ns (a CMOS pin edge, through its 1 kohm); a low-range packet from
* 50 ns, ramped up over 2 ns, to the end of the run at 200 ns.
* Figure (printed by the post script radlet/change.py from change.txt): settle_ns, the time from
* the change of lo until the low range's output stays within 0.1 dB of its final level (mean over
* the run's last 10 ns, which must agree with the 10 ns before within 0.05 dB); also
* pout_final_dbm and change_ns.
.include ../cells/radlet_pa.spice

.param f0 = 2.4e9
* 0 dBm available from 50 ohm: open-circuit amplitude sqrt(8 * 50 * 1 mW) = 0.632 V
.param vs_amp = 0.6325
bsrc src 0 v = {vs_amp} * (min(min(time / 2e-9, 1), max((42e-9 - time) / 2e-9, 0)) + min(max((time - 50e-9) / 2e-9, 0), 1)) * sin(2 * pi * {f0} * time)
rsrc src rfin 50
xdut rfin rfout lo vddi 0 radlet_pa
* Range pin: 0 V, then vdd from 45 ns (1 ns edge), through 1 kohm
vlo lo_d 0 pwl(0 0 45n 0 46n {vdd})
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
save v(rfout) v(lo)
tran 2p 200n 0 2p
wrdata change.txt v(rfout) v(lo)
.endc
.end
