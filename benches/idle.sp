* Radlet idle bench: the whole PA with no drive (rfin through 50 ohm at 0 V), the supply ramped
* from 0 to {vdd} in 100 ns, held to 300 ns. Between packets the IP rests with no enable pin: the
* switch gates must rest low and the supply current stay small (design review R4).
* Figures: idle_ma (mean supply current over 250 to 300 ns), gate_v (highest of the two switch
* gates from 150 ns, once the supply has been up for 50 ns, to 300 ns), vcg_start_v (the cascode
* gate bias with the supply up and no RF, at 150 ns: where the first packet finds it).
.include ../cells/radlet_pa.spice

vsrc src 0 0
rsrc src rfin 50
xdut rfin rfout lo vddi 0 radlet_pa
vlo lo_d 0 0
rlo lo_d lo 1k
vsup vs 0 pwl(0 0 100n {vdd})
rlead vs vl 0.1
llead vl vddi 1n
rload rfout 0 50

.save v(xdut.gs) v(xdut.ga) v(xdut.gb) i(vsup) v(xdut.vcg)
.tran 20p 300n
.meas tran idle_a avg i(vsup) from = 250n to = 300n
.meas tran idle_ma param = '-idle_a * 1000'
.meas tran ga_max max v(xdut.ga) from = 150n to = 300n
.meas tran gb_max max v(xdut.gb) from = 150n to = 300n
.meas tran gs_max max v(xdut.gs) from = 150n to = 300n
.meas tran gate_v param = 'max(gs_max, max(ga_max, gb_max))'
.meas tran vcg_start_v find v(xdut.vcg) at = 150n
.end
