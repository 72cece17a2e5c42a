* fit_drive: the input coil, radlet_ibuf, radlet_drv_pre and radlet_drv_last into radlet_sw's
* gates, for the drive parameters of the Radlet behavioural model. Includes fit_cells.spice (the
* kit header with the corner's vdd, the cells, the top level for the input coil and lin).
* Fixture as the drive bench's: 0 dBm available at 2.4 GHz from 50 ohm (open-circuit amplitude
* 0.6325 V), ramped over 2 ns and then held to the end of the run at 25 ns; lo through 1 kohm;
* vdd from {vdd} through a 1 nH, 0.1 ohm lead, radlet_decap on vdd; radlet_cgbias clocked by ck on
* its own supply source. The gates' load is the switch itself (both halves, the top level's
* 30 fF wire estimate on each gate), d held at {vdd} and vcg at {vcg} by sources of their own, so
* that neither current reaches the drivers' supply figures.
* Run 1: lo = 0 (high range), writes fit_drv_hi.txt; run 2: lo = vdd (low range), fit_drv_lo.txt.
* The buffer and the driver chain take their supply vdb from vdd through the 0 V source vmeas, so
* that their power, v(vdd) i(vmeas), leaves out the decap's and the lead's stored energy, which
* rings at about 350 MHz with a 20 ns decay (2L/R) after the drive starts.
* Each table from 14.9 ns on: v(gs) (the segment's gate, the one gate that switches in both
* ranges; in the high range its edges coincide with ga's and gb's), v(gin), i(vii) (the input coil's current into gin),
* i(vmeas) (into the buffer and the driver chain), v(vdd), i(vsupb) (the pump; negative when the
* source delivers), v(vsrc) (the supply's value, vdd).
.include fit_cells.spice
* cascode gate bias, middle of its 2.2 to 2.6 V operating range (the caller rewrites this line)
.param vcg=2.4
.param losel=0

* Supply and its lead
vsup vsrc 0 {vdd}
rlead vsrc vl 0.1
llead vl vdd 1n
* Supply decoupling of the IP
xdecap vdd 0 radlet_decap

* RF source: 50 ohm, ramp up 0..2 ns, then held
bsrc src 0 v = 0.6325*min(time/2n,1)*sin(2*3.14159265*2.4e9*time)
rsrc src rfin 50
* lo pin through 1 kohm
vlo lop 0 {losel*vdd}
rlo lop lo 1k

* input coil; vii measures its current into gin
xlin rfin gic radlet_coil l={lin}
vii gic gin 0
* the buffer's and the driver chain's supply, through vmeas
vmeas vdd vdb 0
xibuf gin bo vdb 0 radlet_ibuf
xpre bo lo ps pa pb ck vdb 0 radlet_drv_pre
* the vcg pump on ck, on its own supply source (its power is part of the drive's figure)
xcgb vcgp ck lo vddb 0 radlet_cgbias
vsupb vddb 0 {vdd}
xlast ps pa pb gs ga gb vdb 0 radlet_drv_last
* the switch as the gates' load: d at {vdd}, vcg at {vcg}, each from its own source
vdsw dsw 0 {vdd}
vcgs vcg 0 {vcg}
xsw dsw gs ga gb vcg 0 radlet_sw
* estimated wire load
cw_gs gs 0 18f
* estimated wire load
cw_ga ga 0 12f
* estimated wire load
cw_gb gb 0 30f

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gs) v(gin) i(vii) i(vmeas) v(vdd) i(vsupb) v(vsrc)
tran 1p 25n 14.9n 1p
wrdata fit_drv_hi.txt v(gs) v(gin) i(vii) i(vmeas) v(vdd) i(vsupb) v(vsrc)
alterparam losel=1
reset
tran 1p 25n 14.9n 1p
wrdata fit_drv_lo.txt v(gs) v(gin) i(vii) i(vmeas) v(vdd) i(vsupb) v(vsrc)
.endc
.end
