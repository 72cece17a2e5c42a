* drv_last_cur: the currents of each inverter of radlet_drv_last, for its straps' current density.
* Driven and loaded as in drv_last_edge (s3-sized drivers, a 40 ps edge at 2.4 GHz, the drawn
* switch's gates, build/merged/radlet_sw.spice, and the estimated wire loads). Three copies of
* the stage, each with its own vdd and vss sources: copy s has only ins driven, copy a only ina,
* copy b only inb (the other inputs at vss, their outputs unloaded), so that each source carries
* one inverter's current. A 0 V source at each driven output and input reads its current.
* Prints, over a settled window (periods 4 and 5, from 1.25 ns), for x in s, a, b: the supply
* current's mean, rms and peak from vdd (idd_x_*) and into vss (iss_x_*), the output's rms and
* peak (iout_x_*), the input's rms (iin_x_rms), all in mA, and the input's switching C (cin_x_ff:
* the charge of one input edge over the supply, fF).
.include ../build/merged/radlet_sw.spice
vsup vdd 0 {vdd}
vin src 0 pulse(0 {vdd} 0 40p 40p 189p 416.67p)
* s3a-sized driver of ins and ina
xpn ia src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=36 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
xpp ia src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* s3b-sized driver of inb
xqn ib src nb 0 sky130_fd_pr__nfet_01v8 L=0.15 W=44 nf=5 ad=7.656 as=7.656 pd=54.54 ps=54.54
xqm nb vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=96 nf=10 ad=13.92 as=16.704 pd=98.9 ps=118.68
xqp ib src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=64 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
* input ammeters
viis ia ins 0
viia ia ina 0
viib ib inb 0
* each copy's supply and ground sources
vdds vdd vdds 0
vdda vdd vdda 0
vddb vdd vddb 0
vsss vsss 0 0
vssa vssa 0 0
vssb vssb 0 0
xs ins 0 0 gs0 us1 us2 vdds vsss radlet_drv_last
xa 0 ina 0 ua1 ga0 ua2 vdda vssa radlet_drv_last
xb 0 0 inb ub1 ub2 gb0 vddb vssb radlet_drv_last
* output ammeters, then the drawn switch, drain and cascode gate each from its own source
vous gs0 gs 0
voua ga0 ga 0
voub gb0 gb 0
vdsw dsw 0 {vdd}
vcgs vcg 0 2.4
xsw dsw gs ga gb vcg 0 radlet_sw
cw_gs gs 0 18f
cw_ga ga 0 12f
cw_gb gb 0 30f
.options method=gear
.control
save all
tran 0.5p 2.5n 0 0.5p
let t0 = 1.25n
let t1 = 2.08334n
meas tran idd_s_mean avg i(vdds) from=$&t0 to=$&t1
meas tran idd_s_rms rms i(vdds) from=$&t0 to=$&t1
meas tran idd_s_pk max i(vdds) from=$&t0 to=$&t1
meas tran idd_a_mean avg i(vdda) from=$&t0 to=$&t1
meas tran idd_a_rms rms i(vdda) from=$&t0 to=$&t1
meas tran idd_a_pk max i(vdda) from=$&t0 to=$&t1
meas tran idd_b_mean avg i(vddb) from=$&t0 to=$&t1
meas tran idd_b_rms rms i(vddb) from=$&t0 to=$&t1
meas tran idd_b_pk max i(vddb) from=$&t0 to=$&t1
* current into vss flows out of the copy's vss pin, into the 0 V source's + terminal
meas tran iss_s_mean avg i(vsss) from=$&t0 to=$&t1
meas tran iss_s_rms rms i(vsss) from=$&t0 to=$&t1
meas tran iss_s_pk max i(vsss) from=$&t0 to=$&t1
meas tran iss_a_mean avg i(vssa) from=$&t0 to=$&t1
meas tran iss_a_rms rms i(vssa) from=$&t0 to=$&t1
meas tran iss_a_pk max i(vssa) from=$&t0 to=$&t1
meas tran iss_b_mean avg i(vssb) from=$&t0 to=$&t1
meas tran iss_b_rms rms i(vssb) from=$&t0 to=$&t1
meas tran iss_b_pk max i(vssb) from=$&t0 to=$&t1
let aos = abs(i(vous))
let aoa = abs(i(voua))
let aob = abs(i(voub))
meas tran iout_s_rms rms i(vous) from=$&t0 to=$&t1
meas tran iout_s_pk max aos from=$&t0 to=$&t1
meas tran iout_a_rms rms i(voua) from=$&t0 to=$&t1
meas tran iout_a_pk max aoa from=$&t0 to=$&t1
meas tran iout_b_rms rms i(voub) from=$&t0 to=$&t1
meas tran iout_b_pk max aob from=$&t0 to=$&t1
let ais = abs(i(viis))
let aia = abs(i(viia))
let aib = abs(i(viib))
meas tran iin_s_rms rms i(viis) from=$&t0 to=$&t1
meas tran iin_a_rms rms i(viia) from=$&t0 to=$&t1
meas tran iin_b_rms rms i(viib) from=$&t0 to=$&t1
* one period (two input edges) of the input's charge
meas tran qin_s integ ais from=1.25n to=1.66667n
meas tran qin_a integ aia from=1.25n to=1.66667n
meas tran qin_b integ aib from=1.25n to=1.66667n
let vd = v(vdd)[0]
let idd_s_mean_ma = 1e3*idd_s_mean
let idd_s_rms_ma = 1e3*idd_s_rms
let idd_s_pk_ma = 1e3*idd_s_pk
let idd_a_mean_ma = 1e3*idd_a_mean
let idd_a_rms_ma = 1e3*idd_a_rms
let idd_a_pk_ma = 1e3*idd_a_pk
let idd_b_mean_ma = 1e3*idd_b_mean
let idd_b_rms_ma = 1e3*idd_b_rms
let idd_b_pk_ma = 1e3*idd_b_pk
let iss_s_mean_ma = 1e3*iss_s_mean
let iss_s_rms_ma = 1e3*iss_s_rms
let iss_s_pk_ma = 1e3*iss_s_pk
let iss_a_mean_ma = 1e3*iss_a_mean
let iss_a_rms_ma = 1e3*iss_a_rms
let iss_a_pk_ma = 1e3*iss_a_pk
let iss_b_mean_ma = 1e3*iss_b_mean
let iss_b_rms_ma = 1e3*iss_b_rms
let iss_b_pk_ma = 1e3*iss_b_pk
let iout_s_rms_ma = 1e3*iout_s_rms
let iout_s_pk_ma = 1e3*iout_s_pk
let iout_a_rms_ma = 1e3*iout_a_rms
let iout_a_pk_ma = 1e3*iout_a_pk
let iout_b_rms_ma = 1e3*iout_b_rms
let iout_b_pk_ma = 1e3*iout_b_pk
let iin_s_rms_ma = 1e3*iin_s_rms
let iin_a_rms_ma = 1e3*iin_a_rms
let iin_b_rms_ma = 1e3*iin_b_rms
let cin_s_ff = 1e15*qin_s/(2*vd)
let cin_a_ff = 1e15*qin_a/(2*vd)
let cin_b_ff = 1e15*qin_b/(2*vd)
print idd_s_mean_ma idd_s_rms_ma idd_s_pk_ma idd_a_mean_ma idd_a_rms_ma idd_a_pk_ma
print idd_b_mean_ma idd_b_rms_ma idd_b_pk_ma
print iss_s_mean_ma iss_s_rms_ma iss_s_pk_ma iss_a_mean_ma iss_a_rms_ma iss_a_pk_ma
print iss_b_mean_ma iss_b_rms_ma iss_b_pk_ma
print iout_s_rms_ma iout_s_pk_ma iout_a_rms_ma iout_a_pk_ma iout_b_rms_ma iout_b_pk_ma
print iin_s_rms_ma iin_a_rms_ma iin_b_rms_ma cin_s_ff cin_a_ff cin_b_ff
.endc
.end
