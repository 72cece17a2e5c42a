* Radlet model PA deck: the behavioural model PA (radlet_pa_model) in the pa bench's fixture.
* 0 dBm at f0 from 50 ohm, ramped over 2 ns; supply {vdd} through 1 nH and 0.1 ohm; lo through
* 1 kohm at losel * vdd (losel = 0: high range, 1: low range); 50 ohm load with the 0 V ammeter
* vload. Runs 80 ns and writes model.txt (wrdata, one time column) with the columns that
* radlet/measure.py reads: v(rfout) i(vload) v(vs) i(vsup) v(src) v(rfin) v(vddi) v(xdut.d)
* v(xdut.ga).
*
* The caller copies this deck into its run folder and writes model_cells.spice beside it:
*   - the kit header at the corner (it defines vdd and the temperature),
*   - the cell netlist (radlet_series_cap, radlet_decap),
*   - .include of model/radlet_pa_model.spice (by its absolute path),
*   - the model parameters, .param m_ron_a = ... up to m_cswoff, the set of the range that
*     losel selects (the switch's parameters fitted at that range's own vcg),
*   - the compiled model, loaded before the netlist is parsed:
*       .control
*       pre_osdi /absolute/path/to/radlet_pa.osdi
*       .endc
* f0 and losel below are defaults; a .param f0 or losel line in model_cells.spice replaces them
* (ngspice keeps the last definition of a .param). The driver's own carrier is m_f0 (its edge width
* and its C V^2 f0 power); .param m_f0 = {f0} makes it follow the deck's.
* ngspice needs the kit's compatibility mode (set ngbehavior=hsa, which signoff's start-up file
* gives). ngspice only warns of a model parameter that a device does not know ("unrecognized
* parameter") and ignores it: the caller treats that warning as an error.
.param f0 = 2.4e9
.param losel = 0
.include model_cells.spice

* 0 dBm available from 50 ohm: open-circuit amplitude sqrt(8 * 50 * 1 mW) = 0.632 V
.param vs_amp = 0.6325
* Source: amplitude ramped over 2 ns, then held
bsrc src 0 v = {vs_amp} * min(time / 2e-9, 1) * sin(2 * pi * {f0} * time)
rsrc src rfin 50
xdut rfin rfout lo vddi 0 radlet_pa_model
* Range pin through 1 kohm
vlo lo_d 0 {losel * vdd}
rlo lo_d lo 1k
* Supply from {vdd} through a 1 nH, 0.1 ohm lead
vsup vs 0 {vdd}
rlead vs vl 0.1
llead vl vddi 1n
* 50 ohm load, with a 0 V ammeter
vload rfout rfo 0
rload rfo 0 50

.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
option numdgt = 8
save v(rfout) i(vload) v(vs) i(vsup) v(src) v(rfin) v(vddi) v(xdut.d) v(xdut.ga)
tran 1p 80n 0 2p
wrdata model.txt v(rfout) i(vload) v(vs) i(vsup) v(src) v(rfin) v(vddi) v(xdut.d) v(xdut.ga)
.endc
.end
