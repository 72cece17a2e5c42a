* ibuf_loop: radlet_ibuf's resistive self-bias loop, broken at the gate end of Rf (Middlebrook's
* double injection), in the drive fixture. Run by the command bench `python3 -m radlet.loop`, which
* writes loop_cells.spice into the run folder beside this deck's copy: the kit header and the
* cells from signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), the top level (for the input coil), and
* radlet_ibuf_lb, a copy of radlet_ibuf whose Rf is opened at the gate end (ports in out vdd vss
* gbrk rbrk: gbrk the inverter's gate with Cc, rbrk Rf's gate-side end).
* Two .ac runs: voltage injection (series source vinj = 1) writes loop_v.txt with v(g), v(r);
* current injection (shunt source iinj = 1) writes loop_i.txt with i(vinj). The command computes
* the loop gain and phase margin from them (radlet/loop.py).
* Fixture: the input coil to a 50 ohm source at 0 V, vdd from the corner's supply through a 1 nH,
* 0.1 ohm lead, radlet_decap on vdd, radlet_drv_pre loaded by radlet_drv_last and the switch's two
* gate halves (kit nfet_01v8 W = 1000, L = 0.15, drain at {vdd} by its own source) with their
* 30 fF wire loads; lo = 0 through 1 kohm.
.include loop_cells.spice
.param va=1
.param ia=0
vsup vsrc 0 {vdd}
rlead vsrc vl 0.1
llead vl vdd 1n
xdecap vdd 0 radlet_decap
vrf src 0 0
rsrc src rfin 50
vlo lop 0 0
rlo lop lo 1k
xlin rfin gin radlet_coil l={lin}
xibuf gin bo vdd 0 g r radlet_ibuf_lb
* injection at the break: series source from g to r, shunt current into g; both 0 at DC
vinj g r dc 0 ac {va}
iinj 0 g dc 0 ac {ia}
xpre bo lo ps pa pb ck vdd 0 radlet_drv_pre
* ck loaded by the vcg pump (radlet_cgbias)
xcgb vcg ck lo vdd 0 radlet_cgbias
xlast ps pa pb gs ga gb vdd 0 radlet_drv_last
vdsw dsw 0 {vdd}
xsws dsw gs 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=600 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98
xswa dsw ga 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18
xswb dsw gb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1000 nf=100 ad=145 as=147.9 pd=1029 ps=1050
* estimated wire load
cw_gs gs 0 18f
* estimated wire load
cw_ga ga 0 12f
* estimated wire load
cw_gb gb 0 30f
.control
set wr_singlescale
set wr_vecnames
save v(g) v(r) i(vinj)
ac dec 40 10k 100g
wrdata loop_v.txt v(g) v(r)
alterparam va=0
alterparam ia=1
reset
ac dec 40 10k 100g
wrdata loop_i.txt i(vinj)
.endc
.end
