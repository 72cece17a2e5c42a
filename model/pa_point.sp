* Radlet transistor PA at one point: the pa bench's fixture (benches/pa.sp) with the range, the
* carrier and the drive's length as parameters, for the model bench and the sweeps. The whole PA on
* transistors (drawn blocks as their extracted netlists, through the cell netlist that the caller
* includes in point_cells.spice with the kit header and the top level).
* Figures (radlet/model.py from point.txt): Pout, PAE, P_DC and the drain peak over the settled
* window; vcg_v, the cascode gate bias's mean over the last 4 ns, from a .meas line.
.include point_cells.spice

.param f0 = 2.4e9
.param losel = 0
* 0 dBm available from 50 ohm: open-circuit amplitude sqrt(8 * 50 * 1 mW) = 0.632 V
.param vs_amp = 0.6325
* Source: amplitude ramped over 2 ns, then held
bsrc src 0 v = {vs_amp} * min(time / 2e-9, 1) * sin(2 * pi * {f0} * time)
rsrc src rfin 50
xdut rfin rfout lo vddi 0 radlet_pa
* Range pin through 1 kohm: 0 high range, vdd low range
vlo lo_d 0 {losel * vdd}
rlo lo_d lo 1k
* Supply from {vdd} through a 1 nH, 0.1 ohm lead
vsup vs 0 {vdd}
rlead vs vl 0.1
llead vl vddi 1n
* 50 ohm load, with a 0 V ammeter
vload rfout rfo 0
rload rfo 0 50

.meas tran vcg_v avg v(xdut.vcg) from = 76n to = 80n

.control
set wr_singlescale
set wr_vecnames
option numdgt = 8
save v(rfout) i(vload) v(vs) i(vsup) v(src) v(rfin) v(vddi) v(xdut.d) v(xdut.vcg)
tran 1p 80n 0 2p
wrdata point.txt v(rfout) i(vload) v(vs) i(vsup) v(src) v(rfin) v(vddi) v(xdut.d)
.endc
.end
